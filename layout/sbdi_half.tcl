drc off
load sbdi_half_work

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

set ports {vdd vss det tail mirror out vdet preset clr clr_b}

proc pin {name x top} {
    global ports
    rect m2 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] $top
    box values [expr {$x - 0.3}]um 0 [expr {$x + 0.3}]um 1um
    label $name s metal2
    port make [expr {[lsearch $ports $name] + 1}]
}

# n row: units 8.58 x 8.88 at a pitch of 9.58
set nx 0.2
set ny 2.0
set mn [expr {$nx + 9.58}]
set n_dummies [list $nx [expr {$nx + 19.16}]]
foreach {name x} [list XDN1 $nx XMN $mn XDN2 [expr {$nx + 19.16}]] {
    device $name nfet_01v8 $x $ny w 8 l 8 nf 1 guard 0
}

# p row: units 2.94 x 26 at a pitch of 3.94
set px [expr {$nx + 5.46}]
set py [expr {$ny + 13.5}]
set mp [expr {$px + 3.94}]
set p_dummies [list $px [expr {$px + 7.88}]]
foreach {name x} [list XDP1 $px XMP $mp XDP2 [expr {$px + 7.88}]] {
    device $name pfet_01v8 $x $py w 25 l 2 nf 1 guard 0
}

# miller capacitor in its own ring, 5.96 x 10.19
set mcx [expr {$nx + 21.8}]
set mcy [expr {$py + 4.5}]
device XMC pfet_01v8 [expr {$mcx - 2.98}] [expr {$mcy - 5.095}] w 8 l 4 nf 1 guard 1

# clear switches: XSWD beside the capacitor, the transmission gate above it
set dx [expr {$mcx + 4.115}]
set dy [expr {$ny + 11.5}]
device XSWD nfet_01v8 $dx $dy w 0.42 l 0.15 nf 1 guard 0 botc 0
set tx [expr {$mcx + 0.5}]
set ty [expr {$mcy + 5.5}]
device XSWN nfet_01v8_lvt $tx $ty w 0.42 l 0.15 nf 1 guard 0 botc 0
device XSWP pfet_01v8_lvt [expr {$tx - 0.2}] [expr {$ty + 1.5}] w 0.42 l 0.35 nf 1 guard 0 botc 0

# wells and taps
rect nwell [expr {$px - 1.0}] [expr {$py - 2.5}] [expr {$px + 11.82}] [expr {$py + 28.5}]
tap n $px [expr {$py + 27.0}] [expr {$px + 10.82}] [expr {$py + 27.5}]
# a second strip below the p row, because the top one alone leaves the far end of the p units over 15 um away (LU.3)
tap n $px [expr {$py - 1.5}] [expr {$px + 10.82}] [expr {$py - 1.0}]
tap p $nx [expr {$ny + 9.88}] [expr {$nx + 27.74}] [expr {$ny + 10.38}]
# the tap's metal runs on past the row ends, so that metal rather than the implants sets the cell's width
rect m1 [expr {$nx - 0.2}] [expr {$ny + 9.88}] [expr {$nx + 27.94}] [expr {$ny + 10.38}]
# XSWP sits in a well of its own at tail, so that the well margins of the p row stay those of the shared half
rect nwell [expr {$tx - 0.9}] [expr {$ty + 1.4}] [expr {$tx + 1.5}] [expr {$ty + 4.1}]
tap n [expr {$tx - 0.6}] [expr {$ty + 3.3}] [expr {$tx + 1.2}] [expr {$ty + 3.8}]
# XSWN is too far from the strip below for LU.2, so it gets a tap of its own
tap p [expr {$mcx + 3.6}] $ty [expr {$nx + 27.74}] [expr {$ty + 0.5}]
rect m1 [expr {$nx + 27.34}] [expr {$ny + 10.38}] [expr {$nx + 27.74}] $ty

# dummies shorted to the taps
foreach x $n_dummies {
    rect m1 [expr {$x + 0.03}] [expr {$ny + 0.05}] [expr {$x + 8.55}] [expr {$ny + 0.7}]
    rect m1 [expr {$x + 0.03}] [expr {$ny + 8.2}] [expr {$x + 8.55}] [expr {$ny + 10.0}]
}
foreach x $p_dummies {
    rect m1 [expr {$x + 0.21}] [expr {$py - 1.1}] [expr {$x + 2.73}] [expr {$py + 0.8}]
    rect m1 [expr {$x + 0.21}] [expr {$py + 25.2}] [expr {$x + 2.73}] [expr {$py + 27.1}]
}

# sources to the right-hand dummies
rect m1 [expr {$mn + 8.32}] [expr {$ny + 0.44}] [expr {$mn + 9.84}] [expr {$ny + 8.44}]
rect m1 [expr {$mp + 2.5}] [expr {$py + 0.5}] [expr {$mp + 4.38}] [expr {$py + 25.5}]

