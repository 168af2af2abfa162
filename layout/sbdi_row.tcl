drc off
set leaves {sbdi_shared row_clock sbdi_half sbdi_frontend column_discharge}
foreach leaf $leaves {
    gds read ../$leaf.gds
}

source [file join [file dirname [info script]] leaf_pins.tcl]
foreach leaf $leaves {
    lassign [pins $leaf] width($leaf) height($leaf) pin($leaf)
}

load sbdi_row
proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# bars of each channel from the bottom up, with their widths
# channel b carries the discharge current of all eight columns, so its vss is wide
set tracks(b) {dyrst 0.6 sel 0.6 bleed 0.6 vss 2.0}
set tracks(a) {
    col 0.6 rst_b 0.6 sel_b 0.6 sel 0.6
    out 0.6 vss 0.6 det 0.6 vdd 0.6
    clr_b 0.6 clr 0.6 preset 0.6 vdet 0.6 mirror 0.6 tail 0.6
}
proc stack {channel y} {
    global tracks level thick
    foreach {net width} $tracks($channel) {
        set level($channel,$net) [expr {$y + $width / 2.0}]
        set thick($channel,$net) $width
        set y [expr {$y + $width + 0.9}]
    }
    return [expr {$y - 0.9}]
}

# tiers from the bottom: channel b, discharges, frontends, channel a, halves
set bottom(dis) [expr {[stack b 0.7] + 1.0}]
set bottom(front) [expr {$bottom(dis) + $height(column_discharge)}]
set bottom(half) [expr {[stack a [expr {$bottom(front) + $height(sbdi_frontend) + 1.0}]] + 1.0}]

# placement: instance, leaf, x, tier, orientation (v upside down, h mirrored)
# the shared half, the clock and the first pixel are 1.5 um apart
set pitch 30.0
set gap 1.5
set clock [expr {$width(sbdi_shared) + $gap}]
set start [expr {$clock + $width(row_clock) + $gap}]
set placements [list shared sbdi_shared 0 half {} clock row_clock $clock half {}]

# the frontend's offset keeps the half's vdd, det, vss and out stubs clear of the frontend's other stubs
# the discharge is mirrored so that its col pin lies just right of the frontend
set pixel {
    pix%d_half sbdi_half 0 half {}
    pix%d_front sbdi_frontend 9.4 front v
    dis%d column_discharge 3.4 dis h
}
for {set n 0} {$n < 8} {incr n} {
    foreach {instance leaf x tier orientation} $pixel {
        lappend placements [format $instance $n] $leaf [expr {$start + $pitch * $n + $x}] $tier $orientation
    }
}

foreach {instance leaf x tier orientation} $placements {
    box values [format %.3fum $x] $bottom($tier)um [format %.3fum $x] $bottom($tier)um
    getcell $leaf {*}$orientation
    identify $instance
    set origin($instance) $x
    set cell($instance) $leaf
    set turn($instance) $orientation
    set edge($instance) $bottom($tier)
    if {$orientation eq "v"} {
        set edge($instance) [expr {$bottom($tier) + $height($leaf)}]
    }
}

proc pinx {instance name} {
    global origin cell turn width pin
    set x [dict get $pin($cell($instance)) $name]
    if {$turn($instance) eq "h"} {
        set x [expr {$width($cell($instance)) - $x}]
    }
    return [expr {$origin($instance) + $x}]
}

# vss ties between the channels at both ends, as wide as the discharge bar
set ties [list [pinx shared vss] [expr {[pinx dis7 col] + 2.0}]]
foreach x $ties {
    rect m2 [expr {$x - 1.0}] [expr {$level(b,vss) - 1.0}] [expr {$x + 1.0}] [expr {$level(a,vss) + 0.3}]
    rect via2 [expr {$x - 0.86}] [expr {$level(a,vss) - 0.16}] [expr {$x + 0.86}] [expr {$level(a,vss) + 0.16}]
    rect via2 [expr {$x - 0.86}] [expr {$level(b,vss) - 0.86}] [expr {$x + 0.86}] [expr {$level(b,vss) + 0.86}]
}

# which leaf pins each bar joins; half, front and dis stand for those of every pixel
set nets {
    a tail {shared tail half tail}
    a mirror {shared mirror half mirror}
    a vdet {shared vdet half vdet}
    a preset {shared preset half preset}
    a clr {clock clr shared clr half clr}
    a clr_b {clock clr_b shared clr_b half clr_b}
    a vdd {shared vdd clock vdd half vdd front vdd}
    a det {half det front det}
    a vss {shared vss clock vss half vss front vss}
    a out {half out front gate}
    a sel {clock sel front sel}
    a sel_b {clock sel_b front sel_b}
    a rst_b {front rst_b}
    a col {front col dis col}
    b vss {dis vss}
    b bleed {shared bleed dis bleed}
    b sel {clock sel dis sel}
    b dyrst {dis dyrst}
}
set roles {half pix%d_half front pix%d_front dis dis%d}

