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
to 1354 e, with a 1.3 mV offset at fs_cold. Neither was adopted.

A lead capacitor of about 4 pF from ``tail`` to ``mirror`` in
``sbdi_shared`` (cap_mim_m3_1, 44.3 um by 44.3 um, bottom plate on ``tail``)
was tried next, on the schematic with the changed cell in a copy
(``signoff sim signoff/row.toml BENCH --corner C --schematic --samples 0``,
2026-12-22). At 20 nA and
tt the common-mode loop crosses over near 270 kHz, and the mirror pole (5.5 uS
of MNS and MD on about 3.1 pF of mirror-line gate) lies near 280 kHz. Eight MP
of 1.44 uS share the tail with an MPS of 4.26 uS, so 73 % of a common-mode
signal reaches the pixels through MPS and the mirror. The capacitor makes the
mirror gate follow the tail above the mirror pole instead of falling away, and
its load on ``tail`` passes more of the signal straight through MP. The margin
at 15 and 20 nA rose from 27.1 to 49.9 degrees at tt and from 23.8 to 48.8
degrees at fs_cold (48.4 degrees or more at every corner), and a 3 pF
capacitor gave 46.0 degrees at fs_cold. The operating point does not change,
so the efficiency, the offset, the power and the noise stay as they were. The
over-range recovery at ff_hot moved from 0.48 % to 0.50 %. Two other remedies
fell short in the same runs: two more units in the shared branch, the most
that the power row allows, gave 37 degrees at fs_cold, and mirror units of
4 um by 4 um gave 46.5 degrees but moved the offset to 1.2 mV and the
amplifier noise to 1711 e.

The lead capacitor was adopted and drawn over the right half of the shared
half, which widens ``sbdi_shared`` by 9.3 um and the core to 21,247 um2. With
the leaves extracted the margin over range is 50.3 degrees at tt and
49.2 degrees at ff_hot, its worst corner (``signoff run signoff/row.toml`` of
2026-12-22).

Spread after the lead capacitor
-------------------------------

The detector-bias spread on the extracted leaves rose from 0.76 to 0.96 mV^2
when the lead capacitor was added. A capacitor changes no operating point, but
it is one more instance with its own mismatch parameters, and ngspice draws a
sample's mismatch in netlist order. The spread bench was run on the schematic
at the same 30 seeds on the row as it stood then (commit 0f55e42) in three
variants (``signoff sim signoff/row.toml spread --corner tt --schematic``,
2026-12-22): with the capacitor 1.130 mV^2, without it 0.985 mV^2, and with
the capacitor shrunk to 1 um by 1 um, which keeps the instance but not its
capacitance, 1.130 mV^2 again. The rise therefore comes from the other draws
that one more instance brings, not from the capacitor.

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
the row as built gives 1298 e at 0.258 uW with the leaves extracted.

Start-up after the supply ramp
------------------------------

With the supply ramped from 0 to 1.8 V in 10 us, the bias current already
sunk, ``rst_b`` held low until 10 us after the ramp and ``vdet`` at 0.42 V,
the first frame loses most of its signal (``startup`` bench at tt, on the
schematic before the leaves were drawn): 15.7 % of full scale at 0.625 nA
and 26.8 % at 5 nA, and 15.3 % and 27.4 % with the leaves extracted. During the ramp the tail comes up
before the mirror, ``out`` rises towards the tail, and the injection device
lifts ``det`` to about 0.6 V. The loop then holds ``out`` low until the
photocurrent has taken that charge and the Miller capacitor's share of the
0.8 V that ``out`` must climb (0.27 pF times 0.8 V, about 0.2 pC) off ``det``,
because the NMOS injection device cannot sink.

Two properties of the row set how far any remedy can go. First, the level of
``out`` settles with a time constant of Cm n Vt over the photocurrent, about
16 us at 0.625 nA, so a remedy must leave ``out`` within about 15 mV of its
level at the reset-level read, or the charge Cm times the error reaches 1 % of
full scale. Second, the bleed line takes tens of microseconds to settle after
power-up (7 pF of decoupling on a 20 nA diode); at the first reset-level read
it sits 26 mV above its settled value, which alone costs about 3 % of full
scale at 5 nA. Each attempt below was run on the ``startup`` deck at tt on the
schematic, with the changed cells in a copy.

Attempt 1. A sink from ``det`` to vss during reset: an NMOS gated by a new
``rst`` line from ``row_clock`` in series with an NMOS on the ``mirror`` line
(1 um by 1 um). The loops come into regulation during reset, but every normal
frame is disturbed as well, because at each release ``out`` must fall by
n Vt ln(1 + Isink / Iph). The first frame came within 3.4 % (0.625 nA) and
2.7 % (5 nA) of the third, and the settled signal at 0.625 nA moved from
97.1 mV to 130.3 mV (4.2 % of full scale). The smallest sink tried
(0.42 um by 8 um) still moved the settled signal by 1.5 % and left the first
frame 17 % short. Not adopted.

