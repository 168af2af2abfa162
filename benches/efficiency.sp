injection efficiency of the row, integration nodes held
.include ../cells/sbdi_row.spice
.include detectors.inc
.param vdet_bias=0.42 photocurrent=1n

Vdd vdd 0 {vdd}
Vdetsrc vdet_src 0 {vdet_bias}
Rdet vdet_src vdet 500
Vcom com 0 {vdet_bias}
Ibias ibias 0 20n
Vclr clr_src 0 {vdd}
Rclr clr_src clr_b 500
Vrst rst_b 0 {vdd}
Vsel sel 0 0
Vdyrst dyrst 0 0

Xrow vdd 0 ibias vdet det0 det1 det2 det3 det4 det5 det6 det7
+ col0 col1 col2 col3 col4 col5 col6 col7 rst_b sel dyrst clr_b sbdi_row
Ccol0 col0 0 1p
Ccol1 col1 0 1p
Ccol2 col2 0 1p
Ccol3 col3 0 1p
Ccol4 col4 0 1p
Ccol5 col5 0 1p
Ccol6 col6 0 1p
Ccol7 col7 0 1p

* photocurrents, one swept control for the eight detectors
Vlight light 0 1
Gph0 det0 com light 0 1n
Gph1 det1 com light 0 1n
Gph2 det2 com light 0 1n
Gph3 det3 com light 0 1n
Gph4 det4 com light 0 1n
Gph5 det5 com light 0 1n
Gph6 det6 com light 0 1n
Gph7 det7 com light 0 1n
Xd0 det0 com detector iph=0
Xd1 det1 com detector iph=0
Xd2 det2 com detector iph=0
Xd3 det3 com detector iph=0
Xd4 det4 com detector iph=0
Xd5 det5 com detector iph=0
Xd6 det6 com detector iph=0
Xd7 det7 com detector iph=0

* integration nodes held at one level of the swing, injected current through each ammeter
Vhold hold 0 1.2
Vint0 xrow.xpix0.int hold 0
Vint1 xrow.xpix1.int hold 0
Vint2 xrow.xpix2.int hold 0
Vint3 xrow.xpix3.int hold 0
Vint4 xrow.xpix4.int hold 0
Vint5 xrow.xpix5.int hold 0
Vint6 xrow.xpix6.int hold 0
Vint7 xrow.xpix7.int hold 0

.include idle_latch.inc

.control
set wr_vecnames
set wr_singlescale
op
echo "op_tail = $&v(xrow.tail)"
echo "op_mirror = $&v(xrow.mirror)"
echo "op_out = $&v(xrow.xpix0.out)"
echo "op_det = $&v(det0)"

* photocurrent in nA from 0.5 to 5.5, so 0.625, 1 and 5 are points
let top = @vdd[dc] - 0.1
alter vhold = $&top
dc vlight 0.5 5.5 0.025
let tail = v(xrow.tail)
let out0 = v(xrow.xpix0.out)
wrdata efficiency_top.txt i(vint0) i(vint1) i(vint2) i(vint3) i(vint4) i(vint5) i(vint6) i(vint7) v(det0) v(det1) v(det2) v(det3) v(det4) v(det5) v(det6) v(det7) tail out0 v(com) v(vdd)

let middle = @vdd[dc] - 0.5
alter vhold = $&middle
dc vlight 0.5 5.5 0.025
let tail = v(xrow.tail)
let out0 = v(xrow.xpix0.out)
wrdata efficiency_middle.txt i(vint0) i(vint1) i(vint2) i(vint3) i(vint4) i(vint5) i(vint6) i(vint7) v(det0) v(det1) v(det2) v(det3) v(det4) v(det5) v(det6) v(det7) tail out0 v(com) v(vdd)

let bottom = @vdd[dc] - 0.9
alter vhold = $&bottom
dc vlight 0.5 5.5 0.025
let tail = v(xrow.tail)
let out0 = v(xrow.xpix0.out)
wrdata efficiency_bottom.txt i(vint0) i(vint1) i(vint2) i(vint3) i(vint4) i(vint5) i(vint6) i(vint7) v(det0) v(det1) v(det2) v(det3) v(det4) v(det5) v(det6) v(det7) tail out0 v(com) v(vdd)
.endc
.end
