drc off
foreach leaf {sbdi_shared row_clock sbdi_half sbdi_frontend column_discharge} {
    gds read ../$leaf.gds
}

source [file join [file dirname [info script]] leaf_pins.tcl]
foreach leaf {sbdi_shared row_clock sbdi_half sbdi_frontend column_discharge} {
    lassign [pins $leaf] width($leaf) height($leaf) pin($leaf)
}

load sbdi_core
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# leaves in one row along x, bottoms at y = 0, wider gaps beside the frontend's deep n-well
set placements {
    shared sbdi_shared 0
    clock row_clock 3
    pix0_half sbdi_half 5
    pix0_front sbdi_frontend 5
    dis0 column_discharge 5
    pix1_half sbdi_half 5
    pix1_front sbdi_frontend 5
    dis1 column_discharge 5
}
set x 0.0
foreach {instance leaf gap} $placements {
    set x [expr {$x + $gap}]
    box values ${x}um 0 ${x}um 0
    getcell $leaf
    identify $instance
    set origin($instance) $x
    set cell($instance) $leaf
    set x [expr {$x + $width($leaf)}]
}

# metal3 bars under the row, nearest first, with det, out and col local to each pixel
set tracks {det out col tail mirror bleed vdet preset clr clr_b sel sel_b rst_b dyrst vdd vss}
set pitch 1.5
set index 0
foreach track $tracks {
    set level($track) [expr {-2.0 - $pitch * $index}]
    incr index
}

# which leaf pins each bar joins
set nets {
    tail {shared tail pix0_half tail pix1_half tail}
    mirror {shared mirror pix0_half mirror pix1_half mirror}
    bleed {shared bleed dis0 bleed dis1 bleed}
    vdet {shared vdet pix0_half vdet pix1_half vdet}
    preset {shared preset pix0_half preset pix1_half preset}
    clr {clock clr shared clr pix0_half clr pix1_half clr}
    clr_b {clock clr_b shared clr_b pix0_half clr_b pix1_half clr_b}
    sel {clock sel pix0_front sel dis0 sel pix1_front sel dis1 sel}
    sel_b {clock sel_b pix0_front sel_b pix1_front sel_b}
    rst_b {pix0_front rst_b pix1_front rst_b}
    dyrst {dis0 dyrst dis1 dyrst}
    vdd {shared vdd clock vdd pix0_half vdd pix0_front vdd pix1_half vdd pix1_front vdd}
    vss {shared vss clock vss pix0_half vss pix0_front vss dis0 vss pix1_half vss pix1_front vss dis1 vss}
    det0 {pix0_half det pix0_front det}
    out0 {pix0_half out pix0_front gate}
    col0 {pix0_front col dis0 col}
    det1 {pix1_half det pix1_front det}
    out1 {pix1_half out pix1_front gate}
    col1 {pix1_front col dis1 col}
}

# a stub from each pin down to its bar, a via onto the bar, and the bar over the stubs
foreach {net connections} $nets {
    set track [regsub {[01]$} $net {}]
    set y $level($track)
    set xs {}
    foreach {instance name} $connections {
        set px [expr {$origin($instance) + [dict get $pin($cell($instance)) $name]}]
        lappend xs $px
        rect m2 [expr {$px - 0.3}] [expr {$y - 0.3}] [expr {$px + 0.3}] 0.5
        rect via2 [expr {$px - 0.16}] [expr {$y - 0.16}] [expr {$px + 0.16}] [expr {$y + 0.16}]
    }
    set left [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
    set right [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
    rect m3 $left [expr {$y - 0.3}] $right [expr {$y + 0.3}]
    set bar($net) [list $left $y]
}

# the shared half's own input comes out on a short stub
foreach name {ibias} {
    set px [expr {$origin(shared) + [dict get $pin(sbdi_shared) $name]}]
    rect m2 [expr {$px - 0.3}] -1.5 [expr {$px + 0.3}] 0.5
    set bar($name) [list [expr {$px - 0.3}] -1.2 metal2]
}

# ports in the order of the schematic, and the bleed line labelled for the bench
set ports {vdd vss ibias vdet det0 det1 col0 col1 rst_b sel dyrst clr_b}
foreach name [concat $ports bleed] {
    lassign $bar($name) left y layer
    if {$layer eq ""} {
        set layer metal3
    }
    box values ${left}um [expr {$y - 0.3}]um [expr {$left + 0.6}]um [expr {$y + 0.3}]um
    label $name c $layer
    if {$name in $ports} {
        port make [expr {[lsearch $ports $name] + 1}]
    }
}

select top cell
puts "sbdi_core: [box values]"
gds write ../sbdi_core.gds
quit -noprompt
