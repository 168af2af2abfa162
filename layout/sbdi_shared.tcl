set cell sbdi_shared
set ports {vdd vss ibias vdet tail mirror bleed preset clr clr_b}

proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# via1 centred on a 0.23 um strip of the generators, with the enclosures it needs
proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

proc trunk {x y1 y2} {
    rect metal3 [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2
}

# metal3 from a via2 straight up or down
proc jog {x y1 y2} {
    via2 $x $y1
    rect metal3 [expr {$x - 0.2}] [expr {min($y1, $y2)}] [expr {$x + 0.2}] [expr {max($y1, $y2)}]
}

# metal4 from a trunk to its load, the load's metal3 pad stretched to the minimum area (met3.6)
proc track {y x1 x2} {
    via3 $x1 $y
    via3 $x2 $y
    rect metal3 [expr {$x2 - 0.35}] [expr {$y - 0.2}] [expr {$x2 + 0.35}] [expr {$y + 0.2}]
    rect metal4 [expr {min($x1, $x2) - 0.2}] [expr {$y - 0.2}] [expr {max($x1, $x2) + 0.2}] [expr {$y + 0.2}]
}

proc tap {type x1 y1 x2 y2} {
    set contact [string map {sd sc} $type]
    set middle [expr {($y1 + $y2) / 2.0}]
    rect $type $x1 $y1 $x2 $y2
    rect locali $x1 $y1 $x2 $y2
    rect $contact [expr {$x1 + 0.2}] [expr {$middle - 0.085}] [expr {$x2 - 0.2}] [expr {$middle + 0.085}]
    rect metal1 $x1 $y1 $x2 $y2
    rect mcon [expr {$x1 + 0.2}] [expr {$middle - 0.085}] [expr {$x2 - 0.2}] [expr {$middle + 0.085}]
}

# a generator device placed by the lower left corner of its bounding box, which it returns in um
proc place {name device x y args} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    magic::gencell sky130::$device $name {*}$args guard 0
    select cell $name
    # box values are in internal units of 5 nm
    set bbox [lmap value [box values] {expr {$value / 200.0}}]
    select clear
    return $bbox
}

# units side by side 1 um apart, returning the left edge of each
proc unit_row {names device x y args} {
    set edges {}
    foreach name $names {
        lappend edges $x
        set x [expr {[lindex [place $name $device $x $y {*}$args] 2] + 1.0}]
    }
    return $edges
}

load ${cell}_draw

# columns of the metal3 trunks and of the pins below them
# the trunks cannot cross in metal3 and the capacitor's plate takes metal3 over most of the cell, so nets bound for the clear go over on metal4
array set column {vdet 6.0 tail 9.0 x 12.0 mirror 15.5 clr_b 17.4 clr 18.9 preset 20.4 ibias 22.3 vdd 25.0 vss 27.5 bleed 50.165}

# generator geometry: units, finger pitches, and strip centres from a unit's edge
set punit {w 25 l 2 nf 1}
set pw 2.94
set ph 26.0
set nunit {w 8 l 8 nf 1}
set nw 8.58
set nh 8.88
set pstrip 0.325
set nstrip 0.145
set bias_pitch 2.29
set shift_pitch 1.29

# devices
set x0 1.0
set ny 3.0
set nx [unit_row {XDN1 XMNS1 XMNS2 XMD XDN2} sky130_fd_pr__nfet_01v8 $x0 $ny {*}$nunit]
set nright [expr {[lindex $nx end] + $nw}]

set lx 22.5
set ly [expr {$ny + $nh + 2.0}]
set lright [lindex [place XML sky130_fd_pr__nfet_01v8 $lx $ly w 2 l 1 nf 32] 2]

# XSX at the end of the level shift, where x and mirror both run
set sxx [expr {$lright + 0.73}]
place XSX sky130_fd_pr__nfet_01v8 $sxx $ly w 0.42 l 0.15 nf 1 topc 0

set py [expr {$ny + $nh + 4.5}]
set px [unit_row {XDP1 XMPS1 XMPS2 XMPS3 XDP2} sky130_fd_pr__pfet_01v8 $x0 $py {*}$punit]
set pright [expr {[lindex $px end] + $pw}]

set fx 22.5
set fy 20.0
set fx2 [expr {[lindex [place XMCB1 sky130_fd_pr__pfet_01v8 $fx $fy w 20 l 20 nf 1] 2] + 1.0}]
set bbox [place XMCB2 sky130_fd_pr__pfet_01v8 $fx2 $fy w 20 l 20 nf 1]
set fright [lindex $bbox 2]
set ftop [lindex $bbox 3]
set fw [expr {$fright - $fx2}]