Attempt 2. ``out`` held at the drain node x of the shared half during reset
(an NMOS switch of 0.42 um by 0.15 um gated by ``rst``, x distributed as a
new line), since x sits at the level of ``out`` for 2.5 nA. The first frame
stayed 8.2 % (0.625 nA) and 5.5 % (5 nA) short, because ``det`` is still
lifted during the ramp and relaxes only through the shunt, and the settled
signals moved by 0.5 % and 1.6 % of full scale, because x is not the level
of a pixel at another current. Not adopted.

Attempt 3. The Miller capacitor's ``det`` plate switched to the ``vdet`` line
during reset, by two NMOS switches gated by ``rst_b`` and ``rst``, so that
``out`` can reach its level without drawing charge from ``det``. The settled
signals moved by under 0.4 %, and the first frame at 5 nA came within 1.8 %,
but at 0.625 nA the frame still lost 16.2 % of full scale, because ``det``
was lifted during the ramp and its charge leaves only through the shunt and
the photocurrent, which hold ``out`` low past the release. Not adopted.

A diagnostic run with the sink of attempt 1 enabled by an ideal pulse that
ends 2 us before the release, so that normal frames see no sink, brought the
first frame at 0.625 nA within 0.7 % but left 3.4 % at 5 nA, which matches the
error of the bleed line above. A remedy therefore needs a power-up-only path that takes
the charge off ``det`` and ends microseconds before the release, together
with a faster start of the bleed bias. The start-up rows stay open with the
figures of the design as built. When the bias current is ramped with the
supply instead, the bias diode takes about 35 us after the ramp to pull the
gate of the tail source down against its 3 pF, and the first frame is lost
entirely (70 % of full scale at 5 nA).

The analysis that followed these attempts held that an aid must leave ``out``
within 15 mV of each pixel's own level, which would mean knowing the
photocurrent within a factor of 1.5 some 10 us after the ramp, and called the
row out of reach at 0.625 nA. That was wrong. The slow direction is the climb
of ``out`` from below at the lowest current. A pixel that starts above its
level falls back quickly at first, and a pixel at a larger current climbs at
its own photocurrent over Cm, which is faster the larger the current. An aid
therefore only needs to place ``out`` near the level of the lowest current of
the range and take the charge off ``det``, and it must end early enough for
the larger currents to climb.

Power-up clear
~~~~~~~~~~~~~~

The clear adopted is a host input, ``clr_b``, asserted low from power-up until
2 us after the ramp. While it is low, every pixel's ``det`` is held at
``vdet`` by an NMOS switch, so the ramp cannot lift it, and every pixel's
``out`` is held by a transmission gate at a preset line. The shared half makes
the preset from a replica of the injection device with its source on
``vdet``: 16 fingers at 1.25 nA each, a low-threshold diode of 4 fingers above
them, and a low-threshold follower of 8 fingers that runs at twice the density
of that diode, so that the follower takes the nVt ln 2 of the replica's double
density back off. The preset then lies within -7 to +10 mV of the level of a
pixel at 0.625 nA over the five corners at ``vdet`` = 0.42 V, and within
-15 to +11 mV over the whole ``vdet`` range (operating points with the clear
held, on the schematic). The follower has since grown to 10 fingers (Preset level
raised). Three more parts were needed on the way, each found
in hand runs of the ``startup`` deck on the schematic with the changed cells
in a copy:

* The column-bleed line is pumped up by the ramp through its 7 pF of
  decoupling to vdd and then settles with 7 pF n Vt over its 20 nA, about
  14 us, so it was still 26 mV high at the first read. Its bias is now 80 nA
  in four diode fingers (same density, same level, 13 nW more a pixel), and
  during the clear twelve more units of source and diode at the same density
  join it. The loss at 5 nA fell from 3.6 % to 0.4 % at tt.
* The lead capacitor pumps the mirror line about 90 mV high during the ramp,
  which holds x at ground until MD alone has drained it. During the clear x
  is joined to the mirror line, so that MNS helps MD as a diode. With the
  clear released 2 us after the ramp the worst first frame over the corners
  fell from 4.2 % (ss_cold) to 1.1 %. Three extra mirror units at the same
  density, tried in its place, gave 1.75 % at ff_hot against 0.69 %, because
  their sources load the ``ibias`` line.
