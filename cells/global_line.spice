.subckt global_line start tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 vss

* estimated load: 240 um of metal2 in eight sections, one a 30 um pixel pitch
R1 start tap1 7.5
C1 tap1 vss 3.75f
R2 tap1 tap2 7.5
C2 tap2 vss 3.75f
R3 tap2 tap3 7.5
C3 tap3 vss 3.75f
R4 tap3 tap4 7.5
C4 tap4 vss 3.75f
R5 tap4 tap5 7.5
C5 tap5 vss 3.75f
R6 tap5 tap6 7.5
C6 tap6 vss 3.75f
R7 tap6 tap7 7.5
C7 tap7 vss 3.75f
R8 tap7 tap8 7.5
C8 tap8 vss 3.75f
.ends global_line
