first frames after power-up, pixels at 0.625 and 5 nA
.include ../cells/sbdi_row.spice
.include detectors.inc
.include standard_frame.inc
.param vdet_bias=0.42 ramp=10u settle=48u clear_pulse=0

* the clear is held 2 us past the ramp and at least 12 us from its start, and released a
* settling time before the first release of rst_b
.param clear_end={max(ramp + 2u, 12u)} frame_start={settle + clear_end - 2u}
.csparam frame_start={frame_start}

* supply ramped with the bias current already sunk, clr_b and rst_b low from the start
Vdd vdd 0 PWL(0 0 {ramp} {vdd})
Vclr clr_mid 0 PWL(0 0 {clear_end} 0 {clear_end + 5n} {vdd})
Rclr clr_src clr_b 500

* a glitch of clear_pulse seconds on clr_b in the middle of the first integration, none at 0
Vclr_pulse clr_src clr_mid PULSE(0 {-vdd * min(1, clear_pulse * 1e9)} {frame_start + 40u} 5n 5n {max(clear_pulse, 1n)} 1)
Vdetsrc vdet_src 0 {vdet_bias}
Rdet vdet_src vdet 500
Vcom com 0 {vdet_bias}
Ibias ibias 0 20n

Xrow vdd 0 ibias vdet det0 det1 det2 det3 det4 det5 det6 det7
+ col0 col1 col2 col3 col4 col5 col6 col7 rst_b sel dyrst clr_b sbdi_row
Xd0 det0 com detector iph=0.625n
Xd1 det1 com detector iph=5n
Xd2 det2 com detector iph=0.625n
Xd3 det3 com detector iph=5n
Xd4 det4 com detector iph=1.25n
Xd5 det5 com detector iph=2n
Xd6 det6 com detector iph=0.625n
Xd7 det7 com detector iph=5n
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

let stop = frame_start + 282.2e-6
tran 20n $&stop
let first = vector(8)
let third = vector(8)
let n = 0
while n < 8
  let reset_at = frame_start + 3e-6
  let signal_at = frame_start + 82e-6
  meas tran reset_level find v(col{$&n}) at=$&reset_at
  meas tran signal_level find v(col{$&n}) at=$&signal_at
  let first[n] = reset_level - signal_level
  let reset_at = frame_start + 203e-6
  let signal_at = frame_start + 282e-6
  meas tran reset_level find v(col{$&n}) at=$&reset_at
  meas tran signal_level find v(col{$&n}) at=$&signal_at
  let third[n] = reset_level - signal_level
  let n = n + 1
end
setplot new
let pixel = vector(8)
let photocurrent = vector(8)
compose photocurrent values 0.625e-9 5e-9 0.625e-9 5e-9 1.25e-9 2e-9 0.625e-9 5e-9
let first_frame = tran1.first
let third_frame = tran1.third
wrdata startup.txt photocurrent first_frame third_frame
.endc
.end