* The ``ibias`` line carries some sixty PMOS unit gates on its 20 nA diode and
  relaxes with a time constant of about 8 us after a 10 us ramp, 14 mV off at
  2 us after the ramp. Every PMOS unit on it is now 2 um by 2 um instead of
  2 um by 4 um, which halves that time constant. The worst first frame fell
  from 0.61 % to 0.48 % at ff_hot.

At 1.62 V and 0 C with ``vdet`` at 0.5 V an NMOS alone did not pass the preset
(near 1 V) to ``out``, and the first frame lost 3.5 % at fs_cold. The switch is
a transmission gate whose PMOS sits in a small well of its own at ``tail``,
beside MP's well, so that MP's well keeps the margins that match it to MPS.
The follower and its diode are low-threshold devices so that their gate stays
below the supply in that case; with standard devices the preset fell 24 to
37 mV short there.

With the clear held inactive, normal frames are unchanged. The frame bench at
tt, on the extracted leaves, was run on the row without the clear (commit
0f55e42) and on the row with it, drawn (``signoff sim signoff/row.toml frame
--corner tt``, 2026-12-22):

.. list-table::
   :header-rows: 1

   * - Pixel
     - Photocurrent
     - Without the clear
     - With the clear
   * - 0
     - 0
     - 8.351 mV
     - 8.995 mV
   * - 1
     - 0.625 nA
     - 92.020 mV
     - 92.678 mV
   * - 2
     - 1.25 nA
     - 180.68 mV
     - 181.36 mV
   * - 3
     - 1.875 nA
     - 269.82 mV
     - 270.53 mV
   * - 4
     - 2.5 nA
     - 359.40 mV
     - 360.14 mV
   * - 5
     - 3.125 nA
     - 449.31 mV
     - 450.06 mV
   * - 6
     - 3.75 nA
     - 539.38 mV
     - 540.15 mV
   * - 7
     - 4.375 nA
     - 629.53 mV
     - 630.32 mV

The largest move is 0.79 mV, 0.098 % of full scale. With the first drawing
of the clear, whose bleed line had 7 pF, it was 0.04 mV, so nearly all of the
move comes from the bleed line's larger decoupling (Bleed line kicked again at
80 nA), which leaves less of the read kicks on the samples. Every signal
rises by 0.64 to 0.79 mV, in step with its level. The function error is
0.497 % in both runs, and the power rises from 0.258 to 0.271 uW a pixel, all
of it the bleed bias.

With the clear as first drawn (7 pF on the bleed line, preset at the level
of 0.625 nA), the first frame of the ``startup`` bench after a 10 us ramp,
with the clear released 2 us and the reset 10 us after the ramp, was within
0.5 % of full scale at every corner at 0.625, 1.25, 2 and 5 nA on the
schematic (``signoff sim signoff/row.toml startup --schematic`` at the five
corners). Hand runs on that schematic gave the margins of the timing:
released 1 to 4 us after a 10 us ramp, 0.78 % at worst (ff_hot, 4 us); after
a 1 us ramp the clear must be held longer, and with 12 us from the start of
the ramp the first frame was within 0.51 %; ``vdet`` at 0.25 and 0.5 V,
within 0.48 %. On the drawn leaves at tt, with the bleed line and the preset
as they stand (the sections below) and 8 us from the clear's release to the
first reset, the first frame is within 0.39 % at 0.625 nA, 0.39 % at 1.25 and
2 nA and 0.21 % at 5 nA, and with a 1 ms ramp, whose clear ends 2 us after
the ramp (``--at ramp=1m``), 0.77 %, 0.17 % and 0.27 % (``signoff sim
signoff/row.toml startup --corner tt``, 2026-12-22). With the 12 us that the
timing now asks for (Settling after the clear), the 1 ms ramp gives 0.51 %,
0.10 % and 0.24 % at tt. The figures at every corner are those of the
sign-off run in the datasheet.

A downward step of ``vdet`` by 50 mV, with the detector common following it,
is benign. The frame that starts 68 us after the step agrees within 0.02 mV
with a row held at 0.37 V throughout, at 0.625 and 5 nA, because ``det``,
``out`` and the tail all move by the step and the charge of the Miller
capacitor does not change.

Bleed line kicked again at 80 nA
--------------------------------

The first CI run with the clear (``.ci/run`` on a clean clone, 2026-12-22)
failed the output swing: 0.030 V at ss_cold and 0.034 V at sf_cold and
fs_cold against at least 0.8 V. On the extracted leaves at ss_cold the first
read step was 29.69 mV and the second 32.44 mV, while the later steps agree
within 1 mV, so the three-point fit of the swing measurement missed 1 % at
once. The bleed line is still kicked by every read (Bleed bias kicked by the
columns), and with its bias raised from 20 to 80 nA for the clear the line
returns within about one read period (7 pF n Vt over 80 nA, about 3 us). The
shift that the kicks leave then lands between the first two reads instead of
spreading over the frame, which the shorter step at 20 nA in the table below
bears out. An ideal 1 nF on the line removed the short step
entirely. Hand runs of the ``swing`` deck at ss_cold and of the ``startup``
deck at the five corners, on the schematic, weighed the remedies:

