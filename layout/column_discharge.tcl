drc off
load column_discharge_work

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
    rect m2 [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# one generator instance with its bounding box's lower left at x y
proc device {name type x y args} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$args
    select cell $name
    move to ${x}um ${y}um
    select clear
}

proc tap {kind x1 y1 x2 y2} {
    set middle [expr {($y1 + $y2) / 2.0}]
    rect ${kind}sd $x1 $y1 $x2 $y2
    rect li $x1 $y1 $x2 $y2
    rect ${kind}sc [expr {$x1 + 0.2}] [expr {$middle - 0.085}] [expr {$x2 - 0.2}] [expr {$middle + 0.085}]
    rect mcon [expr {$x1 + 0.2}] [expr {$middle - 0.085}] [expr {$x2 - 0.2}] [expr {$middle + 0.085}]
    rect m1 $x1 $y1 $x2 $y2
}

set ports {vss col dyrst bleed sel}

proc pin {name x top} {
    global ports
    rect m2 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] $top
    box values [expr {$x - 0.3}]um 0 [expr {$x + 0.3}]um 1um
    label $name s metal2
    port make [expr {[lsearch $ports $name] + 1}]
}

# devices on one centre line, 1.5 um apart
set y 4.5
set dx 2.465
set bx [expr {$dx + 0.365 + 1.5 + 10.465}]
device XMD nfet_01v8 [expr {$dx - 0.365}] [expr {$y - 0.94}] w 1 l 0.15 nf 1 guard 0
device XMB nfet_01v8 [expr {$bx - 10.465}] [expr {$y - 0.65}] w 0.42 l 1 nf 16 guard 0

# bleed switch in a row of its own above the bleed's drain line, gate contact below only
set sy [expr {$y + 2.4}]
set sx 5.0
device XMS nfet_01v8 [expr {$sx - 0.54}] [expr {$sy - 0.65}] w 0.42 l 0.5 nf 1 guard 0 topc 0

# substrate tap
tap p [expr {$dx - 0.665}] 1.6 [expr {$bx + 10.465}] 2.1

# discharge device
rect m1 [expr {$dx + 0.105}] [expr {$y - 0.5}] [expr {$dx + 0.935}] [expr {$y + 0.5}]
rect m1 [expr {$dx + 0.535}] 1.6 [expr {$dx + 0.935}] [expr {$y + 0.5}]
# its top gate contact alone is under the metal1 minimum area (met1.6)
rect m1 [expr {$dx - 0.145}] [expr {$y + 0.66}] [expr {$dx + 0.145}] [expr {$y + 1.0}]
via1 [expr {$dx - 0.22}] [expr {$y + 0.32}]
rect m2 [expr {$dx - 0.4}] [expr {$y + 0.32}] [expr {$dx - 0.04}] [expr {$y + 3.7}]

# bleed fingers, drains up and sources down
for {set finger 0} {$finger <= 16} {incr finger} {
    set x [expr {$bx - 10.32 + 1.29 * $finger}]
    via1 $x $y
    if {$finger % 2 == 0} {
        rect m2 [expr {$x - 0.18}] $y [expr {$x + 0.18}] [expr {$y + 1.4}]
    } else {
        rect m2 [expr {$x - 0.18}] [expr {$y - 1.5}] [expr {$x + 0.18}] $y
    }
}

# bleed drains on one line, which the switch joins from above
rect m2 [expr {$bx - 10.5}] [expr {$y + 1.0}] [expr {$bx + 10.5}] [expr {$y + 1.4}]
via1 [expr {$sx + 0.395}] $sy
rect m2 [expr {$sx + 0.215}] [expr {$y + 1.0}] [expr {$sx + 0.575}] $sy

# col, over the switch
pin col 0.3 [expr {$y + 3.7}]
rect m2 0 [expr {$y + 3.3}] [expr {$sx - 0.215}] [expr {$y + 3.7}]
via1 [expr {$sx - 0.395}] $sy
rect m2 [expr {$sx - 0.575}] $sy [expr {$sx - 0.215}] [expr {$y + 3.7}]

# sel, up between the discharge device and the bleed
set x 3.6
pin sel $x [expr {$sy - 0.485}]
via1 $x [expr {$sy - 0.485}]
rect m1 [expr {$x - 0.18}] [expr {$sy - 0.6}] [expr {$sx + 0.145}] [expr {$sy - 0.37}]

# vss
set x [expr {$bx - 5.0}]
pin vss $x [expr {$y - 1.1}]
via1 $x 1.85
rect m2 [expr {$bx - 9.21}] [expr {$y - 1.5}] [expr {$bx + 9.21}] [expr {$y - 1.1}]

# dyrst
pin dyrst $dx [expr {$y - 1.27}]
via1 $dx [expr {$y - 1.45}]
rect m1 [expr {$dx - 0.145}] [expr {$y - 1.45}] [expr {$dx + 0.145}] [expr {$y - 0.66}]

# bleed
set x [expr {$bx + 11.0}]
pin bleed $x [expr {$y - 0.305}]
via1 $x [expr {$y - 0.485}]
rect m1 [expr {$bx - 10.155}] [expr {$y - 0.6}] [expr {$bx + 11.18}] [expr {$y - 0.37}]

flatten column_discharge
load column_discharge
gds write ../column_discharge.gds
quit -noprompt