# the decoupling to vss sits in a well of its own, right of the vdd well by the well spacing
set vx [expr {$fright + 2.27}]
set vy 2.0
set vy2 [expr {[lindex [place XMCB3 sky130_fd_pr__pfet_01v8 $vx $vy w 20 l 20 nf 1] 3] + 1.5}]
set bbox [place XMCB4 sky130_fd_pr__pfet_01v8 $vx $vy2 w 20 l 20 nf 1]
set vright [lindex $bbox 2]
set vtop [lindex $bbox 3]
set vtaps [list [expr {$vy - 1.0}] [expr {$vy2 - 1.0}] [expr {$vtop + 0.5}]]

# bias mirror: each row is 11 tail fingers with the other ibias units to their right
set ey [expr {$py + $ph + 4.8}]
set epitch 3.5
set rows {
    {XMT1 11 tail XMBS1 12 boost}
    {XMT2 11 tail XMBS2 12 boost}
    {XMT3 11 tail XMB 1 ibias XMBB 1 bleed}
    {XMT4 11 tail XMRS 1 rs}
}
set sright 0
for {set r 0} {$r < 4} {incr r} {
    set y [expr {$ey + $r * $epitch}]
    set x $x0
    foreach {name nf net} [lindex $rows $r] {
        set right [lindex [place $name sky130_fd_pr__pfet_01v8 $x $y w 2 l 2 nf $nf] 2]
        set unit($name) [list $x $y $nf $net]
        set x [expr {$right + 1.0}]
    }
    set row_right($r) $right
    set sright [expr {max($sright, $right)}]
}
set etop [expr {$ey + 3 * $epitch + 3.0}]

# clr_b switches on the free end of the top row
set sy [expr {$ey + 3 * $epitch + 0.62}]
set gx 32.5
set bgx 35.5
place XMRG sky130_fd_pr__pfet_01v8 $gx $sy w 1 l 0.15 nf 1
place XMBG sky130_fd_pr__pfet_01v8 $bgx $sy w 1 l 0.15 nf 1

# lead capacitor right of the trunks, 1.34 um clear of the vss trunk and the bleed pin (capm.11)
# the generator clips w and l to 30 um unless its limits are raised
set cx 29.0
set cy 6.0
set cbox [place XCF sky130_fd_pr__cap_mim_m3_1 $cx $cy w 44.3 l 44.3 wmax 44.3 lmax 44.3]
lassign $cbox - - cright ctop

# clear nmos right of the bias mirror, high enough for their metal3 to keep capm.11
# rows from the bottom are the bleed mirrors, the preset follower with its replica and switches, and the vdet diode
set qx 58.0
set by [expr {$ctop + 0.8}]
set x $qx
# the bleed diode keeps the room of four fingers, so that the row's lines stay where they were
foreach {name nf room} {XMBD 1 4 XMBE1 12 12 XFB 4 4} {
    set origin($name) $x
    set fingers($name) $nf
    set right [lindex [place $name sky130_fd_pr__nfet_01v8 $x $by w 0.42 l 1 nf $nf topc 0] 2]
    set x [expr {$right + 0.65 + ($room - $nf) * $shift_pitch}]
}
set qright [expr {$x - 0.65}]

# the other half of the booster's diode hangs below the bleed row with its gates up, in line with XMBE1
# it starts two fingers in, so that its drain line clears the bleed riser
set hx [expr {$origin(XMBE1) + 2 * $shift_pitch}]
set hy [expr {$by - 1.3}]
set fingers(XMBE2) 12
set hright [lindex [place XMBE2 sky130_fd_pr__nfet_01v8 $hx $hy w 0.42 l 1 nf $fingers(XMBE2) topc 1 botc 0] 2]

set qy [expr {$by + 2.3}]
set followx [expr {[lindex [place XD2 sky130_fd_pr__nfet_01v8_lvt $qx $qy w 2 l 1 nf 4] 2] + 1.0}]
set fingers(XF) 9
set followright [lindex [place XF sky130_fd_pr__nfet_01v8_lvt $followx $qy w 2 l 1 nf $fingers(XF)] 2]
set mbx [expr {$followright + 1.04}]
set fsx [expr {$mbx + 5.3}]
place XMBX sky130_fd_pr__nfet_01v8 $mbx $qy w 0.42 l 0.15 nf 1 topc 0
place XFS sky130_fd_pr__nfet_01v8 $fsx $qy w 0.42 l 0.15 nf 1 topc 0

set ry [expr {$qy + 3.2}]
place XD1 sky130_fd_pr__nfet_01v8 $qx $ry w 2 l 1 nf 16

