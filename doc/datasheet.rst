needle-row: SBDI row readout
============================

needle-row reads one row of eight detectors of an uncooled thermal imager. It
is analog IP on SKY130 with the 1.8 V devices. Each pixel holds its detector
at the bias voltage ``vdet`` with a share-buffered direct injection (SBDI)
input, integrates the detector current on a 0.5 pF MIM capacitor and drives its
own column through a source follower. The reference half of every pixel's
buffer amplifier (tail source, reference input and mirror diode) is built once
at the row end and reaches the pixels through two global lines, ``tail`` and
``mirror``. Each column is discharged by a clocked device before it is read
and bled by a small current only while its row is selected, so rows can share
columns.

.. code-block:: text

    ibias vdet                   det0            det7
      |    |                      |                |
    +-+----+-------+   tail   +---+------+     +---+------+
    | sbdi_shared  |==========| pixel 0  | ... | pixel 7  |
    | tail, MPS,   |  mirror  | half +   |     | half +   |
    | MNS, shift,  |==========| frontend |     | frontend |
    | preset       |  preset  |          |     |          |
    +------+-------+==========+---+------+     +---+------+
           | bleed                |                |
    rst_b, sel, clr_b -> row_clock -> sel_b, clr   |
    dyrst -------------> column_discharge (x8)     |
                                 col0   ...      col7

The loop of a pixel runs from ``det`` through the PMOS input MP of
``sbdi_half`` to ``out``, which drives the gate of the NMOS injection device
in ``sbdi_frontend``. The injection device carries the detector current from
the integration node ``int``, which a PMOS reset charges to vdd, into ``det``.
The loop holds ``det`` at ``vdet``, so the detector sees zero bias, and the
charge integrated on ``int`` is read through the follower as a fall of the
column level between a reset-level read and a signal read.

A power-up clear (``clr_b``, asserted low) holds every ``det`` at ``vdet``
and every ``out`` at the level of a pixel at about 0.7 nA while the supply
comes up, so that the first frame after power-up is valid with the ``ibias``
source and the bare pin that Start-up asks for.

The IP has no logic. Its clocks (``rst_b``, ``sel``, ``dyrst``) and the clear
come from the host, so there is no synthesis flow and no timing sign-off.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - Instances
     - Contents
   * - ``sbdi_shared``
     - 1
     - bias diode for ``ibias``, tail source for eleven units of 80 nA,
       reference input MPS (three units) with its gate on ``vdet``, mirror
       MNS and MD with a diode level shift, lead capacitor of 4 pF from
       ``tail`` to ``mirror``, bias of the column bleeds; for the clear, the
       preset (a replica of the injection device and a follower), a switch
       from x to ``mirror`` and a boost of the bleed bias
   * - ``sbdi_half``
     - 8
     - input MP (gate ``det``, source ``tail``), mirror device MN (gate
       ``mirror``), Miller capacitor from ``out`` to ``det``; for the clear,
       a switch from ``det`` to ``vdet`` and a transmission gate from ``out``
       to ``preset``
   * - ``sbdi_frontend``
     - 8
     - injection device, anti-blooming clamp, 0.5 pF MIM capacitor, PMOS
       reset, body-tied NMOS follower, select transmission gate
   * - ``column_discharge``
     - 8
     - discharge device on ``dyrst``, column bleed of 320 nA behind a switch
       on ``sel``
   * - ``row_clock``
     - 1
     - inverters that make ``sel_b`` and ``clr``

The subcircuits are in ``cells/``, one block a file, with ``sbdi_pixel`` and
``sbdi_row`` as parents. ``sbdi_row`` is the IP.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - ``vdd``
     - supply
     - 1.62 to 1.98 V
   * - ``vss``
     - supply
     - ground
   * - ``ibias``
     - input, current
     - bias reference, 20 nA sunk by the host; the tail, the shared branch and
       the column bleeds are mirrored from it. The first-frame figures of
       Start-up hold for a source that already sinks 20 nA when the supply
       ramp starts and can pull the pin below vss, on a pin with no
       capacitance beyond the row's own
   * - ``vdet``
     - input, voltage
     - detector bias, 0.42 V nominal; the detector common must be at the same
       voltage
   * - ``det0`` to ``det7``
     - input, current
     - detector anodes, one a pixel, held at ``vdet``
   * - ``col0`` to ``col7``
     - output, voltage
     - column outputs, each driving up to 1 pF; valid 500 ns after release
   * - ``rst_b``
     - input, clock
     - integration-node reset, asserted low
   * - ``sel``
     - input, clock
     - row select, asserted high; hands the columns to the followers and
       closes their bleeds
   * - ``dyrst``
     - input, clock
     - column discharge, asserted high; must precede every ``sel`` and must
       not overlap it
   * - ``clr_b``
     - input
     - power-up clear, asserted low while the supply comes up (Power-up
       below); held high in every frame

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
     - Notes
   * - supply ``vdd``
     - 1.62 to 1.98 V
     -
   * - temperature
     - 0 to 70 C
     -
   * - ``vdet``
     - 0.42 V nominal, 0.25 to 0.5 V
     - the detector offset stays within 1 mV at every corner from about 0.39
       to 0.43 V, and grows outside it (Detector offset against ``vdet``)
   * - ``ibias``
     - 20 nA
     - sunk from the pin. The first-frame figures need a source that sinks
       20 nA from the start of the supply ramp and can pull the pin below vss,
       and no capacitance on the pin beyond the row's own (Start-up)
   * - detector
     - 10 Mohm and 0.5 pF to the detector common
     - the figures below are with this detector model
   * - photocurrent
     - 0 to 5 nA for full scale, up to 20 nA over range
     - full scale is 0.8 V on ``int``, 80 us at 5 nA
   * - column load
     - 1 pF
     -
   * - clock edges
     - 5 ns, from 500 Ohm
     -