.. list-table::
   :header-rows: 1

   * - Bleed line
     - First step short by
     - Worst first frame
   * - 80 nA, 7 pF to vdd (as in CI)
     - 2.0 mV
     - 0.49 %
   * - 20 nA, 7 pF to vdd
     - 0.6 mV
     - 1.36 %
   * - 40 nA, 7 pF to vdd
     - 1.4 mV
     - 0.62 %
   * - 80 nA, 14 pF to vdd
     - 0.8 mV
     - 0.95 %
   * - 80 nA, 7 pF to vdd and 7 pF to vss
     - 0.8 mV
     - 0.85 %
   * - as above, booster doubled to 24 units
     - 0.43 mV
     - 0.55 %
   * - 7 pF to vdd and 14 pF to vss, booster 24 units
     - 0.15 mV
     - 0.80 %

On the row as in CI the extraction added 0.75 mV to the short step. The line now has 7 pF to
vdd and 7 pF to vss, PMOS in accumulation in a well of its own at vss, and
the clear's bleed booster has 24 units. With the other leaves extracted and
this shared half on its schematic the first step is 0.62 mV short at ss_cold
and the linear swing is 0.879 V (0.961 V at sf_cold, 0.953 V at fs_cold); the
worst first frame over the five corners is 0.63 % at 0.625 nA (ff_hot). The
figures of the drawn row are those of the sign-off run in the datasheet.

Preset level raised
-------------------

With the bleed line mended, the case that the review of the clear found to
have the least margin (sf, 70 C, 1.62 V, ``vdet`` 0.5 V) lost 1.00 % at 2 nA
in the first frame, against 0.85 % before, on the schematic. All eight
pixels moved by about -1.2 mV together, which points at the read path, while
the pixels at 1.25 and 2 nA lost 7 to 8 mV on their own. Those pixels start
at the preset, the level of a pixel at 0.625 nA, and climb to their own level
over the Miller capacitance at their photocurrent, with a time constant of
Cm n Vt over the photocurrent, about 6 us at 2 nA and 70 C, so the 8 us from
the clear's release to the first reset do not suffice. A preset between the
ends of the range shares the error between pixels that climb and pixels that
fall. The follower of the preset sets its level: with n fingers it runs at
16/n times the density of its replica diode, and the preset sits at the
level of a pixel at n times 78 pA. Hand runs of the
``startup`` deck on the schematic, first frame against the third, worst
pixel:

.. list-table::
   :header-rows: 1

   * - Follower
     - Preset level
     - 0.625 nA, five corners
     - 1.25 and 2 nA, five corners
     - 2 nA, sf, 70 C, 1.62 V, 0.5 V
   * - 8 fingers
     - 0.625 nA
     - 0.51 %
     - 0.55 %
     - 1.00 %
   * - 10 fingers
     - 0.78 nA
     - 0.70 %
     - 0.45 %
     - 0.84 %
   * - 11 fingers
     - 0.86 nA
     - 0.77 %
     - 0.42 %
     - 0.77 %

The worst pixel at 0.625 nA is at ff_hot, where the preset sits highest, and
the extraction adds about 0.2 % there: with 10 fingers the drawn leaves gave
0.88 % at ff_hot and 0.64 % in the sf case. The follower now has 9 fingers,
which puts the preset at the level of a pixel at about 0.7 nA. On the
extracted leaves, with 8 us from the clear's release to the first reset, it
gives 0.81 % at 0.625 nA (ff_hot) and at most 0.39 % at
1.25 and 2 nA over the five corners, 0.71 % at 2 nA in the sf case, and
0.77 % at tt with a 1 ms ramp (``signoff sim signoff/row.toml startup``, at
the five corners, at ``--corner sf_cold --at temp=70 --at vdd=1.62 --at
vdet_bias=0.5`` and at ``--corner tt --at ramp=1m``, 2026-12-22). With 10
fingers on the schematic the first frame stays within 0.72 % at every corner
with ``vdet`` at 0.25 and at 0.5 V (``--at vdet_bias=0.25,0.5``).

With a 1 ms ramp every pixel reads about 0.45 % high together. Probes in a
copy of the ``startup`` deck (extracted leaves, tt) put the bleed line 3.7 mV
below its settled level at the first reset-level read and ``ibias`` 1.8 mV
above it, so the bleeds draw less current at that read. The likely source is
the booster: when the clear lets go of its 24 units their drains rise to
vdd and kick the ``ibias`` line through their overlap capacitance. After a
10 us ramp the same probes show the bleed line 0.8 mV high instead. Steering
the booster's current elsewhere, in place of opening its drain, would remove
that kick and is not built.

