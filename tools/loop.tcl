source [file join [file dirname [info script]] post.tcl]

proc loop_gain {prefix} {
    set voltage [post::table ${prefix}_voltage.txt]
    set current [post::table ${prefix}_current.txt]
    set frequencies [measure::column $voltage frequency]
    set gain [measure::tian $frequencies \
        [measure::column $voltage v(gate0).re] [measure::column $voltage v(gate0).im] \
        [measure::column $voltage i(vprobe0).re] [measure::column $voltage i(vprobe0).im] \
        [measure::column $current v(gate0).re] [measure::column $current v(gate0).im] \
        [measure::column $current i(vprobe0).re] [measure::column $current i(vprobe0).im]]
    set real {}
    set imaginary {}
    foreach point $gain {
        lappend real [lindex $point 0]
        lappend imaginary [lindex $point 1]
    }
    measure::phase_margin $frequencies $real $imaginary
}

post::run {
    set currents [measure::column [post::table loop_currents.txt] photocurrent]

    # the stability rows hold from 0.5 to 10 nA, and the points above are the over-range case
    foreach kind {single common} {
        foreach range {row over} {
            set margins($kind,$range) {}
            set labels($kind,$range) {}
        }
        set point 0
        foreach current $currents {
            set result [loop_gain loop_${kind}_$point]
            set range [expr {$current <= 10.001e-9 ? "row" : "over"}]
            lappend margins($kind,$range) [dict get $result pm_deg]
            lappend labels($kind,$range) [format "%.3g nA, crossover %.3g kHz, loop gain %.3g" \
                [expr {$current * 1e9}] [expr {[dict get $result crossover_hz] / 1e3}] [dict get $result dc_gain]]
            incr point
        }
    }

    foreach {name kind range} {
        phase_margin_deg single row
        common_phase_margin_deg common row
        overrange_phase_margin_deg single over
        overrange_common_phase_margin_deg common over
    } {
        post::worst min $name $margins($kind,$range) $labels($kind,$range) "$name: worst"
    }
}
