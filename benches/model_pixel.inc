* pixel block run of the model: injected current against photocurrent, int held
.include ../cells/sbdi_shared.spice
.include ../cells/sbdi_pixel.spice
.include detectors.inc
.param vdet_bias=0.42

* the tail is sized for eleven units and here feeds four, three shared and one pixel
.param ibias_current={20n * 4 / 11}

Vdd vdd 0 {vdd}
Vdetsrc vdet_src 0 {vdet_bias}
Rdet vdet_src vdet 500
Vcom com 0 {vdet_bias}
Ibias ibias 0 {ibias_current}
Vclr clr_src 0 {vdd}
Rclr clr_src clr_b 500
Vclr_n clr_n_src 0 0
Rclr_n clr_n_src clr 500
Vrst rst_b 0 {vdd}
Vsel sel 0 0
Vsel_b sel_b 0 {vdd}

Xshared vdd 0 ibias vdet tail mirror bleed preset clr clr_b sbdi_shared
Xpix vdd 0 det tail mirror col rst_b sel sel_b vdet preset clr clr_b sbdi_pixel
Ccol col 0 1p
Vlight light 0 0
Gph det com light 0 1n
Xd det com detector iph=0

* int held, the injected current through the holding source
Vhold hold 0 {vdd}
Vint xpix.int hold 0

.include idle_latch.inc

.control
set wr_vecnames
set wr_singlescale
op
echo "op_tail = $&v(tail)"
echo "op_mirror = $&v(mirror)"
echo "op_out = $&v(xpix.out)"
echo "op_det = $&v(det)"
let bias_na = @ibias[dc] * 1e9
echo "bias_na = $&bias_na"

* photocurrent in nA from 0 to 6, at four levels of int
let top = @vdd[dc] - 0.05
alter vhold = $&top
dc vlight 0 6 0.125
wrdata model_pixel_0.txt i(vint) v(det) v(com) v(hold) v(vdd)
let level = @vdd[dc] - 0.35
alter vhold = $&level
dc vlight 0 6 0.125
wrdata model_pixel_1.txt i(vint) v(det) v(com) v(hold) v(vdd)
let level = @vdd[dc] - 0.65
alter vhold = $&level
dc vlight 0 6 0.125
wrdata model_pixel_2.txt i(vint) v(det) v(com) v(hold) v(vdd)
let level = @vdd[dc] - 0.95
alter vhold = $&level
dc vlight 0 6 0.125
wrdata model_pixel_3.txt i(vint) v(det) v(com) v(hold) v(vdd)
.endc
