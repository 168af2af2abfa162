* a global line of the drawn row in eight sections, one a pixel
* the capacitance is the line's wiring in the extracted row, less what the extracted leaves already
* hold, spread evenly; the extraction holds no resistance, so that is 333 um of 0.6 um metal3 at
* 0.047 ohm a square
.subckt row_line start tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 vss wiring=46f
R1 start tap1 3.3
C1 tap1 vss {wiring / 8}
R2 tap1 tap2 3.3
C2 tap2 vss {wiring / 8}
R3 tap2 tap3 3.3
C3 tap3 vss {wiring / 8}
R4 tap3 tap4 3.3
C4 tap4 vss {wiring / 8}
R5 tap4 tap5 3.3
C5 tap5 vss {wiring / 8}
R6 tap5 tap6 3.3
C6 tap6 vss {wiring / 8}
R7 tap6 tap7 3.3
C7 tap7 vss {wiring / 8}
R8 tap7 tap8 3.3
C8 tap8 vss {wiring / 8}
.ends row_line