# det, out and col are drawn for each pixel on its own, the other nets once along the row
proc groups {net connections} {
    global roles
    set result {}
    for {set n 0} {$n < 8} {incr n} {
        set pins {}
        foreach {role name} $connections {
            if {[dict exists $roles $role]} {
                lappend pins [format [dict get $roles $role] $n] $name
            } elseif {$n == 0} {
                lappend pins $role $name
            }
        }
        lappend result $net$n $pins
    }
    if {$net in {det out col}} {
        return $result
    }
    set pins {}
    foreach {bar group} $result {
        lappend pins {*}$group
    }
    return [list $net $pins]
}

# a stub from each pin to its bar, a via onto the bar, and the bar over the stubs
foreach {channel net connections} $nets {
    set y $level($channel,$net)
    set half [expr {$thick($channel,$net) / 2.0}]
    foreach {bar connected} [groups $net $connections] {
        set xs {}
        if {$net eq "vss"} {
            foreach x $ties {
                lappend xs [expr {$x - 1.0}] [expr {$x + 1.0}]
            }
        }
        foreach {instance name} $connected {
            set x [pinx $instance $name]
            set from $edge($instance)
            lappend xs [expr {$x - 0.3}] [expr {$x + 0.3}]
            if {$y < $from} {
                rect m2 [expr {$x - 0.3}] [expr {$y - $half}] [expr {$x + 0.3}] [expr {$from + 0.5}]
            } else {
                rect m2 [expr {$x - 0.3}] [expr {$from - 0.5}] [expr {$x + 0.3}] [expr {$y + $half}]
            }
            rect via2 [expr {$x - 0.16}] [expr {$y - $half + 0.14}] [expr {$x + 0.16}] [expr {$y + $half - 0.14}]
        }
        set left [tcl::mathfunc::min {*}$xs]
        rect m3 $left [expr {$y - $half}] [tcl::mathfunc::max {*}$xs] [expr {$y + $half}]
        set spot($channel,$bar) [list $left [expr {$y - 0.3}] [expr {$left + 0.6}] [expr {$y + 0.3}] metal3]
    }
}

# each column runs on down to the bottom edge, where it is a port
for {set n 0} {$n < 8} {incr n} {
    set x [pinx dis$n col]
    rect m2 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] $edge(dis$n)
    set spot(col$n) [list [expr {$x - 0.3}] 0 [expr {$x + 0.3}] 0.6 metal2]
}

# the shared half's bias input comes out on a short stub
set x [pinx shared ibias]
set y $edge(shared)
rect m2 [expr {$x - 0.3}] [expr {$y - 0.8}] [expr {$x + 0.3}] [expr {$y + 0.5}]
set spot(ibias) [list [expr {$x - 0.3}] [expr {$y - 0.8}] [expr {$x + 0.3}] [expr {$y - 0.2}] metal2]

# the integration node is painted over in this cell, so that its probe label lands on metal here
for {set n 0} {$n < 8} {incr n} {
    set x [pinx pix${n}_front int]
    set y $edge(pix${n}_front)
    rect m2 [expr {$x - 0.25}] [expr {$y - 1.2}] [expr {$x + 0.25}] $y
    set spot(int$n) [list [expr {$x - 0.25}] [expr {$y - 1.2}] [expr {$x + 0.25}] $y metal2]
}

# ports in the order of the schematic, then the inner nets that benches probe
set ports {vdd a,vdd vss b,vss ibias ibias vdet a,vdet}
set probes {tail a,tail mirror a,mirror bleed b,bleed}
for {set n 0} {$n < 8} {incr n} {
    lappend ports det$n a,det$n
    lappend probes xpix${n}_out a,out$n xpix${n}_int int$n
}
for {set n 0} {$n < 8} {incr n} {
    lappend ports col$n col$n
}
lappend ports rst_b a,rst_b sel a,sel dyrst b,dyrst clr_b a,clr_b

proc mark {name where} {
    global spot
    lassign $spot($where) x1 y1 x2 y2 layer
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
}
set index 0
foreach {name where} $ports {
    mark $name $where
    port make [incr index]
}
foreach {name where} $probes {
    mark $name $where
}

select top cell
puts "sbdi_row: [box values]"
gds write ../sbdi_row.gds
quit -noprompt
