column settling of the drawn core, both pixels at one photocurrent, 28 reads in one long frame
.include ../cells/sbdi_core.spice
.include detectors.inc
.param vdet_bias=0.42 photocurrent=5n hold=1e12

Vdd vdd 0 {vdd}
Vdetsrc vdet_src 0 {vdet_bias}
Rdet vdet_src vdet 500
Vcom com 0 {vdet_bias}

* the core's tail feeds five of the row's eleven units, so ibias is 5/11 of 20 nA
* the column bleeds hang on ibias too, so the bleed diode is topped up to its row current of 20 nA
Ibias ibias 0 9.0909n
Vclr clr_src 0 {vdd}
Rclr clr_src clr_b 500
Ibleed 0 xcore.bleed 10.9091n

Xcore vdd 0 ibias vdet det0 det1 col0 col1 rst_b sel dyrst clr_b sbdi_core
Xd0 det0 com detector iph={photocurrent}
Xd1 det1 com detector iph={photocurrent}
Ccol0 col0 0 1p
Ccol1 col1 0 1p

* holds column 0 at 0.8 V for the bleed current in the operating point, opened for the transient
Vcolumn column_level 0 0.8
Rcolumn col0 column_level {hold}

* reset, then a read every 4 us: discharge 0.2 us, release, select 0.6 us
Vrst rst_src 0 PWL(0 0 2u 0 2.005u {vdd})
Rrst rst_src rst_b 500
Vdyrst dyrst_src 0 PULSE(0 {vdd} 2.29u 5n 5n 195n 4u)
Rdyrst dyrst_src dyrst 500
Vsel sel_src 0 PULSE(0 {vdd} 2.5u 5n 5n 595n 4u)
Rsel sel_src sel 500

* select the row and end the reset for the bleed current in the operating point, released for the
* transient; the integration nodes then sit at the clamp, so the followers leave column 0 to its bleed
Vhigh high_level 0 {vdd}
Rsel_hold sel high_level {hold}
Rrst_hold rst_b high_level {hold}

.control
set wr_vecnames
set wr_singlescale

* branch current with the row unselected, less the bias diode and the bleed reference, one unit each
* then the bleed current with column 0 held
op
let branch_na = 1e9 * (-i(vdd) - 2 * @ibias[dc]) / 5
echo "branch_na = $&branch_na"
echo "op_tail = $&v(xcore.tail)"
echo "op_mirror = $&v(xcore.mirror)"
echo "op_det = $&v(det0)"
alter rcolumn = 1
alter rsel_hold = 1
alter rrst_hold = 1
op
let bleed_na = -1e9 * i(vcolumn)
echo "bleed_na = $&bleed_na"
alter rcolumn = 1e12
alter rsel_hold = 1e12
alter rrst_hold = 1e12

tran 20n 111.2u
set run = $curplot

* samples 450, 500 and 550 ns after each release
let release = vector(28) * 4.0e-6 + 2.5e-6
let col0_450 = vector(28)
let col0_500 = vector(28)
let col0_550 = vector(28)
let col1_450 = vector(28)
let col1_500 = vector(28)
let col1_550 = vector(28)
let n = 0
while n < 28
  foreach delay 450 500 550
    let instant = release[n] + {$delay}n
    meas tran sample find v(col0) at=$&instant
    let col0_{$delay}[n] = sample
    meas tran sample find v(col1) at=$&instant
    let col1_{$delay}[n] = sample
  end
  let n = n + 1
end

setplot new
let release = {$run}.release
let col0_450 = {$run}.col0_450
let col0_500 = {$run}.col0_500
let col0_550 = {$run}.col0_550
let col1_450 = {$run}.col1_450
let col1_500 = {$run}.col1_500
let col1_550 = {$run}.col1_550
wrdata swing.txt col0_450 col0_500 col0_550 col1_450 col1_500 col1_550
.endc
.end
