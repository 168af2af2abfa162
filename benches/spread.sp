detector-bias spread of the row at 2.5 nA, mid-integration
.include ../cells/sbdi_row.spice
.include detectors.inc
.param vdet_bias=0.42 photocurrent=2.5n

Vdd vdd 0 {vdd}
Vdetsrc vdet_src 0 {vdet_bias}
Rdet vdet_src vdet 500
Vcom com 0 {vdet_bias}
Ibias ibias 0 20n
Vclr clr_src 0 {vdd}
Rclr clr_src clr_b 500
Vsel sel 0 0
Vdyrst dyrst 0 0
Vrst rst_src 0 PWL(0 0 2u 0 2.005u {vdd})
Rrst rst_src rst_b 500

Xrow vdd 0 ibias vdet det0 det1 det2 det3 det4 det5 det6 det7
+ col0 col1 col2 col3 col4 col5 col6 col7 rst_b sel dyrst clr_b sbdi_row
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

* integration from 2 us, mid-integration at 42 us
tran 50n 42u
let bias = vector(8)
meas tran det0_mid find v(det0) at=42u
let bias[0] = det0_mid
meas tran det1_mid find v(det1) at=42u
let bias[1] = det1_mid
meas tran det2_mid find v(det2) at=42u
let bias[2] = det2_mid
meas tran det3_mid find v(det3) at=42u
let bias[3] = det3_mid
meas tran det4_mid find v(det4) at=42u
let bias[4] = det4_mid
meas tran det5_mid find v(det5) at=42u
let bias[5] = det5_mid
meas tran det6_mid find v(det6) at=42u
let bias[6] = det6_mid
meas tran det7_mid find v(det7) at=42u
let bias[7] = det7_mid
let common = vector(8) * 0 + v(com)[length(v(com)) - 1]
setplot new
let pixel = vector(8)
let detector_bias = tran1.bias
let detector_common = tran1.common
wrdata spread.txt detector_bias detector_common
.endc
.end
