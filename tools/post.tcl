source [file join [file dirname [info script]] measure.tcl]

namespace eval post {}

proc post::setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "post: $name is not set; the post-scripts run under signoff"
    }
    return $::env($name)
}

proc post::table {name} {
    measure::read_table [file join [setting SIGNOFF_DIR] $name]
}

# a column that must hold one value for each of the eight pixels
proc post::pixels {table name} {
    set values [measure::column $table $name]
    if {[llength $values] != 8} {
        error "post: $name has [llength $values] rows, one for each of 8 pixels expected"
    }
    return $values
}

proc post::figure {name value} {
    if {![string is double -strict $value] || [catch {expr {double($value)}} number]
            || $number != $number || abs($number) > 1e300} {
        error "post: $name is not a finite number: \"$value\""
    }
    puts [format "%s = %.6g" $name $number]
}

proc post::note {text} {
    puts "# $text"
}

# the worst of labelled values as a figure, with a note of where it lies
proc post::worst {kind name values labels what} {
    lassign [measure::worst $kind $values $labels] value where
    figure $name $value
    note "$what at $where"
}

# a failed measurement exits non-zero, so that signoff voids the run
proc post::run {script} {
    if {[catch {uplevel #0 $script} message]} {
        puts stderr $message
        exit 1
    }
}
