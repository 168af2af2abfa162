standard frame of the row, pixels at k x 0.625 nA
.include ../cells/sbdi_row.spice
.include detectors.inc
.include standard_frame.inc
.param vdet_bias=0.42 frame_start=0 ibias_current=20n

Vdd vdd 0 {vdd}
Vdetsrc vdet_src 0 {vdet_bias}
Rdet vdet_src vdet 500
Vcom com 0 {vdet_bias}
Ibias ibias 0 {ibias_current}
Vclr clr_src 0 {vdd}
Rclr clr_src clr_b 500

Xrow vdd 0 ibias vdet det0 det1 det2 det3 det4 det5 det6 det7
+ col0 col1 col2 col3 col4 col5 col6 col7 rst_b sel dyrst clr_b sbdi_row
Xd0 det0 com detector iph=0
Xd1 det1 com detector iph=0.625n
Xd2 det2 com detector iph=1.25n
Xd3 det3 com detector iph=1.875n
Xd4 det4 com detector iph=2.5n
Xd5 det5 com detector iph=3.125n
Xd6 det6 com detector iph=3.75n
Xd7 det7 com detector iph=4.375n
Ccol0 col0 0 1p
Ccol1 col1 0 1p
Ccol2 col2 0 1p
Ccol3 col3 0 1p
Ccol4 col4 0 1p
Ccol5 col5 0 1p
Ccol6 col6 0 1p
Ccol7 col7 0 1p

.control
set wr_vecnames
set wr_singlescale
op
echo "op_tail = $&v(xrow.tail)"
echo "op_mirror = $&v(xrow.mirror)"
echo "op_out = $&v(xrow.xpix0.out)"
echo "op_det = $&v(det0)"

tran 20n 200u
meas tran supply_current avg i(vdd) from=100u to=200u
meas tran reset0 find v(col0) at=103u
meas tran reset1 find v(col1) at=103u
meas tran reset2 find v(col2) at=103u
meas tran reset3 find v(col3) at=103u
meas tran reset4 find v(col4) at=103u
meas tran reset5 find v(col5) at=103u
meas tran reset6 find v(col6) at=103u
meas tran reset7 find v(col7) at=103u
meas tran signal0 find v(col0) at=182u
meas tran signal1 find v(col1) at=182u
meas tran signal2 find v(col2) at=182u
meas tran signal3 find v(col3) at=182u
meas tran signal4 find v(col4) at=182u
meas tran signal5 find v(col5) at=182u
meas tran signal6 find v(col6) at=182u
meas tran signal7 find v(col7) at=182u

* second frame, one row a column
let reset_level = vector(8)
let signal_level = vector(8)
let reset_level[0] = reset0
let signal_level[0] = signal0
let reset_level[1] = reset1
let signal_level[1] = signal1
let reset_level[2] = reset2
let signal_level[2] = signal2
let reset_level[3] = reset3
let signal_level[3] = signal3
let reset_level[4] = reset4
let signal_level[4] = signal4
let reset_level[5] = reset5
let signal_level[5] = signal5
let reset_level[6] = reset6
let signal_level[6] = signal6
let reset_level[7] = reset7
let signal_level[7] = signal7
let supply = vector(8) * 0 + supply_current * @vdd[dc]
setplot new
let photocurrent = vector(8) * 0.625e-9
let reset_level = tran1.reset_level
let signal_level = tran1.signal_level
let supply_power = tran1.supply
wrdata frame.txt reset_level signal_level supply_power
.endc
.end
