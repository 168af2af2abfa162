source [file join [file dirname [info script]] post.tcl]

post::run {
    set table [post::table overrange.txt]
    if {[lmap pixel [post::pixels $table pixel] {expr {int($pixel)}}] ne {0 1 2 3 4 5 6 7}} {
        error "overrange: the rows are not pixels 0 to 7 in order"
    }
    set normal [post::pixels $table normal]
    set over [post::pixels $table over_range]
    set recovery [post::pixels $table recovery]
    set full_scale 0.8

    # pixel 0 was over range in the frame before
    post::figure recovery_pct [expr {100.0 * abs([lindex $recovery 0] - [lindex $normal 0]) / $full_scale}]

    set errors {}
    set labels {}
    foreach pixel {1 2 3 4 5 6 7} {
        foreach frame {over recovery} {
            lappend errors [expr {100.0 * abs([lindex [set $frame] $pixel] - [lindex $normal $pixel]) / $full_scale}]
            lappend labels "pixel $pixel, $frame frame"
        }
    }
    post::worst max neighbour_pct $errors $labels "largest neighbour error"
}
