source [file join [file dirname [info script]] post.tcl]

post::run {
    set table [post::table shared_column.txt]
    set alone [post::pixels $table alone_signal]
    set shared [post::pixels $table shared_signal]
    set full_scale 0.8

    # the pixels' photocurrents rise from 0 to 4.375 nA, so a row alone that reads must give
    # signals that rise with them over more than half of full scale
    set previous -inf
    foreach value $alone {
        if {$value <= $previous} {
            error "shared_column: the row alone gives no rising signals: $alone"
        }
        set previous $value
    }
    if {[lindex $alone end] - [lindex $alone 0] < 0.5 * $full_scale} {
        error "shared_column: the row alone spans less than half of full scale: $alone"
    }

    set changes {}
    set labels {}
    foreach pixel {0 1 2 3 4 5 6 7} a $alone s $shared {
        lappend changes [expr {100.0 * abs($s - $a) / $full_scale}]
        lappend labels "pixel $pixel"
    }
    post::worst max signal_change_pct $changes $labels "largest change of the signal on shared columns"
}