# wells and taps
tap psd $x0 [expr {$ny + $nh + 1.0}] $nright [expr {$ny + $nh + 1.5}]
tap psd $lx [expr {$ly + 3.38}] $lright [expr {$ly + 3.88}]
# the p units are too tall for one strip to keep LU.3, so the p row has one below and one above
rect nwell [expr {$x0 - 1.0}] [expr {$py - 2.5}] [expr {$pright + 1.0}] [expr {$py + $ph + 2.5}]
tap nsd $x0 [expr {$py - 1.5}] $pright [expr {$py - 1.0}]
tap nsd $x0 [expr {$py + $ph + 1.0}] $pright [expr {$py + $ph + 1.5}]
rect nwell 0 [expr {$ey - 1.0}] [expr {$sright + 1.0}] [expr {$etop + 1.5}]
rect nwell [expr {$fx - 0.5}] [expr {$fy - 1.5}] [expr {$fright + 0.5}] [expr {$ey - 1.0}]
tap nsd $fx [expr {$fy - 1.0}] $fright [expr {$fy - 0.5}]
tap nsd $fx [expr {$ftop + 0.5}] $fright [expr {$ftop + 1.0}]
rect nwell [expr {$vx - 0.5}] [expr {$vy - 1.5}] [expr {$vright + 0.5}] [expr {$vtop + 1.5}]
foreach y $vtaps {
    tap nsd $vx $y $vright [expr {$y + 0.5}]
}
tap nsd $x0 [expr {$etop + 0.5}] $sright [expr {$etop + 1.0}]
tap psd $qx [expr {$by + 1.3}] $qright [expr {$by + 1.8}]
tap psd $qx [expr {$ry + 3.38}] $qright [expr {$ry + 3.88}]
tap psd $hx [expr {$hy - 0.8}] $hright [expr {$hy - 0.3}]
rect metal1 [expr {$qright - 0.47}] [expr {$by + 1.3}] $qright [expr {$ry + 3.88}]

# n row: gates joined, dummies shorted to the tap, MD a diode
set nbot [expr {$ny + 0.05}]
set ntop [expr {$ny + $nh - 0.28}]
foreach i {0 4} {
    set x [lindex $nx $i]
    rect metal1 [expr {$x + 0.03}] $ntop [expr {$x + $nw - 0.31}] [expr {$ntop + 0.23}]
    rect metal1 [expr {$x + 0.03}] [expr {$ny + $nh - 0.44}] [expr {$x + 0.26}] [expr {$ny + $nh + 1.2}]
}
set left [expr {[lindex $nx 1] + 0.31}]
set right [expr {[lindex $nx 3] + $nw - 0.31}]
rect metal1 $left $nbot $right [expr {$nbot + 0.23}]
rect metal1 $left $ntop $right [expr {$ntop + 0.23}]
set x [lindex $nx 3]
rect metal1 [expr {$x + 0.03}] $nbot [expr {$x + 0.26}] [expr {$ny + 0.44}]
rect metal2 $x0 [expr {$ny + 2.0}] $nright [expr {$ny + 3.0}]
rect metal2 [expr {[lindex $nx 1] - 0.2}] [expr {$ny + 5.5}] [expr {[lindex $nx 2] + 0.5}] [expr {$ny + 6.5}]
foreach i {0 1 2 3 4} {
    via1 [expr {[lindex $nx $i] + $nw - $nstrip}] [expr {$ny + 2.5}]
}
foreach i {0 4} {
    via1 [expr {[lindex $nx $i] + $nstrip}] [expr {$ny + 2.5}]
}
foreach i {1 2} {
    via1 [expr {[lindex $nx $i] + $nstrip}] [expr {$ny + 6.0}]
}

# level shift: gates to the first drain
set lgate [expr {$lx + 1.27 + 31 * $shift_pitch}]
rect metal1 [expr {$lx + 0.03}] [expr {$ly + 0.05}] $lgate [expr {$ly + 0.28}]
rect metal1 [expr {$lx + 0.31}] [expr {$ly + 2.6}] $lgate [expr {$ly + 2.83}]
rect metal1 [expr {$lx + 0.03}] [expr {$ly + 0.05}] [expr {$lx + 0.26}] [expr {$ly + 0.44}]
rect metal2 [expr {$column(x) - 0.3}] [expr {$ly + 0.6}] [expr {$sxx + 0.305}] [expr {$ly + 1.1}]
rect metal2 [expr {$column(mirror) - 0.3}] [expr {$ly + 1.8}] [expr {$sxx + 0.745}] [expr {$ly + 2.3}]
for {set k 0} {$k <= 32} {incr k} {
    set x [expr {$lx + $nstrip + $k * $shift_pitch}]
    if {$k % 2 == 0} {
        via1 $x [expr {$ly + 0.85}]
    } else {
        via1 $x [expr {$ly + 2.05}]
    }
}

