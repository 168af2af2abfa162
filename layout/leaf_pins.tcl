# width, height and pins of a leaf, from its own port labels, in um from its lower left corner
proc pins {leaf} {
    load $leaf
    select top cell
    set all [box values]
    select clear
    box values {*}$all
    select area labels
    set result {}
    foreach name [setlabel text] place [setlabel box] {
        lassign $place x1 y1 x2 y2
        dict set result $name [expr {($x1 + $x2) / 400.0}]
    }
    select clear
    return [list [expr {[lindex $all 2] / 200.0}] [expr {[lindex $all 3] / 200.0}] $result]
}
