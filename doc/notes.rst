Design notes
============

Each entry is a failure met while the first cut of the row was designed, with
its cause and its fix. Figures are from ``signoff sim signoff/row.toml BENCH``
on the schematic at the corner named.

Tail current a third short
--------------------------

The tail source of 44 times the bias diode gave 187 nA in place of 880 nA.
The diode (w=1) and the tail (w=44) fell into different width bins of the
kit's pfet model, whose threshold differs by tens of millivolts between bins.
Every ratioed device is now drawn as fingers of one unit width (``nf``): the
tail is 44 fingers of the 2 um reference, MPS three fingers of MP, MNS and MD
three fingers of MN, and the level shift 32 fingers of the injection device.
The tail then carries 873 nA at tt.

Detector offset of 24 mV
------------------------

With a follower level shift at 78 nA the shared drain node x sat 0.37 V above
the pixels' ``out``, so MPS worked with 27 mV across it and the detectors
settled 13 to 94 mV above ``vdet``. The level shift is now a diode of 32
fingers of the injection device at 2.5 nA each, so x sits near ``vdet`` plus
the gate-source voltage of an injection device, as ``out`` does. MN, MNS and
MD are 8 um by 8 um for output resistance, and ``vdet`` is 0.42 V so that the
mirror gate sits near it. The offset at 2.5 nA is now within 0.9 mV at every
corner.

Common-mode loop with 26 degrees
--------------------------------

Breaking all eight loops together gave 26 degrees of margin at 10 nA and tt,
against 50 degrees for one pixel. When all detectors move together the signal
returns through the tail, MPS and the mirror, whose pole lies near 120 kHz
with the gate area of nine 64 um2 mirror devices on it. The Miller capacitor
was doubled to 8 um by 4 um, which brought the crossover down. The worst
margin is now 53.5 degrees (fs_cold) for the common mode and 62.9 degrees for
one pixel.

Common-mode loop over range
---------------------------

The stability sweep runs on to 15 and 20 nA for the over-range case. With all
eight loops broken together the margin at 20 nA is 27 degrees at tt and 24
degrees at fs_cold, against 52 degrees for one pixel, so a uniform scene at four times full scale rings
until the integration nodes reach the clamp. Doubling the Miller capacitor
again (8 um by 8 um) raised it to 55 degrees at tt and 52 degrees at fs_cold,
but the larger capacitor holds more charge from the clamped state and the
over-range recovery error rose to 2.6 % to 4.5 % of full scale. Halving the
mirror devices (4 um by 8 um) raised it to 40 degrees and the amplifier noise
to 1354 e, with a 1.3 mV offset at fs_cold. Neither was adopted, and the row
stays open.

Signal lost after over range
----------------------------

A pixel at 20 nA followed by a frame at 2.5 nA lost 185 mV of its second
signal at tt (23 % of full scale). Once ``int`` emptied, ``det`` fell and
``out`` rose to the tail, and at the next reset the injection device charged
``det`` to about 0.65 V, which only the detector current could bring down. An
anti-blooming NMOS from vdd to ``int``, gated by the injection gate, now
conducts once the loop raises the gate, so ``int`` stays above ``det`` and the
loop stays in regulation. The error fell to 0.66 % at tt and 0.47 % at worst.

Settling floor above the limit
------------------------------

Without a column load the sample moved 5.4 mV between 450 and 500 ns at tt,
because the follower's slope factor in this kit is near 1.9 rather than 1.3.
A wider or longer follower did not help (4.6 mV to 7.5 mV), as the move is set
by n Vt ln t once the follower is in weak inversion. A bleed of 320 nA in
``column_discharge``, which conducts only while a follower drives the column,
brought the move under 1 mV.

Bleed bias kicked by the columns
--------------------------------

With bleed devices of 8 um length the INL reached 2.9 % at tt and the linear
swing fell to 27 mV. Each read lifted the 20 nA bleed line by 22 mV, through
the gate charge that the bleed devices give up when their drains leave
triode, and the line took tens of microseconds to return. The bleed devices
were shortened to 1 um, which cuts that charge eightfold, and the line has
about 7 pF of decoupling in ``sbdi_shared``. The INL is now 0.19 % at tt and
0.27 % at worst.

Dead zone of the select switch
------------------------------

At 1.62 V and 0 C the column did not follow ``int`` over its first 100 mV
(INL 6.3 % at ss_cold). The select transmission gate needs the NMOS threshold
plus the PMOS threshold below vdd, and the kit's pfet_01v8 alone needs about
1 V when cold. The select devices are now the low-threshold variants, and the
linear swing is 0.89 V at worst (fs_cold). A select switch in the follower's
drain was tried as well, before the bleed line was mended, and gave 0.23 V of
linear swing at ss_cold. It was not taken further, because it also leaves the
follower's channel charge on ``int`` while the pixel is not selected.

Noise
-----

The noise row is held at 400 e and is out of reach at the power limit. Its
three attempts and the analysis are kept as records of their own ("Input
noise, attempt 1" to "attempt 3"), each with what changed, the figure and the
command that made it. The best figure is 1264 e at 0.283 uW (attempt 3), and
the row as built gives 1288 e at 0.257 uW.
