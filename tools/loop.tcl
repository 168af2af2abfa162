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
    foreach kind {single common} {
        set margins {}
        set labels {}
        set point 0
        foreach current $currents {
            set result [loop_gain loop_${kind}_$point]
            lappend margins [dict get $result pm_deg]
            lappend labels [format "%.3g nA, crossover %.3g kHz, loop gain %.3g" \
                [expr {$current * 1e9}] [expr {[dict get $result crossover_hz] / 1e3}] [dict get $result dc_gain]]
            incr point
        }
        lassign [measure::worst min $margins $labels] value where
        if {$kind eq "single"} {
            post::figure phase_margin_deg $value
        } else {
            post::figure common_phase_margin_deg $value
        }
        post::note "$kind: worst margin at $where"
    }
}
