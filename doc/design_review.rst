Design review
=============

The plan was reviewed before any design work by reviewers who had no part in
it and saw only the specification and the plan. Their findings were fixed in
the plan, and each one is covered by a bench or a row of ``signoff/row.toml``.
A second reading of the plan added the cases R1 to R4. The changes that the
first cut made to the plan (the diode level shift, the Miller capacitor, the
anti-blooming clamp, the column bleed and its bias line, and the
low-threshold select) were then reviewed in the same way, by a reviewer who
saw the specification, the plan and a description of the changes but not the
netlists. That review gave C1 to C4. The first landing was then read as a
designer reads a design at review, with decks that the project does not hold,
which gave LR1 to LR4, and the texts of the next pieces of work were read
against the tools, which gave IR1 to IR5. The drawn core, the model and the
datasheet were read in the same way, which gave LR5 to LR10. The power-up
clear, a new input and new lines, was reviewed before it was drawn by a
reviewer who had no part in it, with the schematic, the benches and the
designer's figures, which gave CR1 to CR4. The longer settling after the
clear, a change of the power-up timing, was reviewed in the same way with
the start-up figures, which gave SR1 to SR5. The texts of the next pieces of
work were read against the tools and the project once more, which gave IR6 to
IR20, and the row as it then stood gave LR11 to LR14. The settling of 48 us,
the switch on each column bleed and the bleed bias back at 20 nA were reviewed
before they were drawn by a reviewer who had no part in them, with the
start-up and shared-column figures, which gave RV1 to RV7. The state column gives the
result of the ``signoff run signoff/row.toml`` and ``signoff run
signoff/core.toml`` whose figures the README lists, with the row's leaves
extracted from their layout.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 15 8

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
     - State
   * - DR1
     - The noise budget left out the amplifier noise that the loop impresses
       on ``det`` and the 10 Mohm shunt turns into current, and counted the
       column read as kT/2C where a weak-inversion follower gives n kT/2C.
     - Blocks input_noise
     - Budget rewritten with the shunt term. MP in weak inversion, the shared
       half at three times the branch current, shunt noiseless in ``.noise``.
       The power row is kept and the noise row has three recorded attempts.
     - ``noise`` bench, which prints the amplifier, reset and read parts
     - Open, out of reach, 1298 e (amplifier 1193 e, read 418 e)
   * - DR2
     - A plain diode for the shared mirror sits far below the pixels' ``out``,
       so MN and MP see other drain voltages than MNS and MPS and every
       detector settles millivolts off ``vdet``.
     - Blocks efficiency and function rows
     - Replica level shift in ``sbdi_shared``: a diode of 32 fingers of the
       injection device at 2.5 nA each lifts the drain node x near the
       pixels' ``out``, and two of the three reference mirror fingers sit at x.
     - ``efficiency`` bench prints the largest offset, ``spread`` bench the
       row's mean offset
     - Closed, offset within 0.52 mV at 2.5 nA
   * - DR3
     - The skewed corner ran the wrong skew: Vsd(MP) is worst at ``fs``,
       where a design sized at ``sf`` puts MP in triode.
     - Blocks efficiency at an unrun corner
     - ``fs_cold`` and ``sf_cold`` are both locked corners. Vsd(MP) of 0.2 V
       or more at every corner.
     - ``efficiency`` bench prints ``vsd_mp_v`` and ``tail_headroom_v``
     - Closed, 0.34 V and 0.23 V at worst
   * - DR4
     - Mixed photocurrents in the swing bench turned the current dependence of
       the efficiency into INL.
     - Bench measured the wrong thing
     - One photocurrent for all pixels, 28 non-destructive reads in one frame,
       INL against I t.
     - ``swing`` bench; tests of ``measure::linear_swing`` and
       ``measure::inl_pct`` with a known bow
     - Closed
   * - DR5
     - Compensation was not budgeted, and the worst margin lies between the
       four currents that the loop bench sampled.
     - Blocks noise or area
     - Miller capacitor of about 0.22 pF from ``out`` to ``det`` in
       ``sbdi_half`` (pmos in accumulation). Twelve currents from 0.5 to 10 nA.
     - ``loop`` bench prints the worst margin, its current and crossover
     - Closed, 64.2 degrees at worst
   * - DR6
     - With no static load the follower ends in weak inversion and the column
       rises as n Vt ln t, a floor near the 5 mV limit.
     - Degrades margin
     - The follower's slope factor here is near 1.9, so the floor alone was
       5.4 mV at tt. A bleed of 320 nA in ``column_discharge`` holds the
       follower current at the sample. Its gate line comes from a 20 nA diode
       in ``sbdi_shared`` and is decoupled there.
     - ``swing`` bench reports ``settle_mv`` with the read and swing of the
       worst case
     - Closed, 0.32 mV at worst
   * - DR7
     - A pixel far over range loses much of its next frame, and the shared
       tail moves its neighbours. No row saw it.
     - Degrades a mode change
     - Own rows for the recovery and the neighbours, and an anti-blooming
       clamp (R3).
     - ``overrange`` bench, rows ``overrange_recovery`` and
       ``overrange_neighbours``
     - Closed, 0.37 % and 0.06 % at worst
   * - DR8
     - The drawn core has two pixels on a tail sized for the whole row.
     - Core bench measures the wrong thing
     - The core bench scales ``ibias`` to the core's share of the tail
       (IR2 corrects the share to five of eleven units).
     - ``settling`` bench of ``signoff/core.toml``, which prints
       ``branch_na``
     - Closed, 81.5 nA a branch at tt
   * - DR9
     - No bench checked its operating point.
     - Bench could measure a false state
     - Every bench prints ``tail``, ``mirror``, ``out`` and ``det`` of pixel 0
       (``op_*`` lines).
     - Every bench
     - Closed
   * - DR10
     - The planted fault that must move a model figure had no row to fail.
     - Fault could not be caught
     - The model agreement compares block-run parameters with the whole row.
       The fault is a slip in the parent ``sbdi_row`` (pixel 5's mirror gate
       on the bleed line), which no block run sees.
     - ``model`` bench, row ``model_agreement``; fault
       ``row_mirror_on_bleed``
     - Closed, 0.42 % at worst; under the fault 7.1 % to 62.9 % over the corners
   * - R1
     - With untrimmed offsets a pixel settled below ``vdet`` draws shunt
       current that the NMOS injection device cannot return, so it is blind
       at low photocurrent, and no row runs mismatch on the efficiency.
     - Could block efficiency
     - MP is 50 um2 and MN 64 um2, and the level shift keeps the systematic
       offset under 1 mV, so the pooled sigma is about 1 mV and a 3 sigma
       pixel is blind only below 0.3 nA, well under the 1 nA of the row.
       Detector common kept at ``vdet``.
     - Own row ``injection_efficiency_mismatch``: the efficiency bench on 30
       fixed-seed mismatch samples, every one held to 0.95
     - Closed, 0.989 at worst
   * - R2
     - A follower level shift closes a slow loop around the shared mirror,
       and all eight pixels moving together close a loop through it that a
       one-pixel break never sees.
     - Could make the row ring in a uniform scene
     - The level shift is a diode, not a follower, so the loop around the
       mirror has a gain near two and stays damped. The common-mode loop
       needed the Miller capacitor doubled (26 degrees before).
     - Own rows ``common_mode_stability`` (all eight loops broken together,
       Tian's method) and ``shared_mirror_damping`` (``mirror`` bench)
     - Closed, 62.2 degrees and 0 dB at worst
   * - R3
     - After over range nothing pulls ``det`` down, so the pixel loses about
       7 % of full scale in its next frame.
     - Degrades a mode change
     - Anti-blooming clamp in ``sbdi_frontend``: an NMOS from vdd to ``int``
       with its gate on the injection gate. It is off in the linear range and
       holds ``int`` up once the loop raises the gate, so ``det`` stays
       regulated. The recovery error fell from 23 % to 0.7 % of full scale.
     - Own rows ``overrange_recovery`` and ``overrange_neighbours`` at every
       corner
     - Closed
   * - R4
     - The settling row moves the sample only later, while the earlier move is
       larger.
     - Could pass a design that misses the requirement
     - The swing bench also samples 450 ns after release.
     - Own row ``column_settling_both``, the larger of the two moves
     - Closed, 0.57 mV at worst
   * - C1
     - The column bleed adds its own 2qI to the column, so the read term is
       n kT/C rather than n kT/2C, about 420 e where the noise bench assumed
       177 e.
     - Raises input_noise
     - The noise bench now takes the read term from ``.noise`` of a selected
       read path with the bleed in it, integrated from 100 kHz (419 e at tt).
       A bleed of lower transconductance would cost column swing at the
       bottom and was not tried.
     - ``noise`` bench, ``read_e``
     - Open, part of the noise row
   * - C2
     - The common-mode loop has the least margin, and above 10 nA it falls to
       about 20 degrees, so a uniform scene over range rings.
     - Degrades a mode change
     - The stability sweep runs on to 15 and 20 nA, with an own row. A larger
       Miller capacitor met it but broke the over-range recovery. A lead
       capacitor of 4 pF from ``tail`` to ``mirror`` in ``sbdi_shared`` makes
       the mirror follow the tail above the mirror pole and meets it with the
       operating point unchanged (design notes, Common-mode loop over range).
     - Own row ``overrange_common_mode_stability``
     - Closed, 49.1 degrees at worst
   * - C3
     - The level shift tracks process but not ``vdet``, so the offset leaves
       1 mV at the ends of the allowed ``vdet`` range.
     - Degrades the detector bias
     - ``vdet`` is specified at 0.42 V. At 0.35 V and 0.46 V the offset
       reaches 1.4 mV (fs_cold) and -1.2 mV (sf_cold), which is a common
       pedestal of 0.14 nA and leaves the efficiency unchanged.
     - Own row ``detector_offset`` at 0.42 V;
       ``signoff sim signoff/row.toml efficiency --at vdet_bias=0.35,0.46``
     - Closed at 0.42 V, open over the range
   * - C4
     - With the n-wells of MP and MPS at vdd the tail headroom at sf_cold is
       0.18 V, under the planned 0.2 V.
     - Budget line only
     - The wells of MP and MPS are tied to ``tail``, which gives 0.23 V.
     - ``efficiency`` bench, ``tail_headroom_v``
     - Closed, 0.23 V
   * - LR1
     - After the supply ramp with ``rst_b`` low, the injection loops take tens
       of microseconds to come into regulation, and the first frame loses
       most of its signal: ``out`` spikes during the ramp, ``det`` is lifted,
       and the charge of the Miller capacitor can leave ``det`` only through
       the photocurrent.
     - Blocks the loops' start-up
     - Three remedies tried first each disturbed normal frames or left
       ``det`` lifted. The power-up clear of LR5 closes it (design notes,
       Start-up after the supply ramp). A downward step of ``vdet`` with the
       detector common is recovered within the next frame.
     - ``startup`` bench, own rows ``startup_low``, ``startup_mid`` and
       ``startup_high`` at every corner
     - Closed by LR5
   * - LR2
     - The amplifier part of the noise is 1191 e at 0.26 uW a pixel, and even
       the whole 167 nA of a 0.3 uW pixel in the input device would leave
       about 330 e, which with reset kTC exceeds 400 e.
     - Noise row out of reach at the power limit
     - The locked row carries its three attempt records, the third with the
       analysis, and stays printed as unmet with its best figure.
     - ``noise`` bench; ``make noise-power``, whose record the datasheet
       gives
     - Open, out of reach, 1298 e at tt
   * - LR3
     - The column bleed departs from a purely dynamic discharge and raises
       the read part of the noise from 177 e to 396 e.
     - Documentation
     - The bleed is kept, since without it the sample moved 5.4 mV. Its cost
       goes into the note on changes from the published circuit.
     - The datasheet, Changes from the published circuit
     - Closed
   * - LR4
     - Periodic clocks were written out period by period, and two benches
       copied the row's line loads by hand.
     - Style
     - Clocks are pulse trains with a period (the standard frame, the swing
       and the core decks), and the line sections are one subcircuit,
       ``global_line``, that the row and the loop and mirror benches share.
     - Reading the decks
     - Closed
   * - LR5
     - Start-up still open on the drawn core: 28 to 30 % of full scale lost
       at 2.5 nA in the first frame, a negative signal at 0.5 nA, ``det``
       7 to 34 mV above ``vdet`` at the first reset-level read.
     - Blocks the start-up rows and the release
     - A power-up clear on a new input ``clr_b``: ``det`` held at ``vdet``
       and ``out`` at a preset level of a pixel at about 0.7 nA, x joined to
       the mirror line, the bleed line boosted, and the ``ibias`` units
       halved in length. The bleed line's decoupling was doubled, half of it
       to vss, once the first CI run with the clear lost the output swing at
       the cold corners (design notes, Bleed line kicked again at 80 nA).
       Normal frames at tt move by at most 0.098 % of full scale (design
       notes, Power-up clear).
     - ``startup`` bench, own rows ``startup_low``, ``startup_mid`` and
       ``startup_high``; frame bench with and without the clear
     - Closed: in the sign-off run the first frame is within 0.31 % at
       0.625 nA, 0.26 % at 1.25 and 2 nA and 0.28 % at 5 nA after ramps of
       1 us, 10 us and 1 ms, every corner met; on mismatch samples see LR11
   * - LR6
     - Only two of the eight pixels are drawn, at a pitch of 88 um, while the
       row's line loads are estimated for a 30 um pitch. An integrator gets
       no layout of the IP, and the common-mode loop, the bleed line and the
       clock lines are judged on loads that no drawing backs.
     - The IP has no drawn view, and the row's figures rest on an estimate
     - The whole row drawn by one script at a pitch near 30 um, extracted,
       with its estimated line loads taken out of its schematic and every row
       bench on the extracted row. The column discharge and the gap beside
       the deep n-well are where the width is won.
     - A configuration of kind analog for the drawn row, and the row
       configuration on the extracted row
     - Closed: the row is drawn at a 30 um pitch, 40,816 um2 (345.5 um by
       118.1 um), with no DRC error and an LVS match; its global lines carry
       42 to 57 fF of extracted wiring (88 fF on ``sel``); every row met on
       the extracted leaves is met on the extracted row at every corner in
       the CI run of commit e5d10bf (datasheet, Layout and Results)
   * - LR7
     - The detector-bias spread rose from 0.76 to 0.96 mV^2 with the lead
       capacitor, and the cause was not shown.
     - Documentation
     - Mismatch draws: on the schematic at the same 30 seeds the spread is
       1.130 mV^2 with the capacitor, 0.985 mV^2 without it, and 1.130 mV^2
       with the capacitor shrunk to 1 um by 1 um, which keeps the instance
       and its place in the draw order but not its capacitance (design
       notes, Spread after the lead capacitor).
     - ``signoff sim signoff/row.toml spread --corner tt --schematic`` on the
       three variants
     - Closed
   * - LR8
     - The noise figure integrates from 1 Hz, flicker puts about half the
       amplifier part below 100 Hz, and no document named the band or the
       total for a correlated double read.
     - Documentation
     - The noise bench prints the amplifier part by decade and below 100 Hz,
       and the total for a correlated double read (reset kTC cancelled, two
       reads). The datasheet gives both readings; the row keeps one read
       with kTC.
     - ``noise`` bench, ``amplifier_decade_*_e``,
       ``amplifier_below_100hz_e``, ``correlated_double_read_e``
     - Closed: at tt in the same run the amplifier part is 1193 e, 551 e
       of it below 100 Hz, and the correlated double read gives 1332 e
       against 1298 e for one read with kTC
   * - LR9
     - ``make`` fails on a fresh clone, because the ``frame`` target and the
       other simulating targets outside CI do not build the layouts that the
       row benches simulate.
     - The README's main command fails
     - Every target that simulates (``frame``, ``crossings``, ``transfer``,
       ``noise-power``) depends on ``layout``.
     - ``make`` on a fresh clone
     - Closed: ``make`` on a fresh clone (2026-12-22) built the layouts and
       printed the frame at tt, function error 0.497 %
   * - LR10
     - The datasheet stated ``vdet`` from 0.25 to 0.5 V with the offset within
       1.4 mV, while at 0.25 V the offset reaches 4.4 mV at fs_cold, a dark
       current of 0.44 nA.
     - Documentation
     - The datasheet gives the offset and its dark signal at 0.25, 0.42 and
       0.5 V at every corner, and the range within which the offset stays
       within 1 mV. A level shift that tracks ``vdet`` would widen that
       range and is not built.
     - ``signoff sim signoff/row.toml efficiency --at vdet_bias=0.25,0.5``
       at the five corners
     - Closed: within 1 mV at every corner from about 0.39 to 0.43 V, and
       up to +4.36 mV (fs_cold, 0.25 V) and -1.57 mV (sf_cold, 0.5 V) at the
       ends of the range, as the datasheet states
   * - LR11
     - ``startup_low_mismatch`` at ff_hot after a 1 us ramp, sample 3: when
       ``rst_b`` is first released, 12 us after the clear, ``det`` of the
       pixel at 0.625 nA has settled, but its ``out`` is 18 mV above its own
       level (9 mV on the nominal part) and falls with a time constant near
       18 us, so the Miller capacitor carries 1.50 % into the first frame.
       Three samples are few for a row on mismatch.
     - Blocks the release
     - The first release of ``rst_b`` comes 48 us after the clear's release,
       and the row runs on eight samples. On eight samples at 12, 30 and
       48 us of settling the pixel at 0.625 nA read 0.995 to 1.499 %, 0.137
       to 0.362 % and 0.010 to 0.125 % (design notes, First frame on
       mismatched parts).
     - ``startup_low_mismatch``, eight samples at ff_hot after a 1 us ramp
     - Closed: 0.56 % (sample 6) at worst of the eight samples in the sign-off run
   * - LR12
     - The noise-against-power and transfer records were made before the
       clear: the noise record gives 0.258 uW at 20 nA, against 0.271 uW in
       the sign-off run.
     - Documentation
     - Both records were made again on the committed design, and each names
       its commit.
     - ``make noise-power``, ``make transfer``
     - Closed: the noise record (commit 878a3deafbb5) gives 0.257 uW and 1298 e at 20 nA, and the transfer record (commit 551f162d8e84) a gain of 0.143 V/nA at tt
   * - LR13
     - The bleed bias went from 20 to 80 nA in every frame for the start-up,
       13.5 nW a pixel, while a booster already serves the clear.
     - Margin
     - With 48 us of settling the bias is back at one unit of 20 nA and the
       booster still serves the clear (design notes, Bleed bias back at
       20 nA).
     - ``power_per_pixel``, ``output_swing``, ``column_settling_both``
     - Closed: 0.257 uW a pixel at tt, linear swing 0.88 V and settling within 0.57 mV at ss_cold in the sign-off run
   * - LR14
     - An imager stacks these rows on shared columns, but each row's column
       bleeds (320 nA each) are biased in every frame, selected or not. With
       ideal sinks for the bleeds of 15 more rows the reset level at tt drops
       by 172 mV and the signal by 2.5 %, with 119 more rows by 490 mV and
       7.0 %.
     - The row cannot be used in an array that shares its columns
     - A switch on ``sel`` in series with each column bleed, on the column
       side, so that only the selected row bleeds its columns. The bleed
       line stays biased. The datasheet gives an unselected row's load on a
       column and the rows that a column allows.
     - Own row ``shared_column_signal`` (a second row on the same columns,
       integrating and read between the reads of the first), fault
       ``bleed_switch_closed``, ``column_load`` bench
     - Closed: 0.012 % at worst (ff_hot) in the sign-off run, and the fault with every switch closed reads 0.26 to 0.43 %
   * - LR15
     - First-frame, over-range and settling claims held only for an ideal
       ``ibias`` sink, a pixel back at 2.5 nA and the ``swing`` deck's reads.
     - Documentation
     - Datasheet and README state those conditions.
     - Decks the project does not hold, extracted row
     - Closed
   * - LR16
     - First-frame claims also need a bare ``ibias`` pin: 2 pF slows the bias
       line.
     - Documentation
     - Datasheet and README state it.
     - Decks the project does not hold, extracted row
     - Closed
   * - CR1
     - A detector shorted to ground through 1 kOhm during the clear pulls its
       ``det`` and the ``vdet`` line down, its MP takes the tail current and
       pushes it into the preset line through its transmission gate, and the
       other pixels lose 12 % (0.625 nA) and 20 % (5 nA) in the first frame
       and 4.7 % in the second. A leak of 10, 30 and 100 kOhm costs 1.3, 0.7
       and 0.3 %.
     - Degrades the defect tolerance of the first frames
     - Not fixed. With the preset held by an ideal source the other pixels
       stay within 0.6 % even with the short, and behind 20 kOhm within
       0.6 % too, so a preset that can sink about 0.6 uA would fix it. That
       needs a push-pull follower with some microamperes of quiescent
       current during the clear, and a bias for its PMOS half that does not
       disturb the replica, which this work did not build. A longer
       ``det`` switch alone halves the loss at 5 nA only. The first frames
       with a shorted detector are no worse than without the clear, and the
       datasheet states the case.
     - Hand runs of the ``startup`` deck on the schematic with a 1 kOhm
       short on pixel 3
     - Open, stated in the datasheet
   * - CR2
     - The start-up rows sampled only 0.625 and 5 nA, while the least margin
       lies at 1.25 to 2 nA, which start furthest from the preset in time
       constants: -0.85 % at sf, 70 C, 1.62 V, ``vdet`` 0.5 V, and -0.98 % in
       one of six mismatch samples there.
     - Degrades margin
     - The ``startup`` bench now has pixels at 1.25 and 2 nA and an own row
       ``startup_mid``. The preset was later raised to the level of 0.7 nA
       (design notes, Preset level raised), and the datasheet now asks for
       12 us from the clear's release to the first release of ``rst_b``
       (Settling after the clear). The same case reads -0.71 % with 8 us
       and -0.36 % with 12 us on the extracted leaves.
     - Own row ``startup_mid`` at every corner
     - Closed: 0.26 % at worst (ff_hot, 1 ms ramp) in the sign-off run
   * - CR3
     - Breaking the timing costs more than 1 %: ``rst_b`` high during the
       clear (+2.5 % at 0.625 nA), the clear released with ``rst_b``
       (-2.7 % at 5 nA, +4.0 % at 20 nA), 4 us from the clear's release to
       the reset's (-1.0 % at 2.5 nA), a clear released at the end of the
       ramp (-1.35 % at 1.25 nA), no clear at all (-25 to -29 %), a 1 us
       glitch mid-frame (-8.4 % in that frame, the next within 0.01 %). The
       pin and its timing were written nowhere.
     - Documentation
     - The datasheet gives ``clr_b`` in the pin table, its timing in the frame
       timing, and the cost of each violation.
     - Reading the datasheet
     - Closed
   * - CR4
     - After the clear a dark pixel's ``out`` starts at the level of 0.625 nA
       and falls only logarithmically: the first frame reads +1.3 to +3.1 %
       at 0 nA over the corners and the ``vdet`` range, +1.65 % at 0.3125 nA,
       +2.5 % with an open detector, and a dark pixel at ff_hot still drifts
       in the fourth frame (32.0, 10.7, 8.0 and 7.2 mV).
     - Documentation, below the range
     - Stated in the datasheet. Before the clear the same pixels read
       -3.6 % and -9.9 %. With the preset later raised to the level of
       0.7 nA the first frame reads +1.8 to +3.1 % at 0 nA and +0.6 to
       +1.6 % at 0.3125 nA over the five corners (schematic).
     - Hand runs of the ``startup`` deck on the schematic
     - Closed
   * - SR1
     - With mismatch the first frame at 0.625 nA misses 1 % at ff_hot after
       a 1 us ramp with 12 us of settling: 1.50 % in one of three samples
       (0.997 % and 0.995 % in the others), while pixels at the same current
       in one sample spread by 0.4 to 0.9 %.
     - Degrades the first frame on real parts
     - Not fixed. One preset serves every pixel, while each pixel's own
       level moves with its mismatch, and a pixel at 0.625 nA settles from
       that offset with a time constant near 18 us. A longer settling helps
       only as that exponential. The case is an own row,
       ``startup_low_mismatch``, unmet and in ``signoff/pending``, and the
       datasheet states it.
     - ``startup_low_mismatch``, three samples at ff_hot after a 1 us ramp
     - Closed by LR11: 0.56 % at worst of eight samples in the sign-off run
   * - SR2
     - Without mismatch the margin is about 0.1 %: +0.89 % at ff_hot after a
       1 ms ramp with ``vdet`` at 0.5 V.
     - Degrades margin
     - Stated in the datasheet.
     - Hand run of the ``startup`` deck with 12 us of settling
     - Closed, stated
   * - SR3
     - The start-up rows ran after a 10 us ramp only, the ramp whose own
       disturbances offset the common error that the clear's release
       leaves (0.58 % at ff_hot against 0.81 % and 0.85 % after 1 us and
       1 ms ramps).
     - The rows hide the cases that hosts meet
     - The start-up rows run after ramps of 1 us, 10 us and 1 ms at every
       corner.
     - ``startup_low``, ``startup_mid``, ``startup_high``
     - Closed: 0.31 % at worst (ff_hot, 1 ms ramp) in the sign-off run
   * - SR4
     - A host built to the earlier 8 us of settling misses 1 % at ff_hot
       after ramps of 1 to 5 us (+1.14 to +1.24 %).
     - Change of the host interface
     - The datasheet gave 12 us and stated that it replaced 8 us, with the
       cost of 8 us. It now gives 48 us (LR11) with the cost of 12 us.
     - Reading the datasheet
     - Closed
   * - SR5
     - The datasheet quoted figures of the 8 us runs as those of 12 us.
     - Documentation
     - The start-up figures are taken from the sign-off run with 12 us.
     - Reading the datasheet
     - Closed
   * - RV1
     - The core bench read its bleed current in an operating point with
       ``sel`` low, where the new switch is open, and printed -0.012 nA, so
       the figure of IR2 measured nothing.
     - Bench measures the wrong thing
     - A second operating point selects the row and ends the reset, so the
       followers sit at the clamp and leave column 0 to its bleed.
     - ``settling`` bench of ``signoff/core.toml``, ``bleed_na``
     - Closed: 344.9 nA at tt, 334.8 to 345.6 nA at the other corners and 539 nA at ss_cold, in the sign-off run of the core
   * - RV2
     - A column now holds its level after ``sel`` falls, where the bleed
       used to drain it, so a read without ``dyrst`` before it reads the
       previous level, and ``dyrst`` takes the whole column charge, about
       1 pC with a peak of 287 uA a column at ss_cold, against 3.3 fC
       before. The benches hold vss ideal.
     - Host timing and supply noise
     - The datasheet makes ``dyrst`` before every ``sel`` a rule and states
       the charge and peak current. A check of one read for vss bounce on a
       real vss path belongs to the drawn row (LR6).
     - Reading the datasheet; the drawn row
     - Closed: on the row extracted with the resistance of its wires
       (``make resistance``, tt) the eight columns move by at most 0.50 mV
       over 450 to 550 ns, against 0.48 mV with capacitance only (design
       notes, Supply bounce in a read)
   * - RV3
     - Timing on shared columns was neither stated nor tested: the bench
       drove one ``dyrst`` for every row and never selected the second row,
       so it covered neither another row's read between the two reads of
       the first nor a ``dyrst`` of one row only.
     - Host timing
     - The datasheet gives the rules for rows that share columns. The second
       row in the bench has its own ``dyrst`` and ``sel`` and is read
       twice between the reads of the first, and its reset falls half a
       frame later.
     - ``shared_column`` bench
     - Closed: 0.012 % at worst (ff_hot) in the sign-off run, and the fault with every switch closed reads 0.26 to 0.43 %
   * - RV4
     - One second row cannot bound the array: at ff_hot the signal moved by
       0.0057 %, in proportion to the signal, which points at the second
       row's load on the settling rather than its leakage.
     - The row count had no measure
     - The rows that a column allows come from the ``column_load`` bench,
       from an unselected row's capacitance with the column wire against the
       1 pF that the swing, INL and settling rows use. The shared-column row
       keeps the second row's load and activity together, as a host meets
       them.
     - ``column_load`` bench, stretch rows ``shared_column_rows`` and
       ``unselected_row_capacitance``
     - Closed: 9.4 to 10.5 fF a row and 47 to 49 rows on a 1 pF column over the corners (``signoff sim signoff/row.toml column_load``, commit 551f162d8e84)
   * - RV5
     - At 20 nA each read kicks the bleed line further, so at the first
       sample at ss_cold the bleed carries 470 nA against 382 nA, and the
       core bench still topped the line up for 80 nA.
     - Bench measures the wrong thing; margin
     - The core bench tops the line up with 10.9 nA again. The swing, INL
       and settling rows hold with the larger current.
     - ``output_swing``, ``output_inl``, ``column_settling_both``,
       ``core_column_settling``
     - Closed: linear swing 0.88 V, INL 0.27 % and settling 0.57 mV at worst (ss_cold), core settling 0.68 mV (ss_cold), in the sign-off run
   * - RV6
     - The start-up change was not in the datasheet or in
       ``signoff/pending``, and its figures came from leaves drawn before the
       switch.
     - Documentation
     - The datasheet's power-up timing and start-up figures are those of the
       sign-off run on the redrawn leaves, and the mismatch row left
       ``signoff/pending`` once met.
     - Reading the datasheet
     - Closed
   * - RV7
     - The layout was behind the schematic: the column discharge had four
       ports, and ``sel`` did not reach it in the core.
     - The row benches would run a wrong netlist
     - The column discharge is redrawn with the switch in a row above its
       bleed, 26.1 um wide and 8.2 um tall, and ``sel`` reaches both column
       discharges in the core.
     - LVS and DRC in ``signoff/core.toml``
     - Closed: LVS match and no DRC error in the sign-off run of the core
   * - IR1
     - Once the leaves are drawn the row benches simulate the extracted
       leaves and kind models runs no LVS, so a leaf fault that patches only
       a schematic changes nothing that runs.
     - Fault could not be caught
     - The leaf fault patches the schematic and the layout script of
       ``sbdi_half`` alike and rebuilds the layout (``build = "make
       layout"``). A schematic-only slip is left to LVS in the core's
       configuration.
     - Fault ``half_miller_to_tail`` (``loop_stability``, 17 to 18 degrees
       at the five corners); fault ``pixel_off_mirror`` of
       ``signoff/core.toml``
     - Closed
   * - IR2
     - The core's tail feeds five of the row's eleven units, so its bench
       needs ``ibias`` at 5/11 of 20 nA, and the column bleeds, biased from
       ``ibias`` too, would fall from 320 nA to 145 nA.
     - Core bench measures the wrong thing
     - The core bench sinks 9.09 nA from ``ibias`` and feeds 10.9 nA into the
       labelled ``bleed`` line, so the bleed diode carries its row current of
       20 nA.
     - ``settling`` bench of ``signoff/core.toml``, which prints
       ``branch_na`` and ``bleed_na``
     - Closed, 81.5 nA a branch and 344.9 nA a bleed (column at 0.8 V) at tt, with the bleed read as RV1 asks
   * - IR3
     - The model's block run of one pixel with the shared half at the row's
       20 nA would put 220 nA in each branch and move the level shift, a dark
       error of about 1.2 % of full scale.
     - Model figure wrong
     - The pixel run sinks 4/11 of 20 nA (7.27 nA), so its four tail units
       carry 80 nA each, and prints that current. The frontend's run keeps
       the row's 320 nA bleed on its column.
     - ``model`` bench, which prints ``bias_na``
     - Closed, 7.27 nA
   * - IR4
     - The noise-against-power curve was to mark where 400 e is met, but
       reset and read alone exceed it at any ``ibias``.
     - Record would claim a point that does not exist
     - The record marks the floor of reset and read (485 to 587 e over the
       sweep) and where the amplifier part would meet it. In the sweep it
       never does, and power-law fits meet near 5 uW a pixel.
     - ``make noise-power``, record of noise against power
     - Closed
   * - IR5
     - A bench that fails on any unknown output cannot be written for real
       outputs in this Icarus, since ``$isunknown`` on a real misreads.
     - Bench could pass a dead model
     - The model starts every real output at NaN, and its bench tests
       ``y != y`` on the columns and keeps ``$isunknown`` for the clocks, one
       clock a call, since on a concatenation it read known bits as unknown.
     - ``model/sbdi_row_tb.sv`` in ``make test``, with a row that never
       writes its columns as a case that must fail
     - Closed
   * - IR6
     - The ``model`` bench's netlist holds only the cells of its ``cell``
       list, so once the row is drawn its row run would simulate the
       schematic row without line loads.
     - Model agreement measured on the wrong row
     - ``sbdi_row`` joins the model bench's ``cell`` list when it is drawn,
       and the probes of the row's lines move to the drawn nets.
     - ``model`` bench on the drawn row
     - Closed: ``sbdi_row`` is in the ``cell`` list, and the row run
       simulates the extracted row; the row fault changes the layout script
       too and fails ``model_agreement`` by 7.2 to 62.9 % over the corners
   * - IR7
     - A listed parent can hide its children's layouts, and the loop and
       mirror benches, which break a loop inside a pixel, cannot run on a
       flat drawn row.
     - Rows measured on the wrong netlist
     - The loop and mirror benches stay on the extracted leaves with line
       sections from the drawn row's extraction, and the ``cells.spice`` of
       the loop and frame decks shows which netlist each simulated.
     - The loop and frame decks' netlists once the row is drawn
     - Closed: with ``sbdi_row`` listed, the frame deck's ``cells.spice``
       holds the extracted row and the loop deck's the five extracted
       leaves, so no 'tool:' row was needed
   * - IR8
     - The start-up rows had no exit if a corner still missed, and a 1 ms
       ramp would have been read during the ramp.
     - Rows could not end
     - The ``startup`` deck derives its clear and its first frame from
       ``ramp``, and every corner and ramp is met.
     - ``startup_low``, ``startup_mid``, ``startup_high``
     - Closed
   * - IR9
     - One piece of work held a new circuit and the whole row's drawing and
       would have drawn the row before the clear changed its leaves.
     - Planning
     - The clear and its leaves came first; the shared columns and the
       settling came next, and the drawn row comes after them (LR6).
     - The order of the work
     - Closed
   * - IR10
     - A new pin changes the architecture and must reach the core, the
       model and the model's benches too.
     - Change of the interface
     - The clear was reviewed before it was drawn (CR1 to CR4), and
       ``clr_b`` reaches every instance of the row and its leaves. The bleed
       switch's ``sel`` pin on the column discharge was reviewed in the same
       way (RV1 to RV7) and reaches every instance.
     - LVS of the core; the benches that instantiate the leaves
     - Closed
   * - IR11
     - Running the mismatch row at every corner and ramp would be 120
       start-up runs, far past 30 minutes of CI.
     - CI time
     - The mismatch row runs at ff_hot after a 1 us ramp; the nominal
       start-up rows at every corner and ramp.
     - ``startup_low_mismatch``
     - Closed: ``.ci/run`` took 26 min 53 s on a clean clone of commit
       bbb5256, 1570 s of it the row configuration
   * - IR12
     - The three-attempt exit would have covered rows that are met, and a
       row that a longer settling reaches by construction.
     - Planning
     - The row must be met; attempts are recorded only if runs contradict
       the analysis. They did not.
     - ``startup_low_mismatch``
     - Closed
   * - IR13
     - A preset in every pixel would widen the leaves that the drawing of
       the row counts on, and a change on the schematic only would not be
       judged.
     - Layout
     - No leaf of the pixel changed. The changed leaves (the column
       discharge and the shared half) are drawn and pass LVS in the core's
       configuration, and the column discharge keeps its 26.1 um.
     - LVS in ``signoff/core.toml``
     - Closed
   * - IR14
     - A new settling time and a new circuit were to be drawn without
       review.
     - Planning
     - The settling, the bleed switch and the bleed bias were reviewed
       before they were drawn, which gave RV1 to RV7.
     - This table
     - Closed
   * - IR15
     - Records made in the middle of the work would be stale, and the table
       of timing violations came from hand runs that a new timing voids.
     - Documentation
     - The records were made on the committed design and name their
       commits; the violation table comes from named ``signoff sim`` runs
       with the new timing.
     - ``make noise-power``, ``make transfer``, the datasheet's power-up
       section
     - Closed
   * - IR16
     - The load of an unselected row named only its junctions and the
       select pair's leakage, but its discharge device and the new bleed
       switch sit on the column too.
     - Documentation
     - The ``column_load`` bench runs a whole unselected row, so its
       figures hold all three.
     - ``column_load`` bench
     - Closed
   * - IR17
     - Biasing only the selected row's bleed line would break met rows: its
       14 pF of decoupling could not be recharged at each read, and the
       clear uses the same line.
     - Design
     - The line stays biased and only each column's bleed path is switched,
       on ``sel``.
     - ``shared_column_signal``, the start-up rows
     - Closed
   * - IR18
     - The datasheet's load per row and number of rows had no bench.
     - Documentation
     - The ``column_load`` bench prints an unselected row's current across
       the column's range and its capacitance at every corner, and the rows
       whose load and wire fit within 1 pF.
     - ``column_load`` bench
     - Closed: 9.4 to 10.5 fF a row and 47 to 49 rows on a 1 pF column over the corners (``signoff sim signoff/row.toml column_load``, commit 551f162d8e84)
   * - IR19
     - The drawing of the row counts on the column discharge's width, and
       only the half and the frontend had a width bound.
     - Layout
     - The column discharge stays 26.1 um wide, and ``sel`` reaches it in
       the core's script.
     - LVS in ``signoff/core.toml``
     - Closed
   * - IR20
     - A fifth pin breaks the four-pin instances in three benches and the
       core, and the context of the row's planted fault.
     - Benches and faults
     - Every instance has the new pin, the patch of ``row_mirror_on_bleed``
       was rebuilt, and ``bleed_switch_closed`` holds every switch closed.
     - Faults ``row_mirror_on_bleed`` and ``bleed_switch_closed``
     - Closed: ``row_mirror_on_bleed`` reads 7.1 to 62.9 % on ``model_agreement`` and ``bleed_switch_closed`` 0.26 to 0.43 % on ``shared_column_signal``

The same reviewer could not reproduce the dead zone of a standard select gate
in a DC sweep. In the read itself, with the bleed at 320 nA and 500 ns to
settle, the standard pair gives a linear swing of 68 mV and an INL of 5.8 % at
ss_cold, against 0.91 V and 0.16 % with the low-threshold pair.

The reviewer of the bleed switch also ran the following on the schematic, with
the bleed bias still at 80 nA, and found no fault in them. With the second
row's reset asserted or released 200 ns before each sample, the signal moved by
50 uV and 45 uV (0.006 %) at ff_hot. The switch drops about 1 mV at 320 nA,
and the lowest sample at ss_cold is 0.070 V with and without it. The rising
edge of ``sel`` comes while the column sits at 0 V, and the falling edge after
the samples. With 48 us of settling the first frame at ff_hot was within
0.024, 0.073 and 0.047 % (0.625 nA, 1.25 and 2 nA, 5 nA) after a 1 us ramp with
``vdet`` at 0.25 V, and within 0.015, 0.076 and 0.058 % after a 1 ms ramp with
``vdet`` at 0.5 V, the case that read +0.89 % with 12 us. Nothing was run on
the extracted leaves, with more than one unselected row, or with a resistive
vss.
