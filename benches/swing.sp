column swing and settling, one photocurrent, 28 reads in one long frame
.include ../cells/sbdi_row.spice
.include detectors.inc
.param vdet_bias=0.42 photocurrent=5n

Vdd vdd 0 {vdd}
Vdetsrc vdet_src 0 {vdet_bias}
Rdet vdet_src vdet 500
Vcom com 0 {vdet_bias}
Ibias ibias 0 20n

Xrow vdd 0 ibias vdet det0 det1 det2 det3 det4 det5 det6 det7
+ col0 col1 col2 col3 col4 col5 col6 col7 rst_b sel dyrst sbdi_row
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
Vdyrst dyrst_src 0 PWL(0 0
+ 2.290u 0 2.295u {vdd} 2.490u {vdd} 2.495u 0
+ 6.290u 0 6.295u {vdd} 6.490u {vdd} 6.495u 0
+ 10.290u 0 10.295u {vdd} 10.490u {vdd} 10.495u 0
+ 14.290u 0 14.295u {vdd} 14.490u {vdd} 14.495u 0
+ 18.290u 0 18.295u {vdd} 18.490u {vdd} 18.495u 0
+ 22.290u 0 22.295u {vdd} 22.490u {vdd} 22.495u 0
+ 26.290u 0 26.295u {vdd} 26.490u {vdd} 26.495u 0
+ 30.290u 0 30.295u {vdd} 30.490u {vdd} 30.495u 0
+ 34.290u 0 34.295u {vdd} 34.490u {vdd} 34.495u 0
+ 38.290u 0 38.295u {vdd} 38.490u {vdd} 38.495u 0
+ 42.290u 0 42.295u {vdd} 42.490u {vdd} 42.495u 0
+ 46.290u 0 46.295u {vdd} 46.490u {vdd} 46.495u 0
+ 50.290u 0 50.295u {vdd} 50.490u {vdd} 50.495u 0
+ 54.290u 0 54.295u {vdd} 54.490u {vdd} 54.495u 0
+ 58.290u 0 58.295u {vdd} 58.490u {vdd} 58.495u 0
+ 62.290u 0 62.295u {vdd} 62.490u {vdd} 62.495u 0
+ 66.290u 0 66.295u {vdd} 66.490u {vdd} 66.495u 0
+ 70.290u 0 70.295u {vdd} 70.490u {vdd} 70.495u 0
+ 74.290u 0 74.295u {vdd} 74.490u {vdd} 74.495u 0
+ 78.290u 0 78.295u {vdd} 78.490u {vdd} 78.495u 0
+ 82.290u 0 82.295u {vdd} 82.490u {vdd} 82.495u 0
+ 86.290u 0 86.295u {vdd} 86.490u {vdd} 86.495u 0
+ 90.290u 0 90.295u {vdd} 90.490u {vdd} 90.495u 0
+ 94.290u 0 94.295u {vdd} 94.490u {vdd} 94.495u 0
+ 98.290u 0 98.295u {vdd} 98.490u {vdd} 98.495u 0
+ 102.290u 0 102.295u {vdd} 102.490u {vdd} 102.495u 0
+ 106.290u 0 106.295u {vdd} 106.490u {vdd} 106.495u 0
+ 110.290u 0 110.295u {vdd} 110.490u {vdd} 110.495u 0)
Rdyrst dyrst_src dyrst 500
Vsel sel_src 0 PWL(0 0
+ 2.500u 0 2.505u {vdd} 3.100u {vdd} 3.105u 0
+ 6.500u 0 6.505u {vdd} 7.100u {vdd} 7.105u 0
+ 10.500u 0 10.505u {vdd} 11.100u {vdd} 11.105u 0
+ 14.500u 0 14.505u {vdd} 15.100u {vdd} 15.105u 0
+ 18.500u 0 18.505u {vdd} 19.100u {vdd} 19.105u 0
+ 22.500u 0 22.505u {vdd} 23.100u {vdd} 23.105u 0
+ 26.500u 0 26.505u {vdd} 27.100u {vdd} 27.105u 0
+ 30.500u 0 30.505u {vdd} 31.100u {vdd} 31.105u 0
+ 34.500u 0 34.505u {vdd} 35.100u {vdd} 35.105u 0
+ 38.500u 0 38.505u {vdd} 39.100u {vdd} 39.105u 0
+ 42.500u 0 42.505u {vdd} 43.100u {vdd} 43.105u 0
+ 46.500u 0 46.505u {vdd} 47.100u {vdd} 47.105u 0
+ 50.500u 0 50.505u {vdd} 51.100u {vdd} 51.105u 0
+ 54.500u 0 54.505u {vdd} 55.100u {vdd} 55.105u 0
+ 58.500u 0 58.505u {vdd} 59.100u {vdd} 59.105u 0
+ 62.500u 0 62.505u {vdd} 63.100u {vdd} 63.105u 0
+ 66.500u 0 66.505u {vdd} 67.100u {vdd} 67.105u 0
+ 70.500u 0 70.505u {vdd} 71.100u {vdd} 71.105u 0
+ 74.500u 0 74.505u {vdd} 75.100u {vdd} 75.105u 0
+ 78.500u 0 78.505u {vdd} 79.100u {vdd} 79.105u 0
+ 82.500u 0 82.505u {vdd} 83.100u {vdd} 83.105u 0
+ 86.500u 0 86.505u {vdd} 87.100u {vdd} 87.105u 0
+ 90.500u 0 90.505u {vdd} 91.100u {vdd} 91.105u 0
+ 94.500u 0 94.505u {vdd} 95.100u {vdd} 95.105u 0
+ 98.500u 0 98.505u {vdd} 99.100u {vdd} 99.105u 0
+ 102.500u 0 102.505u {vdd} 103.100u {vdd} 103.105u 0
+ 106.500u 0 106.505u {vdd} 107.100u {vdd} 107.105u 0
+ 110.500u 0 110.505u {vdd} 111.100u {vdd} 111.105u 0)
Rsel sel_src sel 500

.control
set wr_vecnames
set wr_singlescale
op
echo "op_tail = $&v(xrow.tail1)"
echo "op_mirror = $&v(xrow.mirror1)"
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