Detector offset against ``vdet``
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The loop holds ``det`` within a residual offset of ``vdet``. The shared drain
node x sits at a level set by the mirror line, while every ``out`` follows
``vdet``, so the offset moves by about -9 mV for each volt of ``vdet``, and
more at fs_cold at the bottom of the range. Through the 10 Mohm shunt each
millivolt of offset is a dark current of 0.1 nA, 2 % of full scale in an
80 us frame; a negative offset takes that share off every signal instead.
The efficiency between 1 and 5 nA stays between 0.989 and 0.992 over the
whole range.

.. list-table::
   :header-rows: 1

   * - Corner
     - 0.25 V
     - 0.42 V
     - 0.5 V
   * - tt
     - +1.49 mV (3.0 %)
     - -0.26 mV (-0.5 %)
     - -0.96 mV (-1.9 %)
   * - ss_cold
     - +1.97 mV (3.9 %)
     - -0.06 mV (-0.1 %)
     - -0.64 mV (-1.3 %)
   * - ff_hot
     - +0.97 mV (1.9 %)
     - -0.50 mV (-1.0 %)
     - -1.28 mV (-2.6 %)
   * - sf_cold
     - +0.64 mV (1.3 %)
     - -0.35 mV (-0.7 %)
     - -1.57 mV (-3.1 %)
   * - fs_cold
     - +4.36 mV (8.7 %)
     - +0.12 mV (0.2 %)
     - -0.18 mV (-0.4 %)

The figures at 0.25 and 0.5 V are from ``signoff sim signoff/row.toml
efficiency --at vdet_bias=0.25,0.5`` at the five corners on the schematic
(2026-12-22; the extraction adds only capacitance, which leaves a DC figure
unchanged), those at 0.42 V from the sign-off run of the results below. Each
is the largest over the pixels and the three levels of ``int`` at 2.5 nA, with
the dark signal in parentheses. At fs_cold the offset is +1.05 mV at 0.38 V
and +0.34 mV at 0.45 V, and at sf_cold -0.58 mV and -1.16 mV (hand runs on the
schematic), which bound the range within 1 mV. A level shift that tracks
``vdet`` would widen it and is not built.

Frame timing
------------

Every figure below uses this 100 us frame, except the linear swing, the INL
and the column settling, which the ``swing`` deck takes with every pixel at
5 nA and a read every 4 us in one long frame. Release is the instant at which
the column is handed from the discharge device to the follower, and the
column is sampled 500 ns after release. The two reads are subtracted by the
host (correlated read).

.. list-table::
   :header-rows: 1

   * - Event
     - Time
     - Signals
   * - reset
     - 0 to 2.0 us
     - ``rst_b`` low
   * - reset-level read
     - release at 2.5 us, sample at 3.0 us
     - ``dyrst`` high 2.29 to 2.49 us, ``sel`` high 2.50 to 3.10 us
   * - integration
     - 2.0 to 82.0 us
     -
   * - signal read
     - release at 81.5 us, sample at 82.0 us
     - ``dyrst`` high 81.29 to 81.49 us, ``sel`` high 81.50 to 82.10 us
   * - next reset
     - 100 us
     -

``dyrst`` and ``sel`` must never overlap, because a follower that fights the
discharge device draws tens of microamperes. ``dyrst`` must come before every
``sel``, because a column holds its last level after ``sel`` falls and only the
discharge takes it down. The follower can only pull a column up, so a read
without a discharge before it gives the higher of the two levels. The
discharge takes about 1 pC from each column, with a peak of 287 uA at ss_cold
(schematic, review finding RV2), so a vss that serves many columns must carry
that edge. Samples are taken only while ``sel`` is high.

Power-up
~~~~~~~~

``clr_b`` and ``rst_b`` are held low from the start of the supply ramp. While
``clr_b`` is low, every ``det`` is held at ``vdet``, every ``out`` at the
preset level, and the shared bias lines are driven harder, so that the row is
settled when the clear lets go. The times below count from the start of the
ramp.

.. list-table::
   :header-rows: 1

   * - Event
     - Time
     - Signals
   * - supply ramp
     - 0 to t_ramp
     - ``clr_b`` and ``rst_b`` low, ``ibias`` sunk
   * - clear
     - until t_ramp + 2 us, and at least until 12 us
     - ``clr_b`` low, ``rst_b`` low
   * - settling
     - 48 us or more
     - ``clr_b`` high, ``rst_b`` low
   * - first frame
     - from the first release of ``rst_b``
     - standard frame

For a 10 us ramp the clear ends 2 us after the ramp and the first reset is
released 50 us after it. The settling replaces the 12 us of earlier versions of
this datasheet. With 12 us a pixel at 0.625 nA on mismatched parts read up to
1.50 % high at ff_hot after a 1 us ramp, because its ``out`` was still settling
from the preset with a time constant near 18 us (design notes, First frame on
mismatched parts), and with the bleed bias at 20 nA a pixel at 2 nA reads
-0.79 % at tt with 12 us. The host spends the settling once at power-up.
With ``vdet`` at 0.25 or 0.5 V the first frame is within 0.32 % at ff_hot
and 0.06 % at sf_cold after ramps of 1 us and 1 ms (``signoff sim
signoff/row.toml startup --corner ff_hot,sf_cold --samples 0 --at
ramp=1u,1m --at vdet_bias=0.25,0.5``, commit 551f162d8e84).

