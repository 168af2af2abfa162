injection loop gain by Tian's method, one pixel and all eight together
.include ../cells/sbdi_shared.spice
.include ../cells/sbdi_half.spice
.include ../cells/sbdi_frontend.spice
.include ../cells/column_discharge.spice
.include ../cells/row_clock.spice
.include row_lines.inc
.include detectors.inc
.param vdet_bias=0.42 hold_level=1.2

Vdd vdd 0 {vdd}
Vdetsrc vdet_src 0 {vdet_bias}
Rdet vdet_src vdet 500
Vcom com 0 {vdet_bias}
Ibias ibias 0 20n
Vclr clr_src 0 {vdd}
Rclr clr_src clr_b 500
Vrst rst_b 0 {vdd}
Vsel sel 0 0
Vdyrst dyrst 0 0
Vhold hold 0 {hold_level}

* the row built from its leaves, so that each loop can be broken at out and gate
Xshared vdd 0 ibias vdet tail0 mirror0 bleed0 preset0 clr0 clr_b sbdi_shared
Xclock vdd 0 sel sel_b0 clr_b clr0 row_clock
Xhalf0 vdd 0 det0 tail1 mirror1 out0 vdet preset0 clr0 clr_b sbdi_half
Xfront0 vdd 0 det0 gate0 int0 col0 rst_b sel sel_b1 sbdi_frontend
Xdis0 0 col0 dyrst bleed1 vdd column_discharge
Vint0 int0 hold 0
Ccol0 col0 0 1p
Xd0 det0 com detector iph=0
Gph0 det0 com light 0 1n
Vprobe0 gate0 out0 dc 0 ac 0
Iprobe0 0 gate0 dc 0 ac 0
Xhalf1 vdd 0 det1 tail2 mirror2 out1 vdet preset0 clr0 clr_b sbdi_half
Xfront1 vdd 0 det1 gate1 int1 col1 rst_b sel sel_b2 sbdi_frontend
Xdis1 0 col1 dyrst bleed2 vdd column_discharge
Vint1 int1 hold 0
Ccol1 col1 0 1p
Xd1 det1 com detector iph=0
Gph1 det1 com light 0 1n
Vprobe1 gate1 out1 dc 0 ac 0
Iprobe1 0 gate1 dc 0 ac 0
Xhalf2 vdd 0 det2 tail3 mirror3 out2 vdet preset0 clr0 clr_b sbdi_half
Xfront2 vdd 0 det2 gate2 int2 col2 rst_b sel sel_b3 sbdi_frontend
Xdis2 0 col2 dyrst bleed3 vdd column_discharge
Vint2 int2 hold 0
Ccol2 col2 0 1p
Xd2 det2 com detector iph=0
Gph2 det2 com light 0 1n
Vprobe2 gate2 out2 dc 0 ac 0
Iprobe2 0 gate2 dc 0 ac 0
Xhalf3 vdd 0 det3 tail4 mirror4 out3 vdet preset0 clr0 clr_b sbdi_half
Xfront3 vdd 0 det3 gate3 int3 col3 rst_b sel sel_b4 sbdi_frontend
Xdis3 0 col3 dyrst bleed4 vdd column_discharge
Vint3 int3 hold 0
Ccol3 col3 0 1p
Xd3 det3 com detector iph=0
Gph3 det3 com light 0 1n
Vprobe3 gate3 out3 dc 0 ac 0
Iprobe3 0 gate3 dc 0 ac 0
Xhalf4 vdd 0 det4 tail5 mirror5 out4 vdet preset0 clr0 clr_b sbdi_half
Xfront4 vdd 0 det4 gate4 int4 col4 rst_b sel sel_b5 sbdi_frontend
Xdis4 0 col4 dyrst bleed5 vdd column_discharge
Vint4 int4 hold 0
Ccol4 col4 0 1p
Xd4 det4 com detector iph=0
Gph4 det4 com light 0 1n
Vprobe4 gate4 out4 dc 0 ac 0
Iprobe4 0 gate4 dc 0 ac 0
Xhalf5 vdd 0 det5 tail6 mirror6 out5 vdet preset0 clr0 clr_b sbdi_half
Xfront5 vdd 0 det5 gate5 int5 col5 rst_b sel sel_b6 sbdi_frontend
Xdis5 0 col5 dyrst bleed6 vdd column_discharge
Vint5 int5 hold 0
Ccol5 col5 0 1p
Xd5 det5 com detector iph=0
Gph5 det5 com light 0 1n
Vprobe5 gate5 out5 dc 0 ac 0
Iprobe5 0 gate5 dc 0 ac 0
Xhalf6 vdd 0 det6 tail7 mirror7 out6 vdet preset0 clr0 clr_b sbdi_half
Xfront6 vdd 0 det6 gate6 int6 col6 rst_b sel sel_b7 sbdi_frontend
Xdis6 0 col6 dyrst bleed7 vdd column_discharge
Vint6 int6 hold 0
Ccol6 col6 0 1p
Xd6 det6 com detector iph=0
Gph6 det6 com light 0 1n
Vprobe6 gate6 out6 dc 0 ac 0
Iprobe6 0 gate6 dc 0 ac 0
Xhalf7 vdd 0 det7 tail8 mirror8 out7 vdet preset0 clr0 clr_b sbdi_half
Xfront7 vdd 0 det7 gate7 int7 col7 rst_b sel sel_b8 sbdi_frontend
Xdis7 0 col7 dyrst bleed8 vdd column_discharge
Vint7 int7 hold 0
Ccol7 col7 0 1p
Xd7 det7 com detector iph=0
Gph7 det7 com light 0 1n
Vprobe7 gate7 out7 dc 0 ac 0
Iprobe7 0 gate7 dc 0 ac 0