Settling after the clear
------------------------

The start-up rows ran with a 10 us ramp only. Runs of the ``startup`` deck at
other ramps, on the extracted leaves with 8 us from the clear's release to the
first reset, missed 1 % at ff_hot at 0.625 nA: +1.24 % after a 1 us ramp,
+1.22 % after 2 us and +1.14 % after 5 us (``--corner ff_hot --at
ramp=1u``, ``2u``, ``5u``). In all of them every pixel read 0.3 to 0.45 % high
together, on top of the 0.625 nA pixel's own excess at ff_hot, where the
preset sits highest; after a 10 us ramp the ramp's own disturbances offset
the common part (Preset level raised). With 12 us of settling, in a copy of
the deck with the first frame 4 us later, the first frame was within 0.81 %
after a 1 us ramp and 0.85 % after a 1 ms ramp at ff_hot, 0.49 % and 0.51 %
at tt, and the pixel at 2 nA in the sf case read -0.36 % against -0.71 %.
The power-up timing now asks for 12 us, and the ``startup`` deck uses it.
The common part was not removed in the circuit. Switching the booster's
gates to vdd through a series switch from ``ibias``, tried on the schematic
in place of opening its drain, lost 10 to 33 % in the first frame at tt and
ff_hot. Probes showed ``ibias`` at 0.18 V in place of 0 V halfway up the ramp
and the tail at 0.36 V in place of 1.30 V when the clear let go, so the
booster's gates on ``ibias`` had been holding the line low while the supply
rose, and that had started the tail. It was not taken further.

The review of this change (SR1 to SR5) ran the deck on three mismatch samples
at ff_hot after a 1 us ramp: the worst pixel at 0.625 nA read 0.997 %,
0.995 % and 1.50 % high, and pixels at the same current in one sample spread
by 0.4 to 0.9 %. The start-up rows now run after ramps of 1 us, 10 us and
1 ms, and the mismatch case is an own row, ``startup_low_mismatch``, which is
unmet. A preset that follows each pixel's own level, rather than one level
for the row, would be needed to close it, and is not built.

Clock check of the model's bench
--------------------------------

The model's own bench first tested its clocks with one ``$isunknown`` on the
concatenation of ``rst_b``, ``sel`` and ``dyrst``. In this Icarus the call
returned true for clocks that were all 0 or 1, so a bench around a row that
never wrote its columns reported unknown clocks as well as NaN columns, and
the count of failures exceeded the count of checks. The bench now calls
``$isunknown`` once a clock. Real outputs are never passed to it: each
column starts at NaN and is tested with ``y != y``.

Latch-up rule on the matched P rows
-----------------------------------

The matched P rows (the pixel's MP and the shared MPS, 25 um fingers with a
dummy at each end) first had one n-tap strip along the top of the row, and
Magic's full rules flagged LU.3 (p-diffusion more than 15 um from an n-tap)
at the far ends of the fingers. Both rows now have a second strip 1.0 um below
the units, mirroring the top one, so the pixel and the shared half still see
the same well and tap surroundings.

Minimum metal area at lone gate contacts
----------------------------------------

The single gate contacts of the small devices (the column discharge device
and both devices of the row clock) left metal1 islands under the met1.6
minimum area. Each is grown in metal1 by the leaf's script.

Wells around the follower
-------------------------

The follower's isolated p-well sits in a deep n-well ringed by n-well at vdd.
A separate n-well for the reset and select PMOS would have had to keep 4.5 um
from the deep n-well, so both PMOS sit in the ring's n-well, which is at vdd as
their bodies are.

Pitch of the drawn pixel
------------------------

The first drawn pixel (its half, its frontend and its column discharge side
by side, with the gaps that the wells need) was 88 um wide, not the 30 um
pitch for which the row's line loads were estimated, so a drawn row would have
had global lines of about 700 um. The row is now drawn at a 30 um pitch by
stacking each pixel's leaves in a column: the column discharge at the bottom,
the frontend upside down above it, a channel of bars, and the half on top, so
that the half (28.1 um) sets the pitch. The half's and the frontend's pins
face the same channel, which keeps ``det`` and ``out`` to about 4 fF of
wiring each. The shared half at the row end is 62.2 um tall against the
pixel's 44 um half, so the row is 118.1 um tall. The global lines came out at
42 to 57 fF each over about 333 um of metal3 (``sel``, in both channels,
88 fF), against the estimate of 30 fF, and the loop and mirror benches now
carry those values (``signoff extract``, commit b245d0d).

