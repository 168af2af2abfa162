loop around the shared mirror, eight pixel halves with det and out held
.include ../cells/sbdi_shared.spice
.include ../cells/sbdi_half.spice
.include row_lines.inc
.param vdet_bias=0.42 out_level=0.88

Vdd vdd 0 {vdd}
Vdetsrc vdet_src 0 {vdet_bias}
Rdet vdet_src vdet 500
Ibias ibias 0 20n
Vclr clr_src 0 {vdd}
Rclr clr_src clr_b 500
* clr as the row clock holds it while clr_b is high
Vclr_n clr_n_src 0 0
Rclr_n clr_n_src clr0 500
Xshared vdd 0 ibias vdet tail0 mirror0 bleed0 preset0 clr0 clr_b sbdi_shared
Cbleed bleed0 0 10f

* pixel loops opened: det at vdet and out at its operating level, so only the shared loop is closed
Xhalf0 vdd 0 det0 tail1 mirror1 out0 vdet preset0 clr0 clr_b sbdi_half
Vdet0 det0 vdet 0
Vout0 out0 0 {out_level}
Xhalf1 vdd 0 det1 tail2 mirror2 out1 vdet preset0 clr0 clr_b sbdi_half
Vdet1 det1 vdet 0
Vout1 out1 0 {out_level}
Xhalf2 vdd 0 det2 tail3 mirror3 out2 vdet preset0 clr0 clr_b sbdi_half
Vdet2 det2 vdet 0
Vout2 out2 0 {out_level}
Xhalf3 vdd 0 det3 tail4 mirror4 out3 vdet preset0 clr0 clr_b sbdi_half
Vdet3 det3 vdet 0
Vout3 out3 0 {out_level}
Xhalf4 vdd 0 det4 tail5 mirror5 out4 vdet preset0 clr0 clr_b sbdi_half
Vdet4 det4 vdet 0
Vout4 out4 0 {out_level}
Xhalf5 vdd 0 det5 tail6 mirror6 out5 vdet preset0 clr0 clr_b sbdi_half
Vdet5 det5 vdet 0
Vout5 out5 0 {out_level}
Xhalf6 vdd 0 det6 tail7 mirror7 out6 vdet preset0 clr0 clr_b sbdi_half
Vdet6 det6 vdet 0
Vout6 out6 0 {out_level}
Xhalf7 vdd 0 det7 tail8 mirror8 out7 vdet preset0 clr0 clr_b sbdi_half
Vdet7 det7 vdet 0
Vout7 out7 0 {out_level}

* wiring of the drawn row's lines, from its extraction less the extracted leaves' own
Xtail_line tail0 tail1 tail2 tail3 tail4 tail5 tail6 tail7 tail8 0 row_line wiring=46.1f
Xmirror_line mirror0 mirror1 mirror2 mirror3 mirror4 mirror5 mirror6 mirror7 mirror8 0 row_line wiring=54.9f

* current probe into the drain node of the shared half
Ixprobe 0 xshared.x dc 0 ac 1

.control
set wr_vecnames
set wr_singlescale
op
echo "op_tail = $&v(tail1)"
echo "op_mirror = $&v(mirror1)"
echo "op_x = $&v(xshared.x)"
ac dec 20 1 100meg
wrdata mirror.txt v(mirror0) v(xshared.x)
.endc
.end
