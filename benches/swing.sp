column swing and settling, one photocurrent, 28 reads in one long frame
.include ../cells/sbdi_row.spice
.include detectors.inc
.param vdet_bias=0.42 photocurrent=5n

Vdd vdd 0 {vdd}
Vdetsrc vdet_src 0 {vdet_bias}
Rdet vdet_src vdet 500
Vcom com 0 {vdet_bias}
Ibias ibias 0 20n
Vclr clr_src 0 {vdd}
Rclr clr_src clr_b 500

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

* reset, then a read every 4 us: discharge 0.2 us, release, select 0.6 us
Vrst rst_src 0 PWL(0 0 2u 0 2.005u {vdd})
Rrst rst_src rst_b 500
Vdyrst dyrst_src 0 PULSE(0 {vdd} 2.29u 5n 5n 195n 4u)
Rdyrst dyrst_src dyrst 500
Vsel sel_src 0 PULSE(0 {vdd} 2.5u 5n 5n 595n 4u)
Rsel sel_src sel 500

.control
set wr_vecnames
set wr_singlescale
op
echo "op_tail = $&v(xrow.tail)"
echo "op_mirror = $&v(xrow.mirror)"
echo "op_out = $&v(xrow.xpix0.out)"
echo "op_det = $&v(det0)"

tran 20n 111.2u

* samples 450, 500 and 550 ns after each release
let release = vector(28) * 4.0e-6 + 2.5e-6
let col0_450 = vector(28)
let col0_500 = vector(28)
let col0_550 = vector(28)
let col1_450 = vector(28)
let col1_500 = vector(28)
let col1_550 = vector(28)
let col2_450 = vector(28)
let col2_500 = vector(28)
let col2_550 = vector(28)
let col3_450 = vector(28)
let col3_500 = vector(28)
let col3_550 = vector(28)
let col4_450 = vector(28)
let col4_500 = vector(28)
let col4_550 = vector(28)
let col5_450 = vector(28)
let col5_500 = vector(28)
let col5_550 = vector(28)
let col6_450 = vector(28)
let col6_500 = vector(28)
let col6_550 = vector(28)
let col7_450 = vector(28)
let col7_500 = vector(28)
let col7_550 = vector(28)
let n = 0
while n < 28
  let instant = release[n] + 450n
  meas tran sample find v(col0) at=$&instant
  let col0_450[n] = sample
  meas tran sample find v(col1) at=$&instant
  let col1_450[n] = sample
  meas tran sample find v(col2) at=$&instant
  let col2_450[n] = sample
  meas tran sample find v(col3) at=$&instant
  let col3_450[n] = sample
  meas tran sample find v(col4) at=$&instant
  let col4_450[n] = sample
  meas tran sample find v(col5) at=$&instant
  let col5_450[n] = sample
  meas tran sample find v(col6) at=$&instant
  let col6_450[n] = sample
  meas tran sample find v(col7) at=$&instant
  let col7_450[n] = sample
  let instant = release[n] + 500n
  meas tran sample find v(col0) at=$&instant
  let col0_500[n] = sample
  meas tran sample find v(col1) at=$&instant
  let col1_500[n] = sample
  meas tran sample find v(col2) at=$&instant
  let col2_500[n] = sample
  meas tran sample find v(col3) at=$&instant
  let col3_500[n] = sample
  meas tran sample find v(col4) at=$&instant
  let col4_500[n] = sample
  meas tran sample find v(col5) at=$&instant
  let col5_500[n] = sample
  meas tran sample find v(col6) at=$&instant
  let col6_500[n] = sample
  meas tran sample find v(col7) at=$&instant
  let col7_500[n] = sample
  let instant = release[n] + 550n
  meas tran sample find v(col0) at=$&instant
  let col0_550[n] = sample
  meas tran sample find v(col1) at=$&instant
  let col1_550[n] = sample
  meas tran sample find v(col2) at=$&instant
  let col2_550[n] = sample
  meas tran sample find v(col3) at=$&instant
  let col3_550[n] = sample
  meas tran sample find v(col4) at=$&instant
  let col4_550[n] = sample
  meas tran sample find v(col5) at=$&instant
  let col5_550[n] = sample
  meas tran sample find v(col6) at=$&instant
  let col6_550[n] = sample
  meas tran sample find v(col7) at=$&instant
  let col7_550[n] = sample
  let n = n + 1
end

setplot new
let release = tran1.release
let col0_450 = tran1.col0_450
let col0_500 = tran1.col0_500
let col0_550 = tran1.col0_550
let col1_450 = tran1.col1_450
let col1_500 = tran1.col1_500
let col1_550 = tran1.col1_550
let col2_450 = tran1.col2_450
let col2_500 = tran1.col2_500
let col2_550 = tran1.col2_550
let col3_450 = tran1.col3_450
let col3_500 = tran1.col3_500
let col3_550 = tran1.col3_550
let col4_450 = tran1.col4_450
let col4_500 = tran1.col4_500
let col4_550 = tran1.col4_550
let col5_450 = tran1.col5_450
let col5_500 = tran1.col5_500
let col5_550 = tran1.col5_550
let col6_450 = tran1.col6_450
let col6_500 = tran1.col6_500
let col6_550 = tran1.col6_550
let col7_450 = tran1.col7_450
let col7_500 = tran1.col7_500
let col7_550 = tran1.col7_550
wrdata swing.txt col0_450 col0_500 col0_550 col1_450 col1_500 col1_550 col2_450 col2_500 col2_550 col3_450 col3_500 col3_550 col4_450 col4_500 col4_550 col5_450 col5_500 col5_550 col6_450 col6_500 col6_550 col7_450 col7_500 col7_550
.endc
.end
