.subckt sbdi_half vdd vss det tail mirror out vdet preset clr clr_b

* input in weak inversion, 50 um2 for flicker and matching
XMP out det tail tail sky130_fd_pr__pfet_01v8 w=25 l=2 as=7.25 ad=7.25 ps=50.58 pd=50.58

* mirror device, long for output resistance and matching
XMN out mirror vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 as=2.32 ad=2.32 ps=16.58 pd=16.58

* miller capacitor, about 0.22 pF: pmos in accumulation, its well at det
XMC det out det det sky130_fd_pr__pfet_01v8 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58

* power-up clear: det held at vdet and out at the preset level
XSWD det clr vdet vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* transmission gate, the pmos in a small well of its own at tail
* the low-threshold nmos alone barely opens for a preset near 1 V at 1.62 V and 0 C
XSWN out clr preset vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XSWP out clr_b preset tail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
.ends sbdi_half
