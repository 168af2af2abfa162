.subckt sbdi_shared vdd vss ibias vdet tail mirror bleed

* bias reference, ibias sunk by the bench
XMB ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58

* tail for nine branches of 80 nA, 44 fingers of the reference
XMT tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=88 l=4 nf=44 as=25.52 ad=25.52 ps=201.52 pd=201.52

* reference input, three fingers of a pixel input
XMPS x vdet tail tail sky130_fd_pr__pfet_01v8 w=75 l=2 nf=3 as=21.75 ad=21.75 ps=151.74 pd=151.74

* reference mirror, three fingers of a pixel mirror device
* two fingers sit at x, so they see the drain voltage of a pixel mirror device
XMNS x mirror vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 nf=2 as=4.64 ad=4.64 ps=33.16 pd=33.16
XMD mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 as=2.32 ad=2.32 ps=16.58 pd=16.58

* replica level shift, 32 fingers of the injection device at 2.5 nA each
* puts x near vdet plus the gate-source voltage of an injection device
XML x x mirror vss sky130_fd_pr__nfet_01v8 w=64 l=1 nf=32 as=18.56 ad=18.56 ps=146.56 pd=146.56

* lead capacitor, about 4 pF, bottom plate on the tail
* the mirror gate follows the tail above the mirror pole, which keeps the eight loops stable together over range
XCF mirror tail sky130_fd_pr__cap_mim_m3_1 w=44.3 l=44.3

* bias of the column bleeds, 20 nA
XMBB bleed ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMBD bleed bleed vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* decoupling of the bleed line, about 7 pF of inverted pmos
* every read kicks the line through the drain capacitance of eight bleeds, and the 20 nA diode
* alone would let that kick ride on the column samples for tens of microseconds
XMCB1 vdd bleed vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
XMCB2 vdd bleed vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
.ends sbdi_shared
