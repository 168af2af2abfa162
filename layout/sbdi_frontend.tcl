drc off
units microns
load sbdi_frontend_draw

proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    rect metal3 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# vertical metal2 wire of 0.26 um
proc wire2 {x y1 y2} {
    rect metal2 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

# a device is centred on x y
proc place {name device x y parameters} {
    box values 0 0 0 0
    magic::gencell sky130::$device $name {*}$parameters
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [format %.3f [expr {$x - ($x2 - $x1) / 2.0}]] [format %.3f [expr {$y - ($y2 - $y1) / 2.0}]]
    select clear
}

# devices
foreach {name device x y parameters} {
    xmi  sky130_fd_pr__nfet_01v8      3.0    6.23  {w 2 l 1 topc 1 botc 0 viagb 100}
    xma  sky130_fd_pr__nfet_01v8      6.1    5.73  {w 1 l 1 topc 1 botc 0 viagb 100}
    xmsn sky130_fd_pr__nfet_01v8_lvt  15.3   5.73  {w 1 l 0.15 topc 1 botc 0 viagb 100}
    xmf  sky130_fd_pr__nfet_01v8      11.13  6.6   {w 2 l 1 topc 0 botc 1 viagl 100}
    xmr  sky130_fd_pr__pfet_01v8      11.775 10.6  {w 0.42 l 1 topc 1 botc 0 viagr 100}
    xmsp sky130_fd_pr__pfet_01v8_lvt  9.1    11.0  {w 2 l 0.35 topc 1 botc 0}
    xci  sky130_fd_pr__cap_mim_m3_1   10.56  9.43  {w 15.66 l 15.66}
} {
    place $name $device $x $y $parameters
}

# follower well
# both pfets share the ring's n-well, because a separate n-well would have to keep 4.5 um from the deep n-well
rect dnwell 8.6 3.655 13.66 9.545
rect nwell 7.945 3.255 14.06 12.92
box values 9.63um 4.685um 12.63um 8.515um
erase nwell

# vss
# the bottom bars of the three substrate guard rings line up at y = 4.6 to form one metal1 rail
rect metal1 1.81 4.485 18.73 4.715
wire2 18.6 0 4.76
via1 18.6 4.6
via2 18.6 2.0

# int
# the top plate comes down through a metal3 island left of the bottom plate, 1.2 um from it
# xmr's drain lies straight above the follower's gate, so that one metal2 line takes int to both
rect metal3 0 1.2 0.6 2.65
rect metal4 0.1 2.05 2.6 2.55
wire2 0.3 0 2.26
rect metal1 0.17 1.94 11.26 2.26
rect metal1 3.53 5.75 5.57 5.98
rect metal1 11.0 5.275 11.26 5.595
wire2 3.645 1.94 5.46
wire2 11.13 1.94 10.58
via2 0.3 1.55
via3 0.3 2.3
via1 0.3 2.1
via1 3.645 2.1
via1 11.13 2.1
via1 3.645 5.3
via1 11.13 5.435
via1 11.13 10.42

# det
wire2 2.355 0 5.46
via1 2.355 5.3

# gate
rect metal1 3.48 7.235 6.23 7.465
rect metal1 5.97 6.235 6.23 7.465
wire2 4.55 0 7.51
via1 4.55 7.35

# vdd
rect metal1 6.615 3.14 11.905 3.46
rect metal1 11.66 7.755 11.89 9.3
rect metal1 11.66 9.07 12.535 9.3
rect metal1 12.305 9.07 12.535 10.21
rect metal1 12.535 10.3 12.875 10.53
wire2 6.745 3.14 5.46
wire2 11.775 3.14 6.16
wire2 9.8 0 3.46
via1 6.745 5.3
via1 6.745 3.3
via1 11.775 6.0
via1 11.775 3.3
via1 9.8 3.3

# col
rect metal1 8.65 2.54 15.21 2.86
wire2 8.78 2.54 10.26
wire2 15.08 2.54 5.46
wire2 14.3 0 2.86
via1 8.78 10.1
via1 8.78 2.7
via1 15.08 5.3
via1 15.08 2.7
via1 14.3 2.7

# fs
rect metal1 9.29 3.74 15.65 4.06
rect metal1 9.8 6.9 10.6 7.13
wire2 9.42 3.74 10.26
wire2 10.485 3.74 6.16
wire2 15.52 3.74 5.46
via1 9.42 10.1
via1 9.42 3.9
via1 10.485 6.0
via1 10.485 3.9
via1 15.52 5.3
via1 15.52 3.9

# sel
rect metal1 15.17 6.235 15.43 6.555
rect metal2 15.17 7.07 16.63 7.33
wire2 15.3 6.235 7.33
wire2 16.5 0 7.33
via1 15.3 6.395

# sel_b
rect metal1 8.97 12.025 9.23 12.345
rect metal2 7.47 12.79 9.23 13.05
wire2 9.1 12.025 13.05
wire2 7.6 0 13.05
via1 9.1 12.185

# rst_b
rect metal1 12.12 10.835 12.38 11.155
wire2 12.25 0 11.155
via1 12.25 10.995

flatten sbdi_frontend
load sbdi_frontend

# pins
set index 0
foreach {name x} {vdd 9.8 vss 18.6 det 2.355 gate 4.55 int 0.3 col 14.3 rst_b 12.25 sel 16.5 sel_b 7.6} {
    rect metal2 [expr {$x - 0.25}] 0 [expr {$x + 0.25}] 1.2
    label $name c metal2
    port make [incr index]
}

gds write ../sbdi_frontend.gds
quit -noprompt