# mirror drain switch: drain on the x line, source up to the mirror line, gate down to clr
via1 [expr {$sxx + 0.145}] [expr {$ly + 0.65}]
rect metal1 [expr {$sxx + 0.47}] [expr {$ly + 0.44}] [expr {$sxx + 0.7}] [expr {$ly + 2.2}]
via1 [expr {$sxx + 0.585}] [expr {$ly + 2.05}]
rect metal1 [expr {$sxx + 0.235}] [expr {$ly - 0.6}] [expr {$sxx + 0.495}] [expr {$ly + 0.28}]
via1 [expr {$sxx + 0.365}] [expr {$ly - 0.43}]

# p row: gates joined, dummies shorted to both taps
set pbot [expr {$py + 0.065}]
set ptop [expr {$py + $ph - 0.295}]
foreach i {0 4} {
    set x [lindex $px $i]
    rect metal1 [expr {$x + 0.21}] $pbot [expr {$x + $pw - 0.49}] [expr {$pbot + 0.23}]
    rect metal1 [expr {$x + 0.21}] $ptop [expr {$x + $pw - 0.49}] [expr {$ptop + 0.23}]
    rect metal1 [expr {$x + 0.21}] [expr {$py - 1.3}] [expr {$x + 0.44}] [expr {$py + 0.5}]
    rect metal1 [expr {$x + 0.21}] [expr {$py + $ph - 0.5}] [expr {$x + 0.44}] [expr {$py + $ph + 1.3}]
}
set left [expr {[lindex $px 1] + 0.49}]
set right [expr {[lindex $px 3] + $pw - 0.49}]
rect metal1 $left $pbot $right [expr {$pbot + 0.23}]
rect metal1 $left $ptop $right [expr {$ptop + 0.5}]
rect metal2 $x0 [expr {$py + 8.0}] $pright [expr {$py + 9.0}]
rect metal2 [lindex $px 1] [expr {$py + 17.0}] [expr {[lindex $px 3] + 1.0}] [expr {$py + 18.0}]
foreach i {0 1 2 3 4} {
    via1 [expr {[lindex $px $i] + $pw - $pstrip}] [expr {$py + 8.5}]
}
foreach i {0 4} {
    via1 [expr {[lindex $px $i] + $pstrip}] [expr {$py + 8.5}]
}
foreach i {1 2 3} {
    via1 [expr {[lindex $px $i] + $pstrip}] [expr {$py + 17.5}]
}

# decoupling: gates joined above and below, every strip to vdd
rect metal1 [expr {$fx + 0.49}] [expr {$fy + 0.065}] [expr {$fright - 0.49}] [expr {$fy + 0.295}]
rect metal1 [expr {$fx + 0.49}] [expr {$ftop - 0.295}] [expr {$fright - 0.49}] [expr {$ftop - 0.065}]
rect metal1 [expr {$column(bleed) - 0.3}] [expr {$ftop - 0.295}] [expr {$column(bleed) + 0.3}] [expr {$ftop + 0.1}]
rect metal2 $fx [expr {$fy + 10.0}] $fright [expr {$fy + 11.0}]
foreach x [list $fx $fx2] {
    via1 [expr {$x + $pstrip}] [expr {$fy + 10.5}]
    via1 [expr {$x + $fw - $pstrip}] [expr {$fy + 10.5}]
}

# decoupling to vss: strips and taps to a vss spine on the right, which climbs to the taps of the bleed row
set spine [expr {$vright + 0.4}]
rect metal1 $spine [expr {$vy - 1.0}] [expr {$spine + 0.4}] [expr {$by + 1.8}]
foreach y $vtaps {
    rect metal1 $vright $y $spine [expr {$y + 0.5}]
}
foreach y [list $vy $vy2] {
    rect metal2 $vx [expr {$y + 10.0}] [expr {$spine + 0.4}] [expr {$y + 11.0}]
    via1 [expr {$vx + $pstrip}] [expr {$y + 10.5}]
    via1 [expr {$vx + $fw - $pstrip}] [expr {$y + 10.5}]
    via1 [expr {$spine + 0.2}] [expr {$y + 10.5}]
}
rect metal1 $hright [expr {$hy - 0.8}] $spine [expr {$hy - 0.3}]
rect metal1 $qright [expr {$by + 1.3}] $spine [expr {$by + 1.8}]

