input-referred noise of one pixel, integration node held
.include ../cells/sbdi_row.spice
.include ../cells/sbdi_frontend.spice
.include ../cells/column_discharge.spice
.include detectors.inc
.param vdet_bias=0.42 photocurrent=2.5n ibias_current=20n

Vdd vdd 0 {vdd}
Vdetsrc vdet_src 0 {vdet_bias}
Rdet vdet_src vdet 500
Vcom com 0 {vdet_bias}
Ibias ibias 0 {ibias_current}
Vclr clr_src 0 {vdd}
Rclr clr_src clr_b 500
Vrst rst_b 0 {vdd}
Vsel sel 0 0
Vdyrst dyrst 0 0

Xrow vdd 0 ibias vdet det0 det1 det2 det3 det4 det5 det6 det7
+ col0 col1 col2 col3 col4 col5 col6 col7 rst_b sel dyrst clr_b sbdi_row
Ilight det0 com dc {photocurrent} ac 0
Xd0 det0 com detector iph=0 shunt_noise=0
Xd1 det1 com detector iph={photocurrent} shunt_noise=0
Xd2 det2 com detector iph={photocurrent} shunt_noise=0
Xd3 det3 com detector iph={photocurrent} shunt_noise=0
Xd4 det4 com detector iph={photocurrent} shunt_noise=0
Xd5 det5 com detector iph={photocurrent} shunt_noise=0
Xd6 det6 com detector iph={photocurrent} shunt_noise=0
Xd7 det7 com detector iph={photocurrent} shunt_noise=0
Ccol0 col0 0 1p
Ccol1 col1 0 1p
Ccol2 col2 0 1p
Ccol3 col3 0 1p
Ccol4 col4 0 1p
Ccol5 col5 0 1p
Ccol6 col6 0 1p
Ccol7 col7 0 1p

* integration nodes held mid-swing; pixel 0 current sensed as a voltage, 1 V per A
.param hold_level=1.2
Vint0 xrow.xpix0.int 0 {hold_level}
Vint1 xrow.xpix1.int 0 {hold_level}
Vint2 xrow.xpix2.int 0 {hold_level}
Vint3 xrow.xpix3.int 0 {hold_level}
Vint4 xrow.xpix4.int 0 {hold_level}
Vint5 xrow.xpix5.int 0 {hold_level}
Vint6 xrow.xpix6.int 0 {hold_level}
Vint7 xrow.xpix7.int 0 {hold_level}
Hsense sense 0 Vint0 1
Rsense sense 0 1g noisy=0

* a lone frontend for the capacitance of the integration node
Xcap vdd 0 cap_det 0 cap_int cap_col vdd 0 vdd sbdi_frontend
Vcap_det cap_det 0 {vdet_bias}
Ccap_col cap_col 0 1p
Icap 0 cap_int dc 0 ac 1
Vcap_level cap_level 0 {hold_level}
Rcap cap_int cap_level 1g

* a lone read path, selected, with the column bleed on the row's bleed line
Xread vdd 0 read_det 0 read_int read_col vdd vdd 0 sbdi_frontend
Vread_det read_det 0 {vdet_bias}
Vread_int read_int 0 dc {hold_level} ac 0
Ccol_read read_col 0 1p
Xread_bleed 0 read_col 0 xrow.bleed vdd column_discharge

.control
set wr_vecnames
set wr_singlescale
op
echo "op_tail = $&v(xrow.tail)"
echo "op_mirror = $&v(xrow.mirror)"
echo "op_out = $&v(xrow.xpix0.out)"
echo "op_det = $&v(det0)"

* capacitance at 100 kHz, where the 1 Gohm bias is negligible
ac dec 1 1k 100k
let drive = v(cap_int)
let capacitance = 1 / (2 * pi * 100k * abs(drive[2]))

* gain of the read path at 1 kHz
alter icap acmag=0
alter vread_int acmag=1
ac dec 2 1k 10k
let response = v(read_col)
let follower_gain = abs(response[0])
alter vread_int acmag=0
alter icap acmag=1
let capacitance_ff = ac1.capacitance * 1e15
echo "integration_capacitance_ff = $&capacitance_ff"
echo "follower_gain = $&follower_gain"

* the spectra come in the plot before the integrated noise
noise v(sense) ilight dec 20 1 100meg
setplot previous
wrdata noise.txt onoise_spectrum

* column noise of one read, settled with the bleed, above the read rate
noise v(read_col) vread_int dec 20 100k 10g
let read_noise = onoise_total
let capacitance = ac1.capacitance
let follower_gain = ac2.follower_gain
wrdata noise_parts.txt capacitance follower_gain read_noise
.endc
.end
