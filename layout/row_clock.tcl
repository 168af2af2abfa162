drc off
load row_clock_work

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

set ports {vdd vss sel sel_b clr_b clr}

proc pin {name x top} {
    global ports
    rect m2 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] $top
    box values [expr {$x - 0.3}]um 0 [expr {$x + 0.3}]um 1um
    label $name s metal2
    port make [expr {[lsearch $ports $name] + 1}]
}

# centre lines of the nmos, the input stub and the pmos
set ny 3.4
set gy [expr {$ny + 1.4}]
set py [expr {$ny + 3.5}]

# inverters, one column each: pmos and its width, nmos and its width, input, output, centre x
set columns {
    XMP 2 XMN 1 sel sel_b 2.6
    XMPC 1 XMNC 0.42 clr_b clr 6.4
}
foreach {pmos pw nmos nw input output x} $columns {
    set ptop [expr {$py + $pw / 2.0}]
    set pbottom [expr {$py - $pw / 2.0}]
    set ntop [expr {$ny + $nw / 2.0}]
    set nbottom [expr {$ny - $nw / 2.0}]
    device $pmos pfet_01v8 [expr {$x - 0.545}] [expr {$pbottom - 0.5}] w $pw l 0.15 nf 1 guard 0
    device $nmos nfet_01v8 [expr {$x - 0.365}] [expr {$nbottom - 0.44}] w $nw l 0.15 nf 1 guard 0

    # sources to the taps
    rect m1 [expr {$x + 0.105}] $nbottom [expr {$x + 1.0}] $ntop
    rect m1 [expr {$x + 0.6}] 1.6 [expr {$x + 1.0}] $ntop
    rect m1 [expr {$x + 0.105}] $pbottom [expr {$x + 1.0}] $ptop
    rect m1 [expr {$x + 0.6}] $pbottom [expr {$x + 1.0}] [expr {$py + 2.5}]

    # gates joined
    # the outer gate contacts are grown, because alone they are under the metal1 minimum area (met1.6)
    rect m1 [expr {$x - 0.145}] [expr {$ntop + 0.16}] [expr {$x + 0.145}] [expr {$pbottom - 0.205}]
    rect m1 [expr {$x - 0.145}] [expr {$nbottom - 0.5}] [expr {$x + 0.145}] [expr {$nbottom - 0.16}]
    rect m1 [expr {$x - 0.145}] [expr {$ptop + 0.205}] [expr {$x + 0.145}] [expr {$ptop + 0.55}]

    # input
    pin $input [expr {$x - 2.3}] [expr {$gy + 0.18}]
    via1 [expr {$x - 2.3}] $gy
    rect m1 [expr {$x - 2.3}] [expr {$gy - 0.15}] [expr {$x + 0.145}] [expr {$gy + 0.15}]

    # output on both drains
    pin $output [expr {$x - 0.22}] [expr {$py + 0.18}]
    via1 [expr {$x - 0.22}] $ny
    via1 [expr {$x - 0.22}] $py
}

# wells and taps
set first [lindex $columns 6]
set last [lindex $columns end]
rect nwell [expr {$first - 1.1}] [expr {$py - 1.8}] [expr {$last + 4.5}] [expr {$py + 2.8}]
tap n [expr {$first - 0.8}] [expr {$py + 2.0}] [expr {$last + 4.2}] [expr {$py + 2.5}]
tap p [expr {$first - 0.8}] 1.6 [expr {$last + 2.2}] 2.1

# vss
set x $last
pin vss [expr {$x + 1.8}] 2.03
via1 [expr {$x + 1.8}] 1.85

# vdd
pin vdd [expr {$x + 3.9}] [expr {$py + 2.43}]
via1 [expr {$x + 3.9}] [expr {$py + 2.25}]

flatten row_clock
load row_clock
gds write ../row_clock.gds
quit -noprompt