# bias mirror: all gates joined between the rows, sources on the lower line, drains on the upper
set gate_left [expr {$x0 + 0.49}]
rect metal1 $gate_left [expr {$ey + 0.065}] [expr {$row_right(0) - 0.49}] [expr {$ey + 0.295}]
for {set r 0} {$r < 3} {incr r} {
    set y [expr {$ey + $r * $epitch}]
    set end [expr {max($row_right($r), $row_right([expr {$r + 1}])) - 0.49}]
    rect metal1 $gate_left [expr {$y + 2.705}] $end [expr {$y + $epitch + 0.295}]
}
rect metal1 $gate_left [expr {$etop - 0.295}] [expr {$row_right(3) - 0.49}] [expr {$etop - 0.065}]
for {set r 0} {$r < 4} {incr r} {
    set y [expr {$ey + $r * $epitch}]
    set last [expr {$row_right($r) - $pstrip}]
    if {[lindex $unit([lindex $rows $r end-2]) 2] % 2 == 0} {
        set last [expr {$last - $bias_pitch}]
    }
    rect metal2 $x0 [expr {$y + 0.6}] [expr {$last + 0.2}] [expr {$y + 1.1}]
}
foreach name [array names unit] {
    lassign $unit($name) x y nf net
    for {set k 0} {$k <= $nf} {incr k} {
        set strip [expr {$x + $pstrip + $k * $bias_pitch}]
        if {$k % 2 == 1} {
            via1 $strip [expr {$y + 0.85}]
        } elseif {$net ne "ibias"} {
            via1 $strip [expr {$y + 2.15}]
        }
    }
    if {$net ne "ibias"} {
        set last [expr {$x + $pstrip + 2 * ($nf / 2) * $bias_pitch}]
        rect metal2 [expr {$x + $pstrip - 0.2}] [expr {$y + 1.9}] [expr {$last + 0.2}] [expr {$y + 2.4}]
    }
}
lassign $unit(XMB) x y
rect metal1 [expr {$x + 0.21}] [expr {$y + 0.2}] [expr {$x + 0.44}] [expr {$y + 0.6}]

# XMBB's drain line keeps the length of four units, where the booster's switch and the riser to the bleed row land
lassign $unit(XMBB) x y
rect metal2 [expr {$x + $pstrip - 0.2}] [expr {$y + 1.9}] [expr {$x + $pstrip + 4 * $bias_pitch + 0.2}] [expr {$y + 2.4}]

# boost: both rows of XMBS joined past their right end and taken up to XMBG
set jx [expr {$row_right(0) + 0.5}]
set boost_y [expr {$sy + 1.3}]
foreach name {XMBS1 XMBS2} {
    lassign $unit($name) x y
    rect metal2 [expr {$jx - 1.0}] [expr {$y + 1.9}] [expr {$jx + 0.2}] [expr {$y + 2.4}]
}
rect metal2 [expr {$jx - 0.2}] [expr {$ey + 1.9}] [expr {$jx + 0.2}] [expr {$boost_y + 0.13}]
rect metal2 [expr {$bgx + 0.6}] [expr {$boost_y - 0.13}] [expr {$jx + 0.2}] [expr {$boost_y + 0.13}]
via1 [expr {$bgx + 0.765}] $boost_y

# the switches: clr_b on both gate ends, rs from XMRS, XMBG drain down to the drain line of XMBB
foreach y {0.065 1.705} {
    rect metal1 [expr {$gx + 0.4}] [expr {$sy + $y}] [expr {$bgx + 0.69}] [expr {$sy + $y + 0.23}]
}
lassign $unit(XMRS) x y
rect metal2 [expr {$x + $pstrip - 0.2}] [expr {$y + 1.9}] [expr {$gx + 0.485}] [expr {$y + 2.4}]
via1 [expr {$gx + 0.325}] [expr {$sy + 1.3}]
via1 [expr {$gx + 0.765}] [expr {$sy + 0.7}]
lassign $unit(XMBB) x y
via1 [expr {$bgx + 0.325}] [expr {$sy + 0.7}]
rect metal2 [expr {$bgx + 0.165}] [expr {$y + 1.9}] [expr {$bgx + 0.485}] [expr {$sy + 0.83}]

# bleed row: sources up to the tap, drains on one metal2 line per device, XMBD drains down to the gates
rect metal1 [expr {$qx + 0.31}] [expr {$by + 0.05}] [expr {$qright - 0.31}] [expr {$by + 0.28}]
foreach name {XMBD XMBE1 XFB} {
    set x $origin($name)
    set nf $fingers($name)
    for {set k 0} {$k <= $nf} {incr k} {
        set strip [expr {$x + $nstrip + $k * $shift_pitch}]
        if {$k % 2 == 0} {
            rect metal1 [expr {$strip - 0.115}] [expr {$by + 0.8}] [expr {$strip + 0.115}] [expr {$by + 1.4}]
        } else {
            via1 $strip [expr {$by + 0.65}]
            if {$name eq "XMBD"} {
                rect metal1 [expr {$strip - 0.115}] [expr {$by + 0.2}] [expr {$strip + 0.115}] [expr {$by + 0.5}]
            }
        }
    }
    set first [expr {$x + $nstrip + $shift_pitch}]
    set last [expr {$x + $nstrip + (2 * (($nf - 1) / 2) + 1) * $shift_pitch}]
    rect metal2 [expr {$first - 0.16}] [expr {$by + 0.52}] [expr {$last + 0.16}] [expr {$by + 0.78}]
}