Dc sweeps solved from scratch
-----------------------------

The ``efficiency`` bench took 133 s at tt and up to 291 s on a mismatch
sample in the CI run of commit ed27c5e, two thirds of the row configuration's
simulation time, although the same deck ran in 4 s by hand. signoff starts
ngspice in its HSPICE compatibility mode, and in that mode a dc sweep solves
every point from the junction guess, with gmin stepping at most points,
instead of starting from the previous point. ngspice keeps the old way when
the circuit holds an event-driven instance, so the decks with dc sweeps
(``efficiency``, ``column_load`` and the model's pixel runs) hold an idle
latch of two digital inverters that connects to nothing else. The results
agree with the sweep from scratch within 2e-14 A in the injected currents,
and the efficiency bench now takes about 7 s at tt on the extracted row.

Column wire of a drawn row
--------------------------

The ``column_load`` bench counted 10.9 fF of column wire for each row from
the drawn core's 87 um height. On the drawn row the first run gave 33 rows at
tt, because the column's own metal from the row's bottom edge to its bar
(35 um, crossing every bar of the lower channel) was counted twice, once in
the extraction and once in the wire of the row's 118 um height. The post
script now takes the column length that a row adds beyond its drawing
(83 um, 10.4 fF), and a column of 1 pF allows 38 to 39 rows at the five
corners (CI run of commit e5d10bf).

Supply bounce in a read
-----------------------

Since the bleed switch, ``dyrst`` takes the whole column charge, about 1 pC a
column with a peak of 287 uA at ss_cold, and eight columns discharge at once
into the lower channel's vss bar. That bar is 2 um of metal3 joined to the
upper channel at both ends of the row. ``make resistance`` reads the eight
columns of the row extracted with the resistance of its wires (13,585
resistors) at tt: the samples move by at most 0.50 mV over 450 to 550 ns,
against 0.48 mV on the capacitance-only extraction, with the same linear swing
(0.984 V) and INL (0.14 %) (commit e7d12b0). The run takes 13 minutes at one
corner, so it stays outside CI.

Corner crossings
----------------

Each block's shortest bench was run once at the crossings that the supply and
temperature ranges allow, with no mismatch, by ``make crossings`` on
2026-12-23 on commit e5d10bf, with the whole row extracted in the benches that
hold it and the leaves extracted in the loop and mirror benches (logs in
build/crossings). The benches are ``mirror`` for the shared
half, ``loop`` for the pixel half, ``swing`` for the frontend and the column
discharge, ``frame`` for the row clock and the whole row, and ``efficiency``
for a pixel with the shared half. The crossings are ff at 70 C and 1.62 V
(``--corner ff_hot --at vdd=1.62``), ss at 70 C and 1.62 V (``--corner
ss_cold --at temp=70``), and two corners of ``crossings/passives.toml``: ss
at 1.62 V and 0 C with low resistance and capacitance, and ff at 1.98 V and
70 C with high resistance and capacitance.

.. list-table::
   :header-rows: 1

   * - Row
     - ff, 70 C, 1.62 V
     - ss, 70 C, 1.62 V
     - ss, low passives
     - ff, high passives
   * - injection_efficiency
     - 0.989
     - 0.989
     - 0.991
     - 0.989
   * - injection_efficiency_1na
     - 0.975
     - 0.975
     - 0.979
     - 0.975
   * - detector_offset (mV)
     - -0.52
     - -0.34
     - -0.06
     - -0.50
   * - loop_stability (deg)
     - 65.8
     - 66.0
     - 64.2
     - 66.0
   * - common_mode_stability (deg)
     - 62.1
     - 63.3
     - 61.6
     - 63.2
   * - overrange_common_mode_stability (deg)
     - 49.0
     - 51.0
     - 49.1
     - 50.9
   * - shared_mirror_damping (dB)
     - 0
     - 0
     - 0
     - 0
   * - output_swing (V)
     - 1.01
     - 0.87
     - 0.94
     - 0.88
   * - output_inl (%)
     - 0.11
     - 0.22
     - 0.25
     - 0.08
   * - column_settling_both (mV)
     - 0.21
     - 0.90
     - 0.45
     - 0.24
   * - function_corners (%)
     - 0.61
     - 0.34
     - 0.30
     - 0.49
   * - power_per_pixel (uW)
     - 0.233
     - 0.227
     - 0.222
     - 0.313

Every block keeps working at the crossings, and every row that is met at the
five corners is met there, the common-mode margin over range included. The
power at ff with high passives is 0.313 uW, over 0.3 uW, so ``make
crossings`` ends with an error there. It is not a row, since the
specification gives power at the typical corner only. It was 0.297 uW before
the clear, 0.324 uW with the bleed bias at 80 nA and 0.312 uW on the extracted
leaves before the row was drawn.

Matching across the global lines
--------------------------------

The pixel's MP and MN are drawn as the same generator units as the fingers of
MPS and of MNS and MD (25/2 and 8/8, one finger each, unrotated), in rows with
a shorted dummy unit at each end, 1.0 um between units, and the same well
margins and tap strips in the pixel and in the shared half. LVS drops the
dummies. The metal over the units is not yet the same in both blocks: the
shared half joins gates and drains by metal1 bars and metal2 bars at fixed
heights, the pixel by metal1 plates and columns of vias, because the shared
units have no dummy beside their inner sources. The MIM lies over the
frontend's own devices only; the pixel half and its Miller capacitor sit
beside it.

When the bias units were shortened to 2 um, the bias mirror was redrawn as
four rows of eleven tail fingers with the other units of the ``ibias`` line
at their right ends (the bleed bias and its boost, the bias diode, the
preset's source). The rows have no dummies at those ends now. The mirror sets
the bias currents of the row and of the clear, not an offset: a ratio error of
a few percent moves the branch currents by as much, and the preset by
n Vt times its logarithm, about 2 mV for 5 %.

First frame on mismatched parts
-------------------------------

With 12 us from the clear's release to the first reset, the worst pixel at
0.625 nA read 1.50 % high in the first frame in one of three mismatch samples
at ff_hot after a 1 us ramp. When ``rst_b`` was first released, ``det`` of that
pixel had settled, but its ``out`` was still 18 mV above its own level (9 mV
on the nominal part). It falls with the time constant of the Miller
capacitance over the pixel's transconductance, near 18 us at 0.625 nA and
70 C, and the Miller capacitor carries what is left of the step into the
first frame (0.22 pF times 18 mV is about 1 % of full scale). A run of the
``startup`` deck on eight samples with the settling at 12, 30 and 48 us gave
the first-frame errors below (``signoff sim signoff/row.toml startup --corner
ff_hot --samples 8 -j 8 --at ramp=1u --at settle=12u,30u,48u``, 2026-12-22,
extracted leaves as drawn before the bleed switch, with the bleed bias at
80 nA).

.. list-table::
   :header-rows: 1

   * - Settling
     - Nominal, 0.625 / 1.25 and 2 / 5 nA
     - Eight samples, 0.625 nA
     - Eight samples, 1.25 and 2 nA
     - Eight samples, 5 nA
   * - 12 us
     - 0.82 / 0.25 / 0.32 %
     - 0.995 to 1.499 %
     - 0.064 to 0.551 %
     - 0.215 to 0.508 %
   * - 30 us
     - 0.11 / 0.03 / 0.00 %
     - 0.137 to 0.362 %
     - 0.021 to 0.042 %
     - 0.003 to 0.013 %
   * - 48 us
     - 0.00 / 0.05 / 0.03 %
     - 0.010 to 0.125 %
     - 0.049 to 0.053 %
     - 0.028 to 0.032 %

Each 18 us divides the rest by about e, as expected. The power-up timing now
asks for 48 us of settling, which a host spends once at power-up, and the
mismatch row runs on eight samples. A preset that follows each pixel's own
level, or a faster pole during the settling, was not needed and was not
built.

Column bleeds on shared columns
-------------------------------

An imager stacks these rows on shared columns, but each row's column bleeds
were biased in every frame, selected or not. With ideal sinks standing in for
the bleeds of 15 more rows, the reset level at tt dropped by 172 mV and the
signal by 2.5 %, and with 119 more rows by 490 mV and 7.0 % (design review,
LR14). Each column discharge now has a switch (XMS, 0.42/0.5 um) on ``sel``
between the column and the bleed's drain, so only the selected row bleeds its
columns. The switch is on the column side so that an unselected row leaves
only the junctions and leakage of its discharge device, the switch and its
select pair on the column. The bleed line itself stays biased, because its
14 pF of decoupling could not be recharged at each read and the clear uses
it too. The length of 0.5 um is for the layout, where the switch's two
contacts each take a via, and its drop at 320 nA is about 1 mV.

The ``shared_column`` bench reads one row against the same row sharing its
eight columns with a second row, which integrates with its reset half a frame
later and is read between the two reads of the first. On the schematic at tt,
before the second row had reads of its own, the signal moved by 0.0002 %, and
by 0.24 % with the switches' gates on vdd in every row, the fault that the
bench must catch (``signoff sim signoff/row.toml shared_column --corner tt``
in a copy without the layout key, 2026-12-22). The review of the change found
three side effects, each fixed or stated (design review, RV1 to RV3):

* The core bench read its bleed current in an operating point with ``sel``
  low, where the switch is open, and printed -0.012 nA. Its second operating
  point now selects the row and ends the reset, so the followers sit at the
  clamp and leave column 0 to its bleed (344.9 nA at tt).
* A column now holds its last level after ``sel`` falls, where the bleed used
  to drain it. ``dyrst`` then takes the whole charge of the column, about
  1 pC and 287 uA at its peak at ss_cold, so it must precede every read.
* The switch cascodes the bleed, whose drain now stops near 0.77 V, so the
  bleed current no longer drifts from read to read with the line, and the
  INL at ss_cold rose from 0.13 to 0.26 % on the schematic.

The bench first read the second frame. In the first CI run with it, the
planted fault's five runs of the bench, two at a time, set the length of the
fault check (499 s), and the whole run took 32.5 minutes. It now reads the
first frame, 82 us in place of 183 us. The first frame is the harder case: the
second row leaves its reset 1 us before the reset-level read, with its
integration nodes at the top, where its select pair leaks most, and at ff_hot
the signal moved by 0.0115 % against 0.0016 % in the second frame
(``signoff sim signoff/row.toml shared_column``, both frames on the extracted
leaves). With the switches held closed it reads 0.26 to 0.43 %.

The ``column_load`` bench sweeps the columns of one unselected row from 0 to
1.5 V with its integration nodes in reset and at the clamp, and takes the
current from a dc sweep and the capacitance from a 1 V/us ramp.

Bleed bias back at 20 nA
------------------------

The bleed bias had gone from 20 to 80 nA in every frame for the start-up
(Power-up clear), 13.5 nW a pixel. With 48 us of settling it is back at one
unit of 20 nA, and the 24 units of the booster still settle the line during
the clear. In hand runs on the schematic with the bleed switch (``startup`` at
the five corners and three ramps, ``swing`` at the five corners), 20 nA gave a
worst first frame of 0.45 % (fs_cold) against 0.08 % at 80 nA, 0.50 %
against 0.39 % on the eight mismatch samples, and a linear swing of 0.90 V at
fs_cold. The review found that each read kicks the 20 nA line further, so at
the first sample at ss_cold the bleed carries 470 nA against 382 nA (RV5); the
swing, INL and settling rows hold that. The core bench's top-up of the bleed
line went back to 10.9 nA, and its branch current again subtracts two units
of ``ibias`` (the bias diode and the bleed reference). In the layout the bleed
diode keeps the room of its four fingers and the reference its drain line of
four units, so that the lines of the shared half stay where they were.

Plot names in the core bench
----------------------------

The core bench took its samples from the transient's plot by the name
``tran1``. With a second operating point for the bleed current, ngspice no
longer found the vectors there and the run failed. The bench now keeps the
plot's name from ``$curplot`` after the transient.

Pulse amplitude in the startup deck
-----------------------------------

The ``startup`` deck's glitch on ``clr_b`` was first given its amplitude by a
conditional expression, which this ngspice evaluated to 0 without an error,
so a run with a glitch read like one without. The amplitude is now
``-vdd * min(1, clear_pulse * 1e9)``, which a one-line deck showed to give
-1.8 V with a 1 us pulse and 0 V without.

Leakage of an unselected row at ff_hot
--------------------------------------

The ``column_load`` bench on the extracted leaves (``signoff sim
signoff/row.toml column_load``, commit 551f162d8e84) found an unselected row
driving 1.05 nA into a column at 0 V and 0.45 nA at 1.5 V at ff_hot, with its
integration nodes in reset, against 21 pA at tt and 30 pA or less at ff_hot
with the nodes at the clamp. The follower's source then sits high, and the
low-threshold select pair leaks from it into the column. The standard pair,
which leaks far less, gave a dead zone near 0.8 to 1 V at 1.62 V and 0 C (Dead
zone of the select switch), so the pair stays. With 31 such rows on a column
the leakage is about 10 % of the 320 nA bleed and lifts both samples of a read
by about 4 mV, an estimate that was not simulated with many rows. The
``shared_column`` bench covers one such row. A longer select device, or a
switch that pulls the follower's source down while the row is unselected,
would cut the leakage, and neither was tried.

The capacitance of an unselected row on a column is 9.4 to 10.5 fF extracted,
against 2.9 fF on the schematic at tt, because the column's own metal in the
frontend and the column discharge is extracted too.

Capacitance sign in the column-load bench
-----------------------------------------

The first run of the ``column_load`` bench on the extracted leaves stopped in
its post script at every corner, with capacitances of -8.8 to -9.9 fF. The
deck had turned the sign of the ammeter's current for the capacitance as well
as for the dc current, which it reports as the current that the row drives
into the column. The ramp's current flows into the row, so the capacitance now
takes the ammeter's current as it is. The post script's check that every
capacitance is positive is what stopped the run.
