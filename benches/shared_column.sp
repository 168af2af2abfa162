Rows that share columns, a second row integrating and read between the reads of the row that shares its columns
.include ../cells/sbdi_row.spice
.include detectors.inc
.include standard_frame.inc
.param vdet_bias=0.42 frame_start=0

Vdd vdd 0 {vdd}
Vdetsrc vdet_src 0 {vdet_bias}
Rdet vdet_src vdet 500
Vcom com 0 {vdet_bias}
Vclr clr_src 0 {vdd}
Rclr clr_src clr_b 500

* the row alone on columns of its own
Ibias_alone ibias_alone 0 20n
Xalone vdd 0 ibias_alone vdet alone_det0 alone_det1 alone_det2 alone_det3 alone_det4 alone_det5
+ alone_det6 alone_det7 alone0 alone1 alone2 alone3 alone4 alone5 alone6 alone7 rst_b sel dyrst clr_b
+ sbdi_row
Xalone_d0 alone_det0 com detector iph=0
Xalone_d1 alone_det1 com detector iph=0.625n
Xalone_d2 alone_det2 com detector iph=1.25n
Xalone_d3 alone_det3 com detector iph=1.875n
Xalone_d4 alone_det4 com detector iph=2.5n
Xalone_d5 alone_det5 com detector iph=3.125n
Xalone_d6 alone_det6 com detector iph=3.75n
Xalone_d7 alone_det7 com detector iph=4.375n
Calone0 alone0 0 1p
Calone1 alone1 0 1p
Calone2 alone2 0 1p
Calone3 alone3 0 1p
Calone4 alone4 0 1p
Calone5 alone5 0 1p
Calone6 alone6 0 1p
Calone7 alone7 0 1p

* the same row on columns that it shares
Ibias_read ibias_read 0 20n
Xread vdd 0 ibias_read vdet read_det0 read_det1 read_det2 read_det3 read_det4 read_det5
+ read_det6 read_det7 shared0 shared1 shared2 shared3 shared4 shared5 shared6 shared7 rst_b sel dyrst clr_b
+ sbdi_row
Xread_d0 read_det0 com detector iph=0
Xread_d1 read_det1 com detector iph=0.625n
Xread_d2 read_det2 com detector iph=1.25n
Xread_d3 read_det3 com detector iph=1.875n
Xread_d4 read_det4 com detector iph=2.5n
Xread_d5 read_det5 com detector iph=3.125n
Xread_d6 read_det6 com detector iph=3.75n
Xread_d7 read_det7 com detector iph=4.375n
Cshared0 shared0 0 1p
Cshared1 shared1 0 1p
Cshared2 shared2 0 1p
Cshared3 shared3 0 1p
Cshared4 shared4 0 1p
Cshared5 shared5 0 1p
Cshared6 shared6 0 1p
Cshared7 shared7 0 1p

* the second row: its reset half a frame later, its own reads between the two reads of the row
* that shares its columns, and its photocurrents in the opposite order, so that its integration
* nodes sit across their range during those reads
Ibias_other ibias_other 0 20n
Vrst_other_start rst_other_mid 0 PULSE(0 {vdd} {frame_start + 2u} 5n 5n 1 2)
Vrst_other rst_other_src rst_other_mid PULSE(0 {-vdd} {frame_start + 50u} 5n 5n 1.995u 100u)
Rrst_other rst_other_src rst_other 500
Vdyrst_other_signal dyrst_other_mid 0 PULSE(0 {vdd} {frame_start + 40.29u} 5n 5n 195n 100u)
Vdyrst_other_reset dyrst_other_src dyrst_other_mid PULSE(0 {vdd} {frame_start + 52.29u} 5n 5n 195n 100u)
Rdyrst_other dyrst_other_src dyrst_other 500
Vsel_other_signal sel_other_mid 0 PULSE(0 {vdd} {frame_start + 40.5u} 5n 5n 595n 100u)
Vsel_other_reset sel_other_src sel_other_mid PULSE(0 {vdd} {frame_start + 52.5u} 5n 5n 595n 100u)
Rsel_other sel_other_src sel_other 500
Xother vdd 0 ibias_other vdet other_det0 other_det1 other_det2 other_det3 other_det4 other_det5
+ other_det6 other_det7 shared0 shared1 shared2 shared3 shared4 shared5 shared6 shared7 rst_other
+ sel_other dyrst_other clr_b sbdi_row
Xother_d0 other_det0 com detector iph=4.375n
Xother_d1 other_det1 com detector iph=3.75n
Xother_d2 other_det2 com detector iph=3.125n
Xother_d3 other_det3 com detector iph=2.5n
Xother_d4 other_det4 com detector iph=1.875n
Xother_d5 other_det5 com detector iph=1.25n
Xother_d6 other_det6 com detector iph=0.625n
Xother_d7 other_det7 com detector iph=0

.control
set wr_vecnames
set wr_singlescale
op
echo "op_tail = $&v(xread.tail)"
echo "op_mirror = $&v(xread.mirror)"
echo "op_out = $&v(xread.xpix0.out)"
echo "op_det = $&v(read_det0)"

* first frame, correlated reads of both rows
tran 20n 82.2u
let alone = vector(8)
let shared = vector(8)
let n = 0
while n < 8
  meas tran reset_level find v(alone{$&n}) at=3u
  meas tran signal_level find v(alone{$&n}) at=82u
  let alone[n] = reset_level - signal_level
  meas tran reset_level find v(shared{$&n}) at=3u
  meas tran signal_level find v(shared{$&n}) at=82u
  let shared[n] = reset_level - signal_level
  let n = n + 1
end
setplot new
let pixel = vector(8)
let alone_signal = tran1.alone
let shared_signal = tran1.shared
wrdata shared_column.txt alone_signal shared_signal
.endc
.end
