over-range recovery: pixel 0 at four times full scale in the second of three frames
.include ../cells/sbdi_row.spice
.include detectors.inc
.include standard_frame.inc
.param vdet_bias=0.42 photocurrent=2.5n frame_start=0

Vdd vdd 0 {vdd}
Vdetsrc vdet_src 0 {vdet_bias}
Rdet vdet_src vdet 500
Vcom com 0 {vdet_bias}
Ibias ibias 0 20n
Vclr clr_src 0 {vdd}
Rclr clr_src clr_b 500

Xrow vdd 0 ibias vdet det0 det1 det2 det3 det4 det5 det6 det7
+ col0 col1 col2 col3 col4 col5 col6 col7 rst_b sel dyrst clr_b sbdi_row

* 20 nA on pixel 0 from the second reset to the third
Ihot det0 com PWL(0 0 100u 0 100.01u 17.5n 200u 17.5n 200.01u 0)
Xd0 det0 com detector iph={photocurrent}
Xd1 det1 com detector iph={photocurrent}
Xd2 det2 com detector iph={photocurrent}
Xd3 det3 com detector iph={photocurrent}
Xd4 det4 com detector iph={photocurrent}
Xd5 det5 com detector iph={photocurrent}
Xd6 det6 com detector iph={photocurrent}
Xd7 det7 com detector iph={photocurrent}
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

tran 20n 300u
meas tran reset0_0 find v(col0) at=3u
meas tran signal0_0 find v(col0) at=82u
meas tran reset0_1 find v(col1) at=3u
meas tran signal0_1 find v(col1) at=82u
meas tran reset0_2 find v(col2) at=3u
meas tran signal0_2 find v(col2) at=82u
meas tran reset0_3 find v(col3) at=3u
meas tran signal0_3 find v(col3) at=82u
meas tran reset0_4 find v(col4) at=3u
meas tran signal0_4 find v(col4) at=82u
meas tran reset0_5 find v(col5) at=3u
meas tran signal0_5 find v(col5) at=82u
meas tran reset0_6 find v(col6) at=3u
meas tran signal0_6 find v(col6) at=82u
meas tran reset0_7 find v(col7) at=3u
meas tran signal0_7 find v(col7) at=82u
meas tran reset1_0 find v(col0) at=103u
meas tran signal1_0 find v(col0) at=182u
meas tran reset1_1 find v(col1) at=103u
meas tran signal1_1 find v(col1) at=182u
meas tran reset1_2 find v(col2) at=103u
meas tran signal1_2 find v(col2) at=182u
meas tran reset1_3 find v(col3) at=103u
meas tran signal1_3 find v(col3) at=182u
meas tran reset1_4 find v(col4) at=103u
meas tran signal1_4 find v(col4) at=182u
meas tran reset1_5 find v(col5) at=103u
meas tran signal1_5 find v(col5) at=182u
meas tran reset1_6 find v(col6) at=103u
meas tran signal1_6 find v(col6) at=182u
meas tran reset1_7 find v(col7) at=103u
meas tran signal1_7 find v(col7) at=182u
meas tran reset2_0 find v(col0) at=203u
meas tran signal2_0 find v(col0) at=282u
meas tran reset2_1 find v(col1) at=203u
meas tran signal2_1 find v(col1) at=282u
meas tran reset2_2 find v(col2) at=203u
meas tran signal2_2 find v(col2) at=282u
meas tran reset2_3 find v(col3) at=203u
meas tran signal2_3 find v(col3) at=282u
meas tran reset2_4 find v(col4) at=203u
meas tran signal2_4 find v(col4) at=282u
meas tran reset2_5 find v(col5) at=203u
meas tran signal2_5 find v(col5) at=282u
meas tran reset2_6 find v(col6) at=203u
meas tran signal2_6 find v(col6) at=282u
meas tran reset2_7 find v(col7) at=203u
meas tran signal2_7 find v(col7) at=282u

* correlated signal of each column in each frame
let frame0 = vector(8)
let frame0[0] = reset0_0 - signal0_0
let frame0[1] = reset0_1 - signal0_1
let frame0[2] = reset0_2 - signal0_2
let frame0[3] = reset0_3 - signal0_3
let frame0[4] = reset0_4 - signal0_4
let frame0[5] = reset0_5 - signal0_5
let frame0[6] = reset0_6 - signal0_6
let frame0[7] = reset0_7 - signal0_7
let frame1 = vector(8)
let frame1[0] = reset1_0 - signal1_0
let frame1[1] = reset1_1 - signal1_1
let frame1[2] = reset1_2 - signal1_2
let frame1[3] = reset1_3 - signal1_3
let frame1[4] = reset1_4 - signal1_4
let frame1[5] = reset1_5 - signal1_5
let frame1[6] = reset1_6 - signal1_6
let frame1[7] = reset1_7 - signal1_7
let frame2 = vector(8)
let frame2[0] = reset2_0 - signal2_0
let frame2[1] = reset2_1 - signal2_1
let frame2[2] = reset2_2 - signal2_2
let frame2[3] = reset2_3 - signal2_3
let frame2[4] = reset2_4 - signal2_4
let frame2[5] = reset2_5 - signal2_5
let frame2[6] = reset2_6 - signal2_6
let frame2[7] = reset2_7 - signal2_7
setplot new
let pixel = vector(8)
let normal = tran1.frame0
let over_range = tran1.frame1
let recovery = tran1.frame2
wrdata overrange.txt normal over_range recovery
.endc
.end
