.subckt column_discharge vss col dyrst bleed sel

* discharge before release, 1 pF in well under 0.2 us
XMD col dyrst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* bleed switch, closed only while this row drives the column
* on the drain side, so that an unselected row leaves only its junctions and leakage on the column
XMS col sel drain vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* bleed of 320 nA, 16 fingers of the bias diode
* it keeps the follower out of deep weak inversion at the sample, where the column would still
* rise by n Vt ln t
XMB drain bleed vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=1 nf=16 as=1.95 ad=1.95 ps=22.72 pd=22.72
.ends column_discharge