Breaking the timing costs up to several percent of full scale in the first
frame. The figures are the worst group of pixels in the ``startup`` deck at tt
after a 10 us ramp, extracted leaves, commit 551f162d8e84:

.. list-table::
   :header-rows: 1

   * - Case
     - First frame
     - Run
   * - clear released together with ``rst_b``
     - -3.37 % at 5 nA, -1.99 % at 2 nA
     - ``--at settle=0``
   * - 4 us from the clear's release to the reset's
     - -1.50 % at 5 nA, -1.48 % at 2 nA
     - ``--at settle=4u``
   * - 12 us from the clear's release to the reset's
     - -0.79 % at 2 nA, -0.67 % at 5 nA
     - ``--at settle=12u``
   * - clear released at the end of the ramp
     - -0.63 % at 2 nA
     - ``--at clear_end=10u``
   * - no clear (``clr_b`` high from 1 ns)
     - -20.0 % at 1.25 nA, -12.9 % at 0.625 nA
     - ``--at clear_end=1n``
   * - a 1 us pulse of ``clr_b`` low 40 us into the first frame
     - -7.5 % at 5 nA in that frame
     - ``--at clear_pulse=1u``

Each run is ``signoff sim signoff/row.toml startup --corner tt --samples 0
--at ramp=10u`` with the settings given. ``rst_b`` held high during the clear
cost +2.5 % at 0.625 nA in a hand run on the schematic at tt with the earlier
12 us of settling and a bleed bias of 80 nA (review finding CR3); the deck has
no setting for it, and it was not run again.

Results
-------

The figures are from ``signoff run`` on ``signoff/row.toml``,
``signoff/drawn_row.toml`` and ``signoff/core.toml`` (spec/table.md and
spec/values.csv of those runs, run by ``.ci/run`` on a clean clone of commit e5d10bf on 2026-12-23, 11 min 42 s in all), over the five corners of the
specification: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, passives high),
ff_hot (ff, 1.98 V, 70 C, passives low), sf_cold and fs_cold (1.62 V, 0 C).
Every bench that holds the row simulates the whole drawn row as extracted
(capacitance only), and the loop and mirror benches, which break a pixel's
loop inside the pixel, simulate the extracted leaves with line sections
whose capacitance is the drawn row's extracted line wiring. The model's
parameters come from block runs on the extracted leaves, and its row run is
the extracted row. The core's and the drawn row's own rows simulate the drawn
core and the drawn row as extracted. The noise figure is an estimate from
``.noise`` plus kTC, since ngspice has no periodic noise analysis.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Limit
     - tt
     - Worst
     - Where
     - Netlist
   * - injection efficiency, incremental 1 to 5 nA
     - 0.95 min
     - 0.990
     - 0.989
     - ff_hot
     - extracted row
   * - injection efficiency at 1 nA (stretch)
     - 0.95 min
     - 0.977
     - 0.975
     - ff_hot
     - extracted row
   * - detector-bias spread, pooled variance
     - 36 mV^2 max
     - 0.91 mV^2
     -
     - tt, 30 samples
     - extracted row
   * - linear output swing
     - 0.8 V min
     - 0.98 V
     - 0.88 V
     - ss_cold
     - extracted row
   * - output INL
     - 1 % max
     - 0.14 %
     - 0.25 %
     - ss_cold
     - extracted row
   * - column settling, 500 to 550 ns
     - 5 mV max
     - 0.22 mV
     - 0.35 mV
     - ff_hot
     - extracted row
   * - input-referred noise
     - 400 e max
     - 1298 e, missed
     -
     - tt
     - extracted row
   * - power per pixel
     - 0.3 uW max
     - 0.258 uW
     -
     - tt
     - extracted row
   * - function error (frame of eight currents)
     - 2 % max
     - 0.43 %
     - 0.62 %
     - ff_hot
     - extracted row
   * - loop phase margin, 0.5 to 10 nA
     - 45 deg min
     - 64.9 deg
     - 64.2 deg
     - sf_cold
     - extracted leaves, drawn line loads
   * - model against transistors, integrated output
     - 1 % max
     - 0.26 %
     - 0.39 %
     - ff_hot
     - model, and extracted row
   * - efficiency on 30 mismatch samples
     - 0.95 min
     -
     - 0.989
     - tt, 30 samples
     - extracted row
   * - detector offset at 2.5 nA
     - +-1 mV
     - -0.26 mV
     - -0.50 mV
     - ff_hot
     - extracted row
   * - column settling, 450 or 550 ns
     - 5 mV max
     - 0.48 mV
     - 0.54 mV
     - ss_cold
     - extracted row
   * - common-mode loop phase margin
     - 45 deg min
     - 62.5 deg
     - 62.2 deg
     - fs_cold
     - extracted leaves, drawn line loads
   * - shared mirror peaking
     - 1 dB max
     - 0 dB
     - 0 dB
     - every corner
     - extracted leaves, drawn line loads
   * - recovery after four times full scale, pixel back at 2.5 nA
     - 1 % max
     - 0.11 %
     - 0.33 %
     - ff_hot
     - extracted row
   * - neighbours of a pixel over range
     - 1 % max
     - 0.07 %
     - 0.09 %
     - sf_cold
     - extracted row
   * - common-mode loop margin at 15 and 20 nA
     - 45 deg min
     - 50.2 deg
     - 49.1 deg
     - ff_hot
     - extracted leaves, drawn line loads
   * - first frame after power-up, 0.625 nA, ramps of 1 us to 1 ms, ideal ``ibias`` source, bare pin
     - 1 % max
     - 0.22 %
     - 0.30 %
     - ff_hot, 1 ms
     - extracted row
   * - first frame after power-up, 1.25 and 2 nA, ideal ``ibias`` source, bare pin
     - 1 % max
     - 0.24 %
     - 0.24 %
     - tt, 10 us
     - extracted row
   * - first frame after power-up, 5 nA, ideal ``ibias`` source, bare pin
     - 1 % max
     - 0.20 %
     - 0.25 %
     - ff_hot, 1 ms
     - extracted row
   * - first frame at 0.625 nA on eight mismatch samples, ideal ``ibias`` source, bare pin
     - 1 % max
     -
     - 0.47 %
     - ff_hot, 1 us, sample 1
     - extracted row
   * - signal change with a second row on the columns
     - 0.1 % max
     - 0.0006 %
     - 0.012 %
     - ff_hot
     - extracted row
   * - rows on one column (stretch)
     - 32 min
     - 39
     - 38
     - fs_cold
     - extracted row
   * - capacitance of an unselected row on a column (stretch)
     - 21 fF max
     - 15.3 fF
     - 16.2 fF
     - fs_cold
     - extracted row
   * - drawn row column settling, 450 or 550 ns
     - 5 mV max
     - 0.48 mV
     - 0.54 mV
     - ss_cold
     - extracted row
   * - core column settling, 450 or 550 ns
     - 5 mV max
     - 0.60 mV
     - 0.68 mV
     - ss_cold
     - extracted core

