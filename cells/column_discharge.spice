.subckt column_discharge vss col dyrst bleed

* discharge before release, 1 pF in well under 0.2 us
XMD col dyrst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* bleed of 320 nA, 16 fingers of the bias diode
* it draws current only while a follower drives the column, and it keeps the follower out of
* deep weak inversion at the sample, where the column would still rise by n Vt ln t
XMB col bleed vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=1 nf=16 as=1.95 ad=1.95 ps=22.72 pd=22.72
.ends column_discharge
