* frontend block run of the model: capacitance of int and the read transfer
.include ../cells/sbdi_frontend.spice
.include ../cells/column_discharge.spice
.include ../cells/row_clock.spice
.param vdet_bias=0.42

Vdd vdd 0 {vdd}
Vdet det 0 {vdet_bias}
Vgate gate 0 0
Vrst rst_b 0 {vdd}

* read path: int held at one level a read, column discharged, bleed on the row's 320 nA
Xread vdd 0 det gate int col rst_b sel sel_b sbdi_frontend
Xclock vdd 0 sel sel_b clr_b clr row_clock
Vclr clr_src 0 {vdd}
Rclr clr_src clr_b 500
Xdis 0 col dyrst bleed sel column_discharge
Ccol col 0 1p
Ibleed vdd bleed 320n
XMbleed bleed bleed 0 0 sky130_fd_pr__nfet_01v8 w=6.72 l=1 nf=16 as=1.95 ad=1.95 ps=22.72 pd=22.72
Cbleed bleed 0 7p

* a read every 2 us with the standard frame's read timing, int stepped 40 mV before each
Vdyrst dyrst_src 0 PULSE(0 {vdd} 0.29u 5n 5n 195n 2u)
Rdyrst dyrst_src dyrst 500
Vsel sel_src 0 PULSE(0 {vdd} 0.5u 5n 5n 595n 2u)
Rsel sel_src sel 500
Bint int 0 V = {vdd} + 0.02 - 0.04 * floor(time / 2u)

* lone frontends for the capacitance of int at six levels, each biased through 1 Gohm
Xcap0 vdd 0 det gate cap_int0 cap_col0 rst_b 0 vdd sbdi_frontend
Ccap_col0 cap_col0 0 1p
Icap0 0 cap_int0 dc 0 ac 1
Vcap_level0 cap_level0 0 {vdd - 0.0}
Rcap0 cap_int0 cap_level0 1g
Xcap1 vdd 0 det gate cap_int1 cap_col1 rst_b 0 vdd sbdi_frontend
Ccap_col1 cap_col1 0 1p
Icap1 0 cap_int1 dc 0 ac 1
Vcap_level1 cap_level1 0 {vdd - 0.2}
Rcap1 cap_int1 cap_level1 1g
Xcap2 vdd 0 det gate cap_int2 cap_col2 rst_b 0 vdd sbdi_frontend
Ccap_col2 cap_col2 0 1p
Icap2 0 cap_int2 dc 0 ac 1
Vcap_level2 cap_level2 0 {vdd - 0.4}
Rcap2 cap_int2 cap_level2 1g
Xcap3 vdd 0 det gate cap_int3 cap_col3 rst_b 0 vdd sbdi_frontend
Ccap_col3 cap_col3 0 1p
Icap3 0 cap_int3 dc 0 ac 1
Vcap_level3 cap_level3 0 {vdd - 0.6}
Rcap3 cap_int3 cap_level3 1g
Xcap4 vdd 0 det gate cap_int4 cap_col4 rst_b 0 vdd sbdi_frontend
Ccap_col4 cap_col4 0 1p
Icap4 0 cap_int4 dc 0 ac 1
Vcap_level4 cap_level4 0 {vdd - 0.8}
Rcap4 cap_int4 cap_level4 1g
Xcap5 vdd 0 det gate cap_int5 cap_col5 rst_b 0 vdd sbdi_frontend
Ccap_col5 cap_col5 0 1p
Icap5 0 cap_int5 dc 0 ac 1
Vcap_level5 cap_level5 0 {vdd - 1.0}
Rcap5 cap_int5 cap_level5 1g

.control
set wr_vecnames
set wr_singlescale

* capacitance at 100 kHz, where the 1 Gohm bias is negligible
ac lin 1 100k 100k
let level = vector(6) * (-0.2) + @vdd[dc]
let capacitance = vector(6)
let capacitance[0] = 1 / (2 * pi * 100k * abs(v(cap_int0)))
let capacitance[1] = 1 / (2 * pi * 100k * abs(v(cap_int1)))
let capacitance[2] = 1 / (2 * pi * 100k * abs(v(cap_int2)))
let capacitance[3] = 1 / (2 * pi * 100k * abs(v(cap_int3)))
let capacitance[4] = 1 / (2 * pi * 100k * abs(v(cap_int4)))
let capacitance[5] = 1 / (2 * pi * 100k * abs(v(cap_int5)))
setplot new
let level = ac1.level
let capacitance = ac1.capacitance
wrdata model_capacitance.txt capacitance

* 27 reads, from 20 mV above vdd down to 1.02 V below it
tran 10n 54u
let held = vector(27)
let sampled = vector(27)
let n = 0
while n < 27
  let instant = n * 2u + 1u
  meas tran sample find v(int) at=$&instant
  let held[n] = sample
  meas tran sample find v(col) at=$&instant
  let sampled[n] = sample
  let n = n + 1
end
setplot new
let held = tran1.held
let sampled = tran1.sampled
wrdata model_transfer.txt sampled
.endc