# lower half of the diode: sources down to its tap, drains up to those of XMBE1 at the first drain
for {set k 0} {$k <= $fingers(XMBE2)} {incr k} {
    set strip [expr {$hx + $nstrip + $k * $shift_pitch}]
    if {$k % 2 == 0} {
        rect metal1 [expr {$strip - 0.115}] [expr {$hy - 0.5}] [expr {$strip + 0.115}] [expr {$hy + 0.2}]
    } else {
        via1 $strip [expr {$hy + 0.34}]
    }
}
set first [expr {$hx + $nstrip + $shift_pitch}]
set last [expr {$hx + $nstrip + ($fingers(XMBE2) - 1) * $shift_pitch}]
rect metal2 [expr {$first - 0.16}] [expr {$hy + 0.21}] [expr {$last + 0.16}] [expr {$hy + 0.47}]
rect metal2 [expr {$first - 0.16}] [expr {$hy + 0.21}] [expr {$first + 0.16}] [expr {$by + 0.78}]

# replica and follower: r2 gates on the bottom bar with the first drain of XD2, r1 on the upper line to XD1
rect metal1 [expr {$qx + 0.03}] [expr {$qy + 0.05}] [expr {$followright - 0.31}] [expr {$qy + 0.28}]
rect metal1 [expr {$qx + 0.03}] [expr {$qy + 0.05}] [expr {$qx + 0.26}] [expr {$qy + 0.44}]
for {set k 0} {$k <= 4} {incr k} {
    via1 [expr {$qx + $nstrip + $k * $shift_pitch}] [expr {$qy + ($k % 2 == 0 ? 0.85 : 2.05)}]
}
rect metal2 [expr {$qx + $nstrip - 0.2}] [expr {$qy + 0.6}] [expr {$qx + $nstrip + 4 * $shift_pitch + 0.2}] [expr {$qy + 1.1}]
rect metal2 [expr {$qx - 0.5}] [expr {$qy + 1.8}] [expr {$qx + $nstrip + 3 * $shift_pitch + 0.2}] [expr {$qy + 2.3}]
rect metal2 [expr {$qx - 0.5}] [expr {$qy + 1.8}] [expr {$qx - 0.1}] [expr {$ry + 1.1}]
for {set k 0} {$k <= $fingers(XF)} {incr k} {
    via1 [expr {$followx + $nstrip + $k * $shift_pitch}] [expr {$qy + ($k % 2 == 0 ? 2.05 : 0.85)}]
}
rect metal2 [expr {$followx + $nstrip - 0.2}] [expr {$qy + 1.8}] [expr {$followx + $nstrip + $fingers(XF) * $shift_pitch + 0.2}] [expr {$qy + 2.3}]
rect metal2 [expr {$followx + $nstrip + $shift_pitch - 0.2}] [expr {$qy + 0.6}] [expr {$fsx + 1.26}] [expr {$qy + 1.1}]

# vdet diode: r1 on the lower line, vdet on the upper
rect metal1 [expr {$qx + 0.03}] [expr {$ry + 0.05}] [expr {$qx + 1.27 + 15 * $shift_pitch}] [expr {$ry + 0.28}]
rect metal1 [expr {$qx + 0.03}] [expr {$ry + 0.05}] [expr {$qx + 0.26}] [expr {$ry + 0.44}]
for {set k 0} {$k <= 16} {incr k} {
    via1 [expr {$qx + $nstrip + $k * $shift_pitch}] [expr {$ry + ($k % 2 == 0 ? 0.85 : 2.05)}]
}
rect metal2 [expr {$qx - 0.5}] [expr {$ry + 0.6}] [expr {$qx + $nstrip + 16 * $shift_pitch + 0.2}] [expr {$ry + 1.1}]
rect metal2 [expr {$qx + $nstrip + $shift_pitch - 0.2}] [expr {$ry + 1.8}] [expr {$qx + $nstrip + 15 * $shift_pitch + 0.2}] [expr {$ry + 2.3}]

