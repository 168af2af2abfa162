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

proc post::figure {name value} {
    puts [format "%s = %.6g" $name [measure::Finite $name $value]]
}

proc post::note {text} {
    puts "# $text"
}

# a failed measurement exits non-zero, so that signoff voids the run
proc post::run {script} {
    if {[catch {uplevel #0 $script} message]} {
        puts stderr $message
        exit 1
    }
}