Transfer and linearity
~~~~~~~~~~~~~~~~~~~~~~

.. image:: figures/transfer_inl.png

The column signal falls linearly with the integrated charge (swing bench,
every pixel at 5 nA, 28 reads of one long frame). The linear swing is 0.98 V
at tt and 0.88 V at ss_cold, and the INL over the first 0.8 V of swing against
I t is 0.15 % at tt and 0.27 % at ss_cold. The gain from ``int`` to the
column is 0.98 at tt, and the integration capacitance, with the follower gate
and the junctions, is 536 fF, so the conversion gain is about 0.29 uV per
electron.

Against photocurrent (model transfer curve, 0 to 6 nA, recorded by ``make
transfer`` on commit 551f162d8e84), the gain is 0.143 V/nA at tt, 0.127 V/nA
at ss_cold and 0.161 V/nA at ff_hot. Between 1 and 5 nA the curve lies within
0.07 % (tt) and 0.10 % (ff_hot) of full scale of a least-squares line, and
within 0.16 % at every corner (sf_cold). The dark level (9.7 mV at tt, from a
dark current of about 66 pA) lies 0.61 % (tt) and 0.90 % (ff_hot) of full
scale above the line fitted from 0 to 5 nA. The curve is flatter below 1 nA,
where the injection device's transconductance is smallest and the shunt takes
a larger share of the photocurrent. At 6 nA the column signal is 0.86 V at tt
and 0.77 V at ss_cold.

Column settling
~~~~~~~~~~~~~~~

.. image:: figures/settling.png

Each column is discharged for 200 ns, released, and sampled 500 ns later. A
bleed of 320 nA in ``column_discharge`` keeps the follower out of deep weak
inversion at the sample, so the sample moves by at most 0.35 mV between 500
and 550 ns, and by at most 0.54 mV over either interval from 450 to 550 ns, at
any corner, on the extracted row. The bleed is closed only while ``sel`` is high.
These figures come from the ``swing`` deck, which reads every pixel at 5 nA
every 4 us in one long frame. The two reads of the standard frame, 79 us
apart, move more than these (a run of the extracted row with a deck that the
project does not hold).

The discharge pulls each column's charge, about 1 pC, into vss with a peak of
up to 287 uA a column. Read with the resistance of the drawn row's wires
(``make resistance``, the ``swing`` deck on the row extracted with
resistance, tt, commit e7d12b0), the eight columns move by at most 0.50 mV
over 450 to 550 ns, against 0.48 mV with capacitance only, with the same
linear swing (0.984 V) and INL (0.14 %).

Loop stability
~~~~~~~~~~~~~~

.. image:: figures/loop.png

The loop gain of one pixel is measured at the ``out``/``gate`` break by
Tian's method at twelve photocurrents from 0.5 to 10 nA, with the 0.5 pF
detector. The worst margin is 64.9 degrees at tt and 64.2 degrees at
sf_cold. The eight loops broken and driven together close through the
shared half and its mirror, and keep 62.2 degrees up to 10 nA and
49.1 degrees at 15 and 20 nA, a uniform scene at up to four times full scale,
at every corner.

Noise
~~~~~

.. image:: figures/noise.png

The input-referred noise of one signal read is 1298 e at tt. It is an
estimate from ``.noise`` over 1 Hz to 100 MHz, weighted by the frame's
integration and reads, and it is the sum of three parts:

