source [file join [file dirname [info script]] post.tcl]

# the row's benches read eight columns, the core's two
set columns 8
if {$argc > 0} {
    set columns [lindex $argv 0]
}

post::run {
    if {![string is integer -strict $columns] || $columns < 1} {
        error "swing: the column count must be a positive whole number, got \"$columns\""
    }
    set table [post::table swing.txt]
    set instants [measure::column $table release]

    set swings {}
    set inls {}
    set late {}
    set early {}
    set labels {}
    set places {}
    for {set column 0} {$column < $columns} {incr column} {
        set before [measure::column $table col${column}_450]
        set sample [measure::column $table col${column}_500]
        set after [measure::column $table col${column}_550]

        # one photocurrent, so charge is proportional to the read instant
        lappend swings [measure::linear_swing $instants $sample 1.0]

        # the reads up to the first one beyond 0.8 V from the dark level
        set dark [lindex $sample 0]
        set first {}
        set values {}
        foreach instant $instants value $sample {
            if {abs($value - $dark) > 0.8} {
                break
            }
            lappend first $instant
            lappend values $value
        }
        lappend inls [measure::inl_pct $first $values 0.8]
        lappend labels "column $column"

        set read 0
        foreach a $before b $sample c $after {
            lappend late [expr {1000.0 * abs($c - $b)}]
            lappend early [expr {1000.0 * abs($b - $a)}]
            lappend places "column $column, read $read at [format %.3f [expr {abs($b - $dark)}]] V of swing"
            incr read
        }
    }

    post::worst min linear_swing_v $swings $labels "smallest linear swing"
    post::worst max inl_pct $inls $labels "largest INL over the first 0.8 V"
    post::worst max settle_mv $late $places "largest move from 500 to 550 ns"
    post::worst max settle_early_mv $early $places "largest move from 450 to 500 ns"
    post::figure settle_both_mv [expr {max([tcl::mathfunc::max {*}$late], [tcl::mathfunc::max {*}$early])}]
}
