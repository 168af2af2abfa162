.subckt row_clock vdd vss sel sel_b clr_b clr

* drives eight select pmos gates and the sel_b line
XMP sel_b sel vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMN sel_b sel vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* clr for the clear's nmos switches
* while clr_b is held low during the ramp, clr follows the supply up
XMPC clr clr_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMNC clr clr_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
.ends row_clock