* wiring of the drawn row's lines, from its extraction less the extracted leaves' own
Xtail_line tail0 tail1 tail2 tail3 tail4 tail5 tail6 tail7 tail8 0 row_line wiring=46.1f
Xmirror_line mirror0 mirror1 mirror2 mirror3 mirror4 mirror5 mirror6 mirror7 mirror8 0 row_line wiring=54.9f
Xsel_b_line sel_b0 sel_b1 sel_b2 sel_b3 sel_b4 sel_b5 sel_b6 sel_b7 sel_b8 0 row_line wiring=42.4f
Xbleed_line bleed0 bleed1 bleed2 bleed3 bleed4 bleed5 bleed6 bleed7 bleed8 0 row_line wiring=51.5f

* photocurrent in nA
Vlight light 0 1

.control
set wr_vecnames
set wr_singlescale
op
echo "op_tail = $&v(tail1)"
echo "op_mirror = $&v(mirror1)"
echo "op_out = $&v(out0)"
echo "op_det = $&v(det0)"

* photocurrents in nA, up to twice the 10 nA of the stability row for the over-range case
setplot const
let currents = vector(14)
compose currents values 0.5 0.75 1 1.5 2 2.5 3 3.5 4 5 7 10 15 20
foreach point 0 1 2 3 4 5 6 7 8 9 10 11 12 13
  let current = const.currents[$point]
  alter vlight = $&current

  * pixel 0 alone
  alter vprobe0 acmag=1
  ac dec 20 1 100meg
  wrdata loop_single_{$point}_voltage.txt v(gate0) i(vprobe0)
  alter vprobe0 acmag=0
  alter iprobe0 acmag=1
  ac dec 20 1 100meg
  wrdata loop_single_{$point}_current.txt v(gate0) i(vprobe0)
  alter iprobe0 acmag=0

  * all eight loops broken and driven together
  foreach pixel 0 1 2 3 4 5 6 7
    alter vprobe{$pixel} acmag=1
  end
  ac dec 20 1 100meg
  wrdata loop_common_{$point}_voltage.txt v(gate0) i(vprobe0)
  foreach pixel 0 1 2 3 4 5 6 7
    alter vprobe{$pixel} acmag=0
    alter iprobe{$pixel} acmag=1
  end
  ac dec 20 1 100meg
  wrdata loop_common_{$point}_current.txt v(gate0) i(vprobe0)
  foreach pixel 0 1 2 3 4 5 6 7
    alter iprobe{$pixel} acmag=0
  end
end

setplot new
let index = vector(14)
let photocurrent = const.currents * 1e-9
wrdata loop_currents.txt photocurrent
.endc
.end