# clr switches: gates on one bar, left strips down to the bleed row, right strips out to the side
# the strips of a 0.15 um device are too close for a via1 each at one height, so they leave at different ends
rect metal1 [expr {$mbx + 0.22}] [expr {$qy + 0.05}] [expr {$fsx + 0.51}] [expr {$qy + 0.28}]
foreach x [list $mbx $fsx] {
    rect metal1 [expr {$x + 0.03}] [expr {$qy + 0.44}] [expr {$x + 0.26}] [expr {$qy + 1.6}]
    rect metal1 [expr {$x - 0.65}] [expr {$qy + 1.37}] [expr {$x + 0.26}] [expr {$qy + 1.6}]
    via1 [expr {$x - 0.45}] [expr {$qy + 1.485}]
    jog [expr {$x - 0.45}] [expr {$by + 0.65}] [expr {$qy + 1.485}]
    via2 [expr {$x - 0.45}] [expr {$qy + 1.485}]
    rect metal1 [expr {$x + 0.47}] [expr {$qy + 0.44}] [expr {$x + 0.7}] [expr {$qy + 2.5}]
    rect metal1 [expr {$x + 0.47}] [expr {$qy + 2.27}] [expr {$x + 1.3}] [expr {$qy + 2.5}]
    via1 [expr {$x + 1.1}] [expr {$qy + 2.385}]
}
set last [expr {$origin(XFB) + $nstrip + $shift_pitch}]
rect metal2 [expr {$fsx - 0.65}] [expr {$by + 0.52}] $last [expr {$by + 0.78}]
rect metal2 [expr {$fsx + 0.94}] [expr {$qy + 0.6}] [expr {$fsx + 1.26}] [expr {$qy + 2.5}]

# vdet
trunk $column(vdet) 1.1 [expr {$ry + 2.25}]
stack $column(vdet) [expr {$ptop + 0.25}]
via2 [expr {$qx + 3.0}] [expr {$ry + 2.05}]
track [expr {$ry + 2.05}] $column(vdet) [expr {$qx + 3.0}]

# tail
trunk $column(tail) 1.1 [expr {$etop - 0.6}]
via2 $column(tail) [expr {$py + 8.5}]
for {set r 0} {$r < 4} {incr r} {
    via2 $column(tail) [expr {$ey + $r * $epitch + 2.15}]
}

# the bottom plate is reached through the generator's metal4 strip on its right, from above the top plate
via3 $column(tail) [expr {$ctop + 0.6}]
rect metal4 [expr {$column(tail) - 0.2}] [expr {$ctop + 0.3}] $cright [expr {$ctop + 0.9}]
rect metal4 [expr {$cright - 0.48}] [expr {$ctop - 0.7}] $cright [expr {$ctop + 0.9}]

# x
trunk $column(x) [expr {$ny + 5.6}] [expr {$py + 17.9}]
via2 $column(x) [expr {$ny + 6.0}]
via2 $column(x) [expr {$ly + 0.85}]
via2 $column(x) [expr {$py + 17.5}]

# mirror
trunk $column(mirror) 1.1 [expr {$ly + 2.25}]
rect metal1 [expr {$column(mirror) - 0.3}] $ntop [expr {$column(mirror) + 0.3}] [expr {$ntop + 0.5}]
stack $column(mirror) [expr {$ntop + 0.28}]
via2 $column(mirror) [expr {$ly + 2.05}]
via3 $column(mirror) [expr {$cy + 2.0}]
rect metal4 [expr {$column(mirror) - 0.2}] [expr {$cy + 1.7}] [expr {$cx + 1.0}] [expr {$cy + 2.3}]

# vss
set vss_y [expr {$by + 1.55}]
trunk $column(vss) 1.1 [expr {$vss_y + 0.2}]
via2 $column(vss) [expr {$ny + 2.5}]
stack $column(vss) [expr {$ly + 3.63}]
stack [expr {$qx + 0.5}] $vss_y
track $vss_y $column(vss) [expr {$qx + 0.5}]

# ibias
trunk $column(ibias) 1.1 [expr {$ey + $epitch + 3.3}]
stack $column(ibias) [expr {$ey + $epitch + 3.05}]

# vdd
set vdd_y [expr {$qy + 2.05}]
trunk $column(vdd) 1.1 [expr {$etop + 0.95}]
stack $column(vdd) [expr {$fy - 0.75}]
via2 $column(vdd) [expr {$fy + 10.5}]
stack $column(vdd) [expr {$ftop + 0.75}]
for {set r 0} {$r < 4} {incr r} {
    via2 $column(vdd) [expr {$ey + $r * $epitch + 0.85}]
}
stack $column(vdd) [expr {$etop + 0.75}]
via2 [expr {$followx + 6.0}] $vdd_y
track $vdd_y $column(vdd) [expr {$followx + 6.0}]

