.subckt sbdi_shared vdd vss ibias vdet tail mirror bleed preset clr clr_b

* bias reference, ibias sunk by the bench
* units of 2 um by 2 um: the ibias line carries some sixty unit gates on its 20 nA diode, and after
* a supply ramp it must settle within microseconds
XMB ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58

* tail for nine branches of 80 nA, 44 fingers of the reference
XMT tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=88 l=2 nf=44 as=25.52 ad=25.52 ps=201.52 pd=201.52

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

* bias of the column bleeds, one unit of 20 nA
* the booster settles the line during the clear, and the 48 us before the first reset leave it settled
XMBB bleed ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMBD bleed bleed vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* decoupling of the bleed line, about 14 pF of pmos, half inverted to vdd and half accumulated to vss
* every read kicks the line through the drain capacitance of eight bleeds, and the kicks move it
* over the first reads. with 7 pF the first read step came 3 mV short at ss_cold, extracted
* the half to vss keeps the supply ramp from lifting the line any further
XMCB1 vdd bleed vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
XMCB2 vdd bleed vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
XMCB3 vss bleed vss vss sky130_fd_pr__pfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
XMCB4 vss bleed vss vss sky130_fd_pr__pfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58

* power-up clear: preset level for every out, the level of a pixel at about 0.7 nA
* replica of the injection device at 1.25 nA a finger, and a follower whose fingers run at 1.8
* times the density of their own replica to take nVt ln 1.8 back off. a preset above the bottom
* of the range shares the first frame's error between pixels that climb and pixels that fall
XMRS rs ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMRG r2 clr_b rs vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XD1 r1 r1 vdet vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=16 as=9.28 ad=9.28 ps=73.28 pd=73.28
* low-threshold pair, so that r2 stays below a 1.62 V supply with vdet at 0.5 V
XD2 r2 r2 r1 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=4 as=2.32 ad=2.32 ps=18.32 pd=18.32
XF vdd r2 preset vss sky130_fd_pr__nfet_01v8_lvt w=18 l=1 nf=9 as=5.22 ad=5.22 ps=41.22 pd=41.22
XFS preset clr fsink vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XFB fsink bleed vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=1 nf=4 as=0.4872 ad=0.4872 ps=5.68 pd=5.68

* power-up clear: mirror drain joined to x, so that MNS helps MD take the charge that the lead
* capacitor pumps onto the mirror line during the ramp
XSX x clr mirror vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* power-up clear: twenty-four more bleed units at the same density, so that the line settles
* twenty-five times faster and keeps its level when they let go
XMBS boost ibias vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=2 nf=24 as=13.92 ad=13.92 ps=109.92 pd=109.92
XMBG bleed clr_b boost vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMBX bleed clr boost_diode vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMBE boost_diode bleed vss vss sky130_fd_pr__nfet_01v8 w=10.08 l=1 nf=24 as=2.9232 ad=2.9232 ps=34.08 pd=34.08
.ends sbdi_shared