.. list-table::
   :header-rows: 1

   * - Part
     - tt
     - Origin
   * - amplifier
     - 1193 e
     - the loop impresses the amplifier's input noise on ``det``, and the
       10 Mohm shunt turns it into a current integrated for 80 us
   * - reset
     - 294 e
     - kTC of the hard PMOS reset on 536 fF
   * - read
     - 418 e
     - follower and bleed noise sampled on the 1 pF column, referred to
       ``int``
   * - total
     - 1298 e
     - limit 400 e

Flicker noise puts much of the amplifier part at low frequency. By decade at
tt it is:

.. list-table::
   :header-rows: 1

   * - Band
     - Amplifier part
   * - 1 to 10 Hz
     - 362 e
   * - 10 to 100 Hz
     - 416 e
   * - 100 Hz to 1 kHz
     - 538 e
   * - 1 to 10 kHz
     - 783 e
   * - 10 to 100 kHz
     - 407 e
   * - 100 kHz to 1 MHz
     - 216 e
   * - 1 to 10 MHz
     - 57 e
   * - 10 to 100 MHz
     - 18 e

Below 100 Hz lie 551 e of the 1193 e. The row's figure counts one read with
the reset kTC, which the row keeps. The correlated double read of the frame
timing cancels the reset kTC and counts the read part twice, and gives
1331 e at tt. All noise figures are from the ``noise`` bench of the sign-off
run above.

The noise against power is recorded by ``make noise-power``, which sweeps
``ibias`` and runs the noise and frame benches at tt on the extracted row
(record of commit 6eb5611cd627):

.. list-table::
   :header-rows: 1

   * - ``ibias``
     - Power per pixel
     - Amplifier
     - Read
     - Floor (reset and read)
     - Total
   * - 10 nA
     - 0.152 uW
     - 1358 e
     - 385 e
     - 484 e
     - 1441 e
   * - 14 nA
     - 0.195 uW
     - 1271 e
     - 401 e
     - 497 e
     - 1365 e
   * - 20 nA
     - 0.258 uW
     - 1193 e
     - 418 e
     - 511 e
     - 1298 e
   * - 28 nA
     - 0.343 uW
     - 1127 e
     - 435 e
     - 525 e
     - 1243 e
   * - 40 nA
     - 0.470 uW
     - 1061 e
     - 454 e
     - 541 e
     - 1191 e
   * - 56 nA
     - 0.639 uW
     - 1001 e
     - 473 e
     - 557 e
     - 1146 e
   * - 80 nA
     - 0.894 uW
     - 940 e
     - 496 e
     - 577 e
     - 1103 e

The reset part (294 e) and the read part set a floor of 484 to 577 e, which
rises slowly with ``ibias`` because the column bleeds are mirrored from it.
The amplifier part falls only as about ``ibias`` to the power -0.18 over the
sweep, not as its inverse square root, so it stays above the floor over the
whole sweep. Power-law fits of both parts over the seven points meet near
530 nA, about 4.4 uW a pixel, at about 670 e; that point is an extrapolation,
not a run. 400 e is therefore reached at no power with this read path, since
reset and read alone exceed it. To reach 400 e the read path would have to
stay under about 270 e referred to ``int`` (the square root of 400 e squared
less the reset part squared), even with a noiseless amplifier. The follower's
own n kT/2C on the 1 pF column gave 177 e before the bleed was added, so a
read path that settles within 5 mV at 500 ns without a static bleed, or with
a bleed whose noise does not reach the sample, would be needed, and the
amplifier part would have to fall within the same 270 e, which the sweep does
not approach at any power it covers. Neither was built or simulated.

Start-up
~~~~~~~~

.. image:: figures/startup.png

With the supply ramped from 0 to the corner's vdd in 1 us, 10 us or 1 ms,
``ibias`` sunk by an ideal 20 nA source, and the clear and the reset released
as the power-up timing asks, the first frame agrees with the third within
0.30 % of full scale at every corner (a pixel at 0.625 nA at ff_hot after a
1 ms ramp), and within 0.24 % at tt (``startup`` bench, extracted row,
sign-off run). The pixels at 1.25 and 2 nA are within 0.24 % and those at
5 nA within 0.25 %. Without the clear the first frame lost 12 % to 32 % of
full scale and the row was usable from the third frame.

.. list-table::
   :header-rows: 1

   * - Corner
     - 1 us ramp
     - 10 us ramp
     - 1 ms ramp
   * - tt
     - 0.04 %
     - 0.24 %
     - 0.04 %
   * - ss_cold
     - 0.03 %
     - 0.15 %
     - 0.03 %
   * - ff_hot
     - 0.27 %
     - 0.09 %
     - 0.30 %
   * - sf_cold
     - 0.03 %
     - 0.17 %
     - 0.04 %
   * - fs_cold
     - 0.04 %
     - 0.16 %
     - 0.03 %

The table gives the worst of the three groups of pixels (0.625 nA, 1.25 and
2 nA, 5 nA) at each corner and ramp.

These first-frame figures, and those of Power-up, hold for an ``ibias``
source that already sinks 20 nA when the ramp starts and can pull the pin
below vss, on a pin with no capacitance beyond the row's own: the start-up
runs have the ideal source alone on the pin. The ramp lifts the bias line
through the gates of its PMOS units, and only the sink brings it back down.
A sink that cannot pull the pin below vss (a current mirror, for example)
brings the tail, the mirror and the preset up late, and the clear lets go
with every ``out`` preset too low. With such a sink the first two frames
after a ramp of 1 us or 10 us fail the 1 % at tt, ss_cold, sf_cold and
fs_cold. Capacitance on the pin slows the bias line on its way to its level
after the ramp, so that the clear lets go before the line is there. With
2 pF on the pin, which a pad and its protection can add, the first frame
after a 10 us ramp fails the 1 % at tt even with the ideal source. (Both
cases are runs of the extracted row with decks that the project does not
hold.)

