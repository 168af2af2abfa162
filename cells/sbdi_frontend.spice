.subckt sbdi_frontend vdd vss det gate int col rst_b sel sel_b

* injection device
XMI int gate det vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

* anti-blooming clamp, off in the linear range
* once int nears det the loop raises gate, and the clamp then holds int up so that det stays regulated
XMA vdd gate int vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* integration capacitor, 0.5 pF
XCI int vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* reset to vdd, long to keep leakage low at ff_hot
XMR int rst_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* follower in the isolated p-well, body tied to source
XMF vdd int fs fs sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

* select, transmission gate for the whole column range
* low-threshold pair: with the standard pair the gate opens neither device near 0.8 to 1 V at 1.62 V and 0 C
XMSN fs sel col vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMSP fs sel_b col vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
.ends sbdi_frontend
