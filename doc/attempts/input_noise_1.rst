Input noise, attempt 1: mirror device nearer strong inversion
==============================================================

The first cut of the row, at 0.257 uW a pixel, gives 1288 e at tt against the
limit of 400 e (amplifier 1191 e, reset 286 e, read 396 e). A breakdown of the
``.noise`` run by device, weighted by the 80 us window, puts MN first with
850 e (thermal 571 e, flicker 630 e), then MP with 475 e, the shared MNS, MD
and MPS with 401 e, 279 e and 272 e, and the injection device with 343 e. MN
has 1.85 uS against 1.44 uS for MP at 80 nA, and the kit's nfet gives about
three times the thermal noise of its pfet for the same transconductance.

Change. The mirror device MN (and its shared copies) made 1 um wide and 20 um
long, to bring it nearer strong inversion and cut its transconductance.

Figure. MN's transconductance fell to 1.13 uS, but its flicker noise rose and
the amplifier part stayed at 1197 e. The mirror gate rose to 0.65 V and the
detector offset reached 4.6 mV at fs_cold. Not adopted.

Command: ``signoff sim signoff/row.toml noise --corner tt`` on the schematic,
run on 2026-12-21, with the offset from the ``efficiency`` bench at fs_cold.