Mismatch moves each pixel's own level away from the common preset, and a
pixel at 0.625 nA settles from that offset slowly (Cm n Vt over its
photocurrent, near 18 us at ff_hot), which the 48 us of settling allow for.
On eight fixed-seed mismatch samples at ff_hot after a 1 us ramp the worst
pixel at 0.625 nA reads 0.47, 0.24, 0.36, 0.20, 0.18, 0.27, 0.26 and 0.38 %
high in the first frame, within the 1 % of the own row
``startup_low_mismatch`` (sign-off run on the extracted row, whose devices
draw their mismatch in another order than the extracted leaves did).

The clear places every ``out`` at the level of a pixel at about 0.7 nA. A
pixel at a larger current climbs to its own level at its photocurrent over
the Miller capacitance, so the middle of the range (1.25 and 2 nA, own row)
starts furthest from its level in time constants. A pixel at 0.625 nA starts
above its level and reads high, most at ff_hot, where the preset sits
highest. Below the range the first frame reads high as well, because a dark
pixel's ``out`` starts above its level and falls only logarithmically:
+1.8 % to +3.1 % of full scale at 0 nA and +0.6 % to +1.6 % at
0.3125 nA over the five corners (hand runs of the ``startup`` deck on the
schematic with two pixels changed, review finding CR4).

A detector shorted to ground, or leaking to ground through less than about
30 kOhm, during the clear pulls the ``vdet`` line and its own ``det`` down,
and its input device then drives the preset line high. The other pixels lose
12 % (0.625 nA) and 20 % (5 nA) of full scale in the first frame with a 1 kOhm
short and 4.7 % in the second, as they did without the clear; a leak of
100 kOhm costs 0.3 % (schematic, review finding CR1).

A downward step of ``vdet`` by 50 mV, with the detector common following it,
is recovered within the next frame.

Rows that share columns
-----------------------

An imager stacks rows on shared columns. Each column discharge holds its bleed
behind a switch on ``sel``, so only the selected row bleeds a column, and an
unselected row leaves the junctions and leakage of its discharge device, its
bleed switch and its select pair on it. The bleed line of every row stays
biased.

A host that shares columns between rows must keep these rules:

* Only one row's ``sel`` is high on a column at a time. Two selected rows give
  the higher of two follower levels and twice the bleed.
* A ``dyrst`` pulse comes before every ``sel`` and never overlaps a ``sel`` of
  any row on the column. The ``dyrst`` of the row that reads is enough, and a
  ``dyrst`` shared by every row on the column is harmless.
* Each row keeps the standard frame for its own ``rst_b``, ``sel`` and
  ``dyrst``. Its reset and its reads may fall anywhere in the frames of the
  other rows.

The ``shared_column`` bench reads a row against the same row sharing its
eight columns with a second row, whose reset falls half a frame later, whose
photocurrents run in the opposite order, and which has its own ``dyrst`` and
``sel`` and is read twice between the two reads of the first. The signal moves
by at most 0.012 % of full scale (``shared_column_signal``, sign-off run). The
largest change is at ff_hot, where the second row leaves its reset 1 us before
the first row's reset-level read, with its integration nodes at the top, where
its select pair leaks most:

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest change of a signal
   * - tt
     - 0.0006 %
   * - ss_cold
     - 0.0030 %
   * - ff_hot
     - 0.0116 %
   * - sf_cold
     - 0.0016 %
   * - fs_cold
     - 0.0008 %

The ``column_load`` bench holds the eight columns of one unselected row at
levels from 0 to 1.5 V, with its integration nodes in reset and at the clamp,
and gives the current that the row drives into each column (dc sweep) and its
capacitance on each column (a ramp of 1 V/us). The rows that a column allows
are those whose capacitance, with the row's own column metal as drawn and
10.4 fF of wire for the other 83 um of the drawn row's 118 um height (metal2
at 0.125 fF/um), stays within the 1 pF for which the swing, INL and settling
rows are met, counting the reading row's own load apart. The drawn column runs
from the row's bottom edge to its bar in the upper channel and crosses every
bar of the lower channel, so an unselected row now carries about 5 fF more
than the extracted leaves alone did. The figures are from the sign-off run,
extracted row:

.. list-table::
   :header-rows: 1

   * - Corner
     - Capacitance a row
     - Largest current into a column
     - Rows on a 1 pF column
   * - tt
     - 15.3 fF
     - 21 pA
     - 39
   * - ss_cold
     - 15.6 fF
     - -4.7 pA
     - 39
   * - ff_hot
     - 15.1 fF
     - 1.05 nA
     - 39
   * - sf_cold
     - 15.1 fF
     - -4.7 pA
     - 39
   * - fs_cold
     - 16.2 fF
     - 16 pA
     - 38

