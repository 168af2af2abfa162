source [file join [file dirname [info script]] post.tcl]

post::run {
    set table [post::table frame.txt]
    set currents [post::pixels $table photocurrent]
    set resets [post::pixels $table reset_level]
    set levels [post::pixels $table signal_level]

    # correlated read of each column
    set signals {}
    foreach current $currents reset $resets level $levels column {0 1 2 3 4 5 6 7} {
        lappend signals [expr {$reset - $level}]
        post::figure signal${column}_mv [expr {1000.0 * ($reset - $level)}]
    }

    set full_scale 0.8
    post::figure error_pct [measure::inl_pct $currents $signals $full_scale]
    lassign [measure::linefit $currents $signals] slope intercept
    post::figure gain_mv_per_na [expr {$slope * 1e-6}]
    post::figure dark_mv [expr {$intercept * 1000.0}]

    # supply power over the second frame, shared by eight pixels
    set power [expr {-[lindex [measure::column $table supply_power] 0] / 8.0 * 1e6}]
    if {$power <= 0} {
        error "frame: supply power is not positive ($power uW): the supply source is reversed"
    }
    post::figure power_uw $power
}
