source [file join [file dirname [info script]] post.tcl]

post::run {
    set incremental {}
    set at_1na {}
    set labels {}
    set offsets {}
    set vsd {}
    set headroom {}

    foreach level {top middle bottom} {
        set table [post::table efficiency_$level.txt]
        set currents {}
        foreach light [measure::column $table v-sweep] {
            lappend currents [expr {$light * 1e-9}]
        }
        set common [lindex [measure::column $table v(com)] 0]

        foreach pixel {0 1 2 3 4 5 6 7} {
            # the holding source delivers the injected current, so its branch current is negative
            set injected {}
            foreach current [measure::column $table i(vint$pixel)] {
                lappend injected [expr {-$current}]
            }
            set low [measure::interp $currents $injected 1e-9]
            set high [measure::interp $currents $injected 5e-9]
            lappend incremental [expr {($high - $low) / 4e-9}]
            lappend at_1na [measure::slope_at $currents $injected 1e-9 0.05e-9]
            lappend labels "pixel $pixel, int $level"

            set bias [measure::interp $currents [measure::column $table v(det$pixel)] 2.5e-9]
            lappend offsets [expr {1000.0 * ($bias - $common)}]
        }

        # headroom of pixel 0 at the highest current of the range
        set tail [measure::interp $currents [measure::column $table tail] 5e-9]
        set out [measure::interp $currents [measure::column $table out0] 5e-9]
        set supply [lindex [measure::column $table v(vdd)] 0]
        lappend vsd [expr {$tail - $out}]
        lappend headroom [expr {$supply - $tail}]
    }

    post::worst min incremental $incremental $labels "lowest incremental efficiency"
    post::worst min at_1na $at_1na $labels "lowest efficiency at 1 nA"

    set magnitudes {}
    foreach offset $offsets {
        lappend magnitudes [expr {abs($offset)}]
    }
    lassign [measure::worst max $magnitudes $labels] value where
    post::figure offset_mv [lindex $offsets [lsearch -exact $labels $where]]
    post::note "largest detector-bias offset at 2.5 nA at $where"
    post::figure vsd_mp_v [tcl::mathfunc::min {*}$vsd]
    post::figure tail_headroom_v [tcl::mathfunc::min {*}$headroom]
}