A column of 1 pF therefore allows 38 rows, and the IP is stated for 32. At
ff_hot an unselected row whose integration node sits at the top (in reset, or
dark) drives 1.05 nA into a column at 0 V and 0.45 nA at 1.5 V through its
low-threshold select pair, and 30 pA or less with its node at the clamp. With
31 such rows on a column that is about 32 nA against the 320 nA bleed, which
lifts both samples of a read by about 4 mV (the follower's n Vt ln 1.11 in
weak inversion, an estimate, not a run). The correlated read cancels the
part that is the same at its two samples, and the ``shared_column`` bench
covers one such row.

Real-number model
-----------------

``model/sbdi_row.sv`` is a real-number SystemVerilog model of the row. Its
inputs are the eight photocurrents and the three clocks, its outputs the
eight column levels. Each integration node obeys

.. code-block:: text

    C(v) dv/dt = -(I_dark(v) + eta(I_ph, v) I_ph)    while rst_b is high
    v = V_dd                                          while rst_b is low

and each column is the read transfer T(v) while ``sel`` is high, 0 V while
``dyrst`` is high, and holds otherwise. C, I_dark, eta, T and V_dd are tables
in a parameter file that the block runs of the ``model`` bench write at each
corner. The frontend's run gives the capacitance of ``int`` (100 kHz, six
levels) and the read transfer (``int`` held at 27 levels, column sampled
500 ns after release with the 320 nA bleed on it). The run of one pixel with
the shared half, at 4/11 of 20 nA so that its four tail units carry the row's
80 nA each, gives the injected current against photocurrent (0 to 6 nA) at
four levels of ``int``, from which the dark current and the efficiency follow.
The bench then runs the model in Icarus and the transistor row in ngspice over
the same standard frame with the pixels at k x 0.625 nA, and compares the
correlated signals. The worst pixel differs by 0.28 % of full scale at tt and
0.42 % at ff_hot. The model's own bench (``model/sbdi_row_tb.sv``, run by
``make test``) checks two frames against worked answers with ideal
parameters.

Unmet items
-----------

.. list-table::
   :header-rows: 1

   * - Row
     - Best figure
     - Why
   * - input-referred noise
     - 1298 e at tt (1264 e at 0.283 uW in the best of three recorded
       attempts, on the schematic)
     - Out of reach at the power limit: the amplifier part through the
       10 Mohm shunt needs far more current than 0.3 uW allows, and reset and
       read alone exceed 400 e (Noise above, and the three input-noise
       attempt records)

Layout
------

.. image:: figures/row_layout.png

The whole row is drawn by ``layout/sbdi_row.tcl``, which places the drawn
leaves and wires them. The pixel pitch is 30 um. Each pixel's leaves are
stacked in a column between two channels of metal3 bars: its column discharge
(mirrored) at the bottom over the lower channel, its frontend upside down
above that, the upper channel, and its half on top. The shared half and the
row clock sit at the left end over the upper channel. The upper channel holds
the lines of the halves nearest to them (``tail``, ``mirror``, ``vdet``,
``preset``, ``clr``, ``clr_b``), then ``vdd``, ``det``, ``vss`` and ``out``,
then the frontend's lines (``sel``, ``sel_b``, ``rst_b``, ``col``). The lower
channel holds ``vss`` (2 um wide, for the discharge current of eight columns),
``bleed``, ``sel`` and ``dyrst``. The vss bars of the two channels are joined
at both ends of the row, and ``sel`` and ``bleed`` come down to the lower
channel from the row clock and the shared half at the left end. Each column
runs on metal2 from its bar to the row's bottom edge, where it is a port.

.. list-table::
   :header-rows: 1

   * - Drawn cell
     - Size
     - Area
   * - ``sbdi_row``
     - 345.5 um by 118.1 um
     - 40,816 um2
   * - ``sbdi_core``
     - 280.4 um by 87.0 um
     - 24,389 um2

The row has no DRC error in the PDK's KLayout deck or in Magic's full rules
and matches its schematic in LVS (157 devices, 24 ports). Its height is set by
the shared half (62.2 um tall), which rises 18.2 um above the pixels' halves,
and its width by the 30 um pitch and the 103 um of the shared half and the
clock. Each global line is about 333 um of metal3, with 42 to 57 fF of wiring
(``tail`` 46 fF, ``mirror`` 55 fF, ``bleed`` 52 fF, ``sel_b`` 42 fF) and 88 fF
on ``sel``, which runs in both channels, against the 30 fF of the estimate
that the row carried before it was drawn. ``det`` and ``out`` add about 4 fF
each. These are the extracted row's capacitances less those of the extracted
leaves on the same nets.

.. image:: figures/core_layout.png

The drawn core (the shared half, pixels 0 and 1 side by side, their column
discharges and the row clock) is the specification's core and is kept as its
own cell. It matches its schematic in LVS (59 devices, 12 ports). In both the
row and the core each pixel's MP and MN are drawn as the same generator units
as the fingers of MPS and MNS, in the same orientation and with the same
dummies and surroundings. The column discharge is 26.1 um wide and 8.2 um
tall, with its bleed switch in a row of its own above the bleed.

Changes from the published circuit
----------------------------------

The circuit follows the SBDI readout with its dynamic discharging output
stage of "Focal-Plane-Arrays and CMOS Readout Techniques of Infrared Imaging
Systems" (Hsieh, Wu, Jih and Sun), Section IV.A.6 and Fig. 9. The changes for
a 1.8 V supply and the SKY130 devices are these:

