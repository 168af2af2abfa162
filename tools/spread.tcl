source [file join [file dirname [info script]] post.tcl]

post::run {
    set table [post::table spread.txt]
    set offsets {}
    foreach bias [post::pixels $table detector_bias] common [post::pixels $table detector_common] {
        lappend offsets [expr {1000.0 * ($bias - $common)}]
    }
    post::figure vdet_var_mv2 [measure::variance $offsets]
    post::figure mean_offset_mv [expr {[tcl::mathop::+ {*}$offsets] / [llength $offsets]}]
}