# capacitor diffusion to its ring
rect li [expr {$mcx - 2.8}] [expr {$mcy - 4.02}] [expr {$mcx - 2.06}] [expr {$mcy + 4.02}]
rect li [expr {$mcx + 2.06}] [expr {$mcy - 4.02}] [expr {$mcx + 2.8}] [expr {$mcy + 4.02}]

# vss
set x [expr {$nx + 4.29}]
pin vss $x [expr {$ny + 0.555}]
via1 $x [expr {$ny + 0.375}]

# tail
set x [expr {$px + 1.47}]
pin tail $x [expr {$py - 1.07}]
via1 $x [expr {$py - 1.25}]
# strap to the well of XSWP
set strap [expr {$px + 12.54}]
rect m1 [expr {$px + 10.82}] [expr {$py - 1.5}] [expr {$strap + 0.2}] [expr {$py - 1.0}]
rect m1 [expr {$strap - 0.2}] [expr {$py - 1.5}] [expr {$strap + 0.2}] [expr {$ty + 3.8}]
rect m1 [expr {$strap - 0.2}] [expr {$ty + 3.3}] [expr {$tx - 0.6}] [expr {$ty + 3.8}]

# out
set x [expr {$mn + 0.145}]
pin out $x [expr {$py + 9.02}]
for {set y 1.0} {$y <= 8.0} {set y [expr {$y + 1.0}]} {
    via1 $x [expr {$ny + $y}]
    via1 $x [expr {$py + $y}]
}
rect m2 [expr {$x - 0.3}] [expr {$py + 8.62}] [expr {$mcx + 0.3}] [expr {$py + 9.02}]
via1 $mcx [expr {$mcy + 4.32}]
rect m2 [expr {$mcx - 0.2}] [expr {$mcy + 4.32}] [expr {$mcx + 0.2}] [expr {$ty + 2.2}]
foreach {y right} [list [expr {$ty + 0.34}] [expr {$tx + 0.26}] [expr {$ty + 2.02}] [expr {$tx + 0.24}]] {
    via1 $mcx $y
    rect m1 $mcx [expr {$y - 0.18}] $right [expr {$y + 0.18}]
}

# mirror
set x [expr {$mn + 4.29}]
pin mirror $x [expr {$ny + 0.345}]
via1 $x [expr {$ny + 0.165}]

# det
set x [expr {$nx + 16.0}]
set gate [expr {$mp + 1.47}]
pin det $x [expr {$py + 1.2}]
rect m2 [expr {$gate - 0.2}] [expr {$py + 0.8}] [expr {$mcx - 1.945}] [expr {$py + 1.2}]
rect m2 [expr {$gate - 0.2}] [expr {$py + 0.18}] [expr {$gate + 0.2}] [expr {$py + 1.2}]
via1 $gate [expr {$py + 0.18}]
via1 [expr {$mcx - 2.145}] [expr {$py + 1.0}]
via1 $x [expr {$dy - 0.3}]
rect m1 $x [expr {$dy - 0.5}] [expr {$dx + 0.26}] [expr {$dy - 0.1}]
rect m1 [expr {$dx + 0.03}] [expr {$dy - 0.5}] [expr {$dx + 0.26}] [expr {$dy + 0.13}]

# vdet
set x [expr {$dx + 0.585}]
pin vdet $x [expr {$dy + 0.52}]
via1 $x [expr {$dy + 0.34}]

# preset
set x [expr {$mcx + 1.7}]
pin preset $x [expr {$ty + 2.2}]
foreach {y left} [list [expr {$ty + 0.34}] [expr {$tx + 0.47}] [expr {$ty + 2.02}] [expr {$tx + 0.65}]] {
    via1 $x $y
    rect m1 $left [expr {$y - 0.18}] $x [expr {$y + 0.18}]
}

# clr
set x [expr {$mcx + 3.2}]
pin clr $x [expr {$ty + 1.07}]
via1 $x [expr {$dy + 0.89}]
rect m1 $x [expr {$dy + 0.71}] [expr {$dx + 0.51}] [expr {$dy + 1.07}]
via1 $x [expr {$ty + 0.89}]
rect m1 [expr {$tx + 0.22}] [expr {$ty + 0.71}] $x [expr {$ty + 1.07}]

# clr_b, over the top of the p row
set x [expr {$nx + 2.3}]
set gate [expr {$tx + 0.445}]
set top [expr {$py + 28.3}]
pin clr_b $x $top
rect m2 [expr {$x - 0.3}] [expr {$top - 0.4}] [expr {$gate + 0.2}] $top
rect m2 [expr {$gate - 0.2}] [expr {$ty + 2.77}] [expr {$gate + 0.2}] $top
via1 $gate [expr {$ty + 2.77}]

# vdd reaches no device of this cell yet
pin vdd [expr {$nx + 22.0}] 2.0

flatten sbdi_half
load sbdi_half
gds write ../sbdi_half.gds
quit -noprompt
