set cell sbdi_shared
set ports {vdd vss ibias vdet tail mirror bleed}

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
array set column {vdet 6.0 tail 9.0 x 12.0 mirror 15.5 ibias 22.3 vdd 25.0 vss 27.5 bleed 50.165}

# generator geometry: units, finger pitches, and strip centres from a unit's edge
set punit {w 25 l 2 nf 1}
set pw 2.94
set ph 26.0
set nunit {w 8 l 8 nf 1}
set nw 8.58
set nh 8.88
set pstrip 0.325
set nstrip 0.145
set bias_pitch 4.29
set shift_pitch 1.29

# devices
set x0 1.0
set ny 3.0
set nx [unit_row {XDN1 XMNS1 XMNS2 XMD XDN2} sky130_fd_pr__nfet_01v8 $x0 $ny {*}$nunit]
set nright [expr {[lindex $nx end] + $nw}]

set lx 22.5
set ly [expr {$ny + $nh + 2.0}]
set lright [lindex [place XML sky130_fd_pr__nfet_01v8 $lx $ly w 2 l 1 nf 32] 2]

set dx 49.4
set dy $ny
place XMBD sky130_fd_pr__nfet_01v8 $dx $dy w 0.42 l 1 nf 1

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

# bias mirror: each row is 11 tail fingers and one single unit
set ey [expr {$py + $ph + 4.8}]
set epitch 3.5
set singles {XDB1 XMB XMBB XDB2}
for {set r 0} {$r < 4} {incr r} {
    set y [expr {$ey + $r * $epitch}]
    set tright [lindex [place XMT[expr {$r + 1}] sky130_fd_pr__pfet_01v8 $x0 $y w 2 l 4 nf 11] 2]
    set sx [expr {$tright + 1.0}]
    set sright [lindex [place [lindex $singles $r] sky130_fd_pr__pfet_01v8 $sx $y w 2 l 4 nf 1] 2]
}
set etop [expr {$ey + 3 * $epitch + 3.0}]

# lead capacitor right of the trunks, 1.34 um clear of the vss trunk and the bleed pin (capm.11)
# the generator clips w and l to 30 um unless its limits are raised
set cx 29.0
set cy 6.0
set cbox [place XCF sky130_fd_pr__cap_mim_m3_1 $cx $cy w 44.3 l 44.3 wmax 44.3 lmax 44.3]

# wells and taps
tap psd $x0 [expr {$ny + $nh + 1.0}] $nright [expr {$ny + $nh + 1.5}]
tap psd $lx [expr {$ly + 3.38}] $lright [expr {$ly + 3.88}]
tap psd $dx [expr {$dy + 2.25}] [expr {$dx + 2.6}] [expr {$dy + 2.75}]
# the p units are too tall for one strip to keep LU.3, so the p row has one below and one above
rect nwell [expr {$x0 - 1.0}] [expr {$py - 2.5}] [expr {$pright + 1.0}] [expr {$py + $ph + 2.5}]
tap nsd $x0 [expr {$py - 1.5}] $pright [expr {$py - 1.0}]
tap nsd $x0 [expr {$py + $ph + 1.0}] $pright [expr {$py + $ph + 1.5}]
rect nwell 0 [expr {$ey - 1.0}] [expr {$sright + 1.0}] [expr {$etop + 1.5}]
rect nwell [expr {$fx - 0.5}] [expr {$fy - 1.5}] [expr {$fright + 0.5}] [expr {$ey - 1.0}]
tap nsd $fx [expr {$fy - 1.0}] $fright [expr {$fy - 0.5}]
tap nsd $fx [expr {$ftop + 0.5}] $fright [expr {$ftop + 1.0}]
tap nsd $x0 [expr {$etop + 0.5}] $sright [expr {$etop + 1.0}]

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
rect metal2 $x0 [expr {$ny + 2.0}] [expr {$dx + 2.4}] [expr {$ny + 3.0}]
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
rect metal2 [expr {$column(x) - 0.3}] [expr {$ly + 0.6}] $lright [expr {$ly + 1.1}]
rect metal2 [expr {$column(mirror) - 0.3}] [expr {$ly + 1.8}] $lright [expr {$ly + 2.3}]
for {set k 0} {$k <= 32} {incr k} {
    set x [expr {$lx + $nstrip + $k * $shift_pitch}]
    if {$k % 2 == 0} {
        via1 $x [expr {$ly + 0.85}]
    } else {
        via1 $x [expr {$ly + 2.05}]
    }
}

