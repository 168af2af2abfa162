source [file join [file dirname [info script]] post.tcl]

post::run {
    set table [post::table startup.txt]
    set currents [post::pixels $table photocurrent]
    set first [post::pixels $table first_frame]
    set third [post::pixels $table third_frame]
    set full_scale 0.8

    # first frame after power-up against the settled third, at each end and in the middle of the range
    foreach {name group} {low {0.625e-9} mid {1.25e-9 2e-9} high {5e-9}} {
        set errors {}
        set labels {}
        foreach current $group {
            set found 0
            foreach pixel {0 1 2 3 4 5 6 7} value $currents {
                if {abs($value - $current) <= 1e-3 * $current} {
                    lappend errors [expr {100.0 * abs([lindex $first $pixel] - [lindex $third $pixel]) / $full_scale}]
                    lappend labels "pixel $pixel"
                    set found 1
                }
            }
            if {!$found} {
                error "startup: no pixel at [expr {$current * 1e9}] nA"
            }
        }
        set nanoamperes [lmap current $group {expr {$current * 1e9}}]
        post::worst max ${name}_error_pct $errors $labels "worst first-frame error at [join $nanoamperes { and }] nA"
    }
}