# bleed
# the capacitor covers the column above the pin, so the line climbs in metal2 between the two decoupling wells up to the bleed row
# there it lands on one metal1 bar that joins the gates of both diode halves
set bx [expr {$fright + 0.8}]
set low 4.35
trunk $column(bleed) 1.1 [expr {$low + 0.2}]
via2 $column(bleed) $low
rect metal2 $column(bleed) [expr {$low - 0.2}] $bx [expr {$low + 0.2}]
via1 $column(bleed) [expr {$ftop - 0.1}]
rect metal2 $column(bleed) [expr {$ftop - 0.3}] $bx [expr {$ftop + 0.1}]
rect metal2 [expr {$bx - 0.3}] $vy [expr {$bx + 0.3}] [expr {$by - 0.1}]
foreach y [list $vy $vy2] {
    via1 $bx [expr {$y + 0.18}]
    rect metal1 [expr {$bx - 0.13}] [expr {$y + 0.065}] [expr {$vx + 0.49}] [expr {$y + 0.295}]
}
via1 $bx [expr {$by - 0.25}]
rect metal1 [expr {$bx - 0.13}] [expr {$by - 0.59}] [expr {$hright - 0.31}] [expr {$by + 0.28}]

# XMBB, XMBG and XMBX join the bleed row on metal4
set bleed_y [expr {$ry + 0.45}]
lassign $unit(XMBB) x y
set drop [expr {$x + $pstrip + 4 * $bias_pitch}]
jog $drop [expr {$y + 2.15}] $bleed_y
jog [expr {$qx + 1.5}] [expr {$by + 0.65}] $bleed_y
jog [expr {$mbx + 1.1}] [expr {$qy + 2.385}] $bleed_y
track $bleed_y $drop [expr {$mbx + 1.1}]
via3 [expr {$qx + 1.5}] $bleed_y

# r2
set r2_y [expr {$sy + 0.7}]
set r2_x [expr {$qx - 0.6}]
rect metal2 [expr {$gx + 0.605}] [expr {$r2_y - 0.13}] [expr {$gx + 1.4}] [expr {$r2_y + 0.13}]
via2 [expr {$gx + 1.4}] $r2_y
rect metal3 [expr {$gx + 1.2}] [expr {$r2_y - 0.2}] [expr {$r2_x + 0.2}] [expr {$r2_y + 0.2}]
rect metal3 [expr {$r2_x - 0.2}] [expr {$qy + 0.45}] [expr {$r2_x + 0.2}] [expr {$r2_y + 0.2}]
rect metal3 [expr {$r2_x - 0.2}] [expr {$qy + 0.45}] [expr {$qx + 0.7}] [expr {$qy + 0.85}]
via2 [expr {$qx + 0.5}] [expr {$qy + 0.85}]

# preset
set preset_y [expr {$qy + 0.85}]
trunk $column(preset) 1.1 [expr {$preset_y + 0.2}]
via2 [expr {$followx + 4.0}] $preset_y
track $preset_y $column(preset) [expr {$followx + 4.0}]

# clr
set clr_y [expr {$ry - 0.35}]
set clr_x [expr {$mbx + 2.9}]
trunk $column(clr) 1.1 [expr {$clr_y + 0.2}]
via2 $column(clr) [expr {$ly - 0.43}]
rect metal2 [expr {$column(clr) - 0.2}] [expr {$ly - 0.63}] [expr {$sxx + 0.525}] [expr {$ly - 0.23}]
via1 $clr_x [expr {$qy + 0.165}]
jog $clr_x [expr {$qy + 0.165}] $clr_y
track $clr_y $column(clr) $clr_x

# clr_b
set clr_b_y [expr {$sy + 1.82}]
trunk $column(clr_b) 1.1 [expr {$clr_b_y + 0.2}]
stack [expr {$gx + 2.0}] $clr_b_y
track $clr_b_y $column(clr_b) [expr {$gx + 2.0}]

# pins
foreach net $ports {
    rect metal2 [expr {$column($net) - 0.3}] 0 [expr {$column($net) + 0.3}] 2.0
    via2 $column($net) 1.4
}

# flat cell and ports
select top cell
flatten $cell
load $cell
foreach net $ports {
    box [format %.3fum [expr {$column($net) - 0.3}]] 0 [format %.3fum [expr {$column($net) + 0.3}]] 1um
    label $net c metal2
    port make [expr {[lsearch $ports $net] + 1}]
}
select top cell
puts "$cell: [lmap value [box values] {expr {$value / 200.0}}]"
gds write ../$cell.gds
quit -noprompt