Diode level shift in the shared half
    A plain mirror diode sits near 0.45 V while every ``out`` sits near
    0.8 V, so MN and MP would see other drain voltages than MNS and MPS, and
    every detector would settle several millivolts off ``vdet``. A diode of
    32 fingers of the injection device lifts the shared drain node to the
    level of ``out``, and the offset stays within 0.52 mV at 2.5 nA. A diode
    was chosen over a follower, because a follower closes a slow loop around
    the mirror.

Miller capacitor
    At nanoampere currents a dominant pole at ``out`` would need 1 to 4 pF a
    pixel. A Miller capacitor from ``out`` to ``det``, a PMOS of 8 um by 4 um
    in accumulation (about a quarter of a picofarad), splits the poles, and
    its size is set by the common-mode loop of the eight pixels.

Lead capacitor on the mirror line
    When all eight detectors move together the loop closes through MPS and
    the shared mirror, whose pole (5.5 uS on about 3.1 pF of mirror-line gate)
    lies near the crossover at 15 to 20 nA. A MIM capacitor of 4 pF from
    ``tail`` to ``mirror`` makes the mirror follow the tail above that pole,
    which raised the common-mode margin over range from 28 to about 50 degrees
    without moving the operating point. Its 2,000 um2 of MIM lie over the
    shared half's devices, which widened the cell by 9.3 um.

Anti-blooming clamp
    Far over range ``int`` empties, ``det`` falls and the next frame lost
    23 % of full scale. An NMOS from vdd to ``int``, gated by the injection
    gate, holds ``int`` above ``det`` once the loop raises the gate, so the
    loop stays in regulation. It is off in the linear range. A pixel that
    comes back from four times full scale to 2.5 nA reads within 1 % in its
    next frame. One that comes back to 1 nA or below, or a row that comes
    back from a uniform frame over range, fails the 1 % in its next frame and
    reads high (runs of the extracted row with decks that the project does
    not hold). The 2 us reset leaves ``out`` near its over-range level, and
    the Miller capacitor gives that charge up into ``det`` at the slow rate
    of a low-current loop.

Column bleed
    With no static load the follower ends in weak inversion, where the column
    still rises as n Vt ln t. With the follower's slope factor near 1.9 the
    sample moved 5.4 mV between 450 and 500 ns, over the 5 mV limit. A bleed
    of 320 nA in each ``column_discharge``, on a bias line from the shared
    half, holds the follower current at the sample. A switch on ``sel`` closes
    it only while its row is selected, so rows can share columns (Rows that
    share columns above). It conducts only while a follower drives the column,
    about 7 nW a pixel over the frame at 1.8 V, but it raises the read part of
    the noise from 177 e to 418 e (review finding LR3). Its bias line runs at
    20 nA and needs 14 pF of decoupling against the column kicks, half of it
    to vss (design notes, Bleed line kicked again at 80 nA).

Low-threshold select
    The select is a transmission gate of low-threshold devices. With the
    standard pair neither device opens near 0.8 to 1 V at 1.62 V and 0 C, and
    the linear swing at ss_cold was 68 mV.

Body-tied follower
    The follower is an NMOS in an isolated p-well inside a deep n-well, with
    its body tied to its source, so its gain is 0.98 where a follower with its
    body at ground would lose the body effect's share of the swing.

Power-up clear
    The published circuit gives no start-up behaviour. After a supply ramp the
    charge of the Miller capacitor held ``out`` low until the photocurrent took
    it off ``det``, and the first two frames were lost. A clear input,
    asserted while the supply comes up, holds ``det`` at ``vdet`` and ``out``
    at a preset level made by a replica of the injection device at 0.7 nA,
    and drives the mirror and bleed lines harder. It adds one pin, three
    switches a pixel and fourteen devices at the row end, and draws current
    only while it is asserted. The bias units on ``ibias`` were shortened from
    4 um to 2 um so that the line settles within microseconds of a ramp when
    an ideal source sinks ``ibias`` from a bare pin (Start-up). The host
    waits 48 us from the clear's release to the first reset.

Verification
------------

``make test`` runs the unit tests of the measurement code and the model's own
bench, draws the layout, and runs ``signoff run`` on ``signoff/core.toml``
(kind analog, the drawn core), ``signoff/drawn_row.toml`` (kind analog, the
drawn row, with the column settling of its eight columns) and
``signoff/row.toml`` (kind models, the locked rows and the project's own).
Each run's ``cells.spice`` shows the netlist that a bench simulated: the frame
deck's holds ``sbdi_row, extracted by Magic``, and the loop deck's holds the
five leaves, each extracted by Magic. Four planted faults are run on copies of
the project: the Miller capacitor of ``sbdi_half`` returned to ``tail``, which
``loop_stability`` must catch; pixel 5's mirror gate taken from the bleed
line, which only ``model_agreement`` sees among the block runs; the bleed
switches of every column discharge held closed, which
``shared_column_signal`` must catch; and pixel 1 left off the mirror line in
the core's layout, which LVS must catch. The first three change a schematic
and its layout script alike and rebuild the layout. The records too long for
CI are make targets: ``make transfer`` (the model's transfer from 0 to 6 nA at
every corner, doc/records), ``make noise-power`` (the noise against power at
tt, doc/records), ``make crossings`` (each block's shortest bench at the
corner crossings) and ``make resistance`` (the eight columns of the drawn row
read with the resistance of its wires at tt).

The plots are made by ``python3 doc/figures/plots.py`` from the outputs of
``signoff run signoff/row.toml`` and the noise record, and the layout pictures
by ``$PYTHON_EXE doc/figures/layouts.py`` after ``make layout``.