# bleed diode: drain to gate, source to its tap
rect metal1 [expr {$dx + 0.03}] [expr {$dy + 0.44}] [expr {$dx + 0.5}] [expr {$dy + 1.25}]
rect metal1 [expr {$dx + 0.31}] [expr {$dy + 1.02}] [expr {$dx + 1.27}] [expr {$dy + 1.6}]
rect metal1 [expr {$dx + 1.32}] [expr {$dy + 0.44}] [expr {$dx + 2.4}] [expr {$dy + 0.86}]
rect metal1 [expr {$dx + 2.1}] [expr {$dy + 0.44}] [expr {$dx + 2.4}] [expr {$dy + 2.6}]
via1 [expr {$dx + 2.1}] [expr {$dy + 2.5}]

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

# bias mirror: all tail gates joined between the rows, the singles only where their nets allow
set left [expr {$x0 + 0.49}]
set right [expr {$x0 + 4.45 + 10 * $bias_pitch}]
set single_strip [expr {$sx + 0.21}]
set single_right [expr {$sx + 4.45}]
rect metal1 $left [expr {$ey + 0.065}] $right [expr {$ey + 0.295}]
rect metal1 $left [expr {$etop - 0.295}] $right [expr {$etop - 0.065}]
for {set r 0} {$r < 3} {incr r} {
    set y [expr {$ey + $r * $epitch}]
    set end [expr {$r == 1 ? $single_right : $right}]
    rect metal1 $left [expr {$y + 2.705}] $end [expr {$y + $epitch + 0.295}]
}
for {set r 0} {$r < 4} {incr r} {
    set y [expr {$ey + $r * $epitch}]
    rect metal2 $x0 [expr {$y + 0.6}] $sright [expr {$y + 1.1}]
    rect metal2 $x0 [expr {$y + 1.9}] $tright [expr {$y + 2.4}]
    for {set k 0} {$k <= 11} {incr k} {
        set x [expr {$x0 + $pstrip + $k * $bias_pitch}]
        if {$k % 2 == 0} {
            via1 $x [expr {$y + 2.15}]
        } else {
            via1 $x [expr {$y + 0.85}]
        }
    }
    via1 [expr {$sright - $pstrip}] [expr {$y + 0.85}]
}
foreach r {0 1} {
    set y [expr {$ey + $r * $epitch + 0.065}]
    rect metal1 $single_strip $y $single_right [expr {$y + 0.23}]
    rect metal1 $single_strip $y [expr {$single_strip + 0.23}] [expr {$y + 0.5}]
}
set y [expr {$etop - 0.295}]
rect metal1 $single_strip $y $single_right [expr {$y + 0.23}]
rect metal1 $single_strip [expr {$y - 0.3}] [expr {$single_strip + 0.23}] [expr {$y + 0.23}]
foreach r {0 3} {
    via1 [expr {$sx + $pstrip}] [expr {$ey + $r * $epitch + 0.85}]
}

# vdet
trunk $column(vdet) 1.1 [expr {$ptop + 0.45}]
stack $column(vdet) [expr {$ptop + 0.25}]

# tail
trunk $column(tail) 1.1 [expr {$etop - 0.6}]
via2 $column(tail) [expr {$py + 8.5}]
for {set r 0} {$r < 4} {incr r} {
    via2 $column(tail) [expr {$ey + $r * $epitch + 2.15}]
}

# the bottom plate is reached through the generator's metal4 strip on its right, from above the top plate
lassign $cbox - - cright ctop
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
trunk $column(vss) 1.1 [expr {$ly + 3.83}]
via2 $column(vss) [expr {$ny + 2.5}]
stack $column(vss) [expr {$ly + 3.63}]

# ibias
trunk $column(ibias) 1.1 [expr {$ey + $epitch + 3.3}]
stack $column(ibias) [expr {$ey + $epitch + 3.05}]

# vdd
trunk $column(vdd) 1.1 [expr {$etop + 0.95}]
stack $column(vdd) [expr {$fy - 0.75}]
via2 $column(vdd) [expr {$fy + 10.5}]
stack $column(vdd) [expr {$ftop + 0.75}]
for {set r 0} {$r < 4} {incr r} {
    via2 $column(vdd) [expr {$ey + $r * $epitch + 0.85}]
}
stack $column(vdd) [expr {$etop + 0.75}]

# bleed
# the capacitor covers the column above the diode, and the line climbs in metal2 right of the decoupling instead
set bx [expr {$fright + 0.8}]
set contacts [list [expr {$dy + 1.35}] [expr {$ftop - 0.1}] [expr {$ey + 2 * $epitch + 2.15}]]
trunk $column(bleed) 1.1 [expr {$dy + 1.55}]
via2 $column(bleed) [lindex $contacts 0]
rect metal2 [expr {$bx - 0.3}] [expr {[lindex $contacts 0] - 0.2}] [expr {$bx + 0.3}] [expr {[lindex $contacts end] + 0.2}]
foreach y $contacts {
    via1 $column(bleed) $y
    rect metal2 $column(bleed) [expr {$y - 0.2}] $bx [expr {$y + 0.2}]
}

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
gds write ../$cell.gds
quit -noprompt
