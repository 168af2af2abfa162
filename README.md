# needle-row

needle-row is the readout of one row of eight pixels of an uncooled thermal
imager, on SKY130 with the 1.8 V devices. Each pixel holds its detector at a
bias voltage with a share-buffered direct injection (SBDI) input, integrates
the detector current on a 0.5 pF MIM capacitor and drives its own 1 pF column
through a source follower. The reference half of every pixel's buffer
amplifier (tail source, reference input and mirror diode) is built once at the
row end and reaches the eight pixels through two global lines, `tail` and
`mirror`. Each column is discharged by a clocked device before it is read and
bled only while its row is selected, so rows can share columns.

```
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
                              col0   ...      col7 -> 1 pF each
```

The loop of a pixel runs from `det` through the PMOS input MP of
`sbdi_half` (the shared reference input MPS takes `vdet`) to `out`, which
drives the gate of the NMOS injection device in `sbdi_frontend`. The injection
device carries the detector current from the integration node, which a PMOS
reset has charged to vdd, into `det`. A power-up clear from the host
(`clr_b`, asserted low) holds every `det` at `vdet` and every `out` at a
preset level while the supply comes up, so that the first frame after
power-up is valid with the `ibias` source and the bare pin that the start-up
results below ask for. The circuits are hand-written SPICE in `cells/`, one
block a file.

## Results

Figures of `signoff run` on `signoff/row.toml`, `signoff/drawn_row.toml` and
`signoff/core.toml`, run by `.ci/run` on a clean clone of commit e5d10bf on 2026-12-23 (11 min 42 s in all), over the five corners of the specification (tt;
ss, 1.62 V, 0 C; ff, 1.98 V, 70 C; sf and fs, 1.62 V, 0 C). Every bench that
holds the row simulates the whole drawn row as extracted (capacitance only).
The loop and mirror benches break a pixel's loop inside the pixel, so they
simulate the extracted leaves with line sections that carry the drawn row's
extracted line wiring. The model's parameters come from block runs on the
extracted leaves, and the model is compared with the extracted row.

| row | limit | tt | worst | where | netlist |
|---|---|---|---|---|---|
| injection efficiency, 1 to 5 nA | 0.95 min | 0.990 | 0.989 | ff_hot | extracted row |
| injection efficiency at 1 nA (stretch) | 0.95 min | 0.977 | 0.975 | ff_hot | extracted row |
| detector-bias spread, pooled variance | 36 mV^2 max | 0.91 mV^2 | | tt, 30 samples | extracted row |
| linear output swing | 0.8 V min | 0.98 V | 0.88 V | ss_cold | extracted row |
| output INL | 1 % max | 0.14 % | 0.25 % | ss_cold | extracted row |
| column settling, 500 to 550 ns | 5 mV max | 0.22 mV | 0.35 mV | ff_hot | extracted row |
| input-referred noise | 400 e max | 1298 e, missed (out of reach) | | tt | extracted row |
| power per pixel | 0.3 uW max | 0.258 uW | | tt | extracted row |
| function error, typical | 2 % max | 0.43 % | | tt | extracted row |
| function error, every corner | 2 % max | 0.43 % | 0.62 % | ff_hot | extracted row |
| loop phase margin, 0.5 to 10 nA | 45 deg min | 64.9 deg | 64.2 deg | sf_cold | extracted leaves, drawn line loads |
| model agreement | 1 % max | 0.26 % | 0.39 % | ff_hot | model against extracted row |

Rows of the project's own, from the same runs:

| row | limit | tt | worst | where | netlist |
|---|---|---|---|---|---|
| efficiency on 30 mismatch samples | 0.95 min | | 0.989 | tt, 30 samples | extracted row |
| detector offset at 2.5 nA, vdet 0.42 V | +-1 mV | -0.26 mV | -0.50 mV | ff_hot | extracted row |
| column settling, 450 or 550 ns | 5 mV max | 0.48 mV | 0.54 mV | ss_cold | extracted row |
| common-mode loop phase margin | 45 deg min | 62.5 deg | 62.2 deg | fs_cold | extracted leaves, drawn line loads |
| shared mirror peaking | 1 dB max | 0 dB | 0 dB | every corner | extracted leaves, drawn line loads |
| recovery after four times full scale, pixel back at 2.5 nA | 1 % max | 0.11 % | 0.33 % | ff_hot | extracted row |
| over-range neighbours | 1 % max | 0.07 % | 0.09 % | sf_cold | extracted row |
| common-mode loop margin at 15 and 20 nA | 45 deg min | 50.2 deg | 49.1 deg | ff_hot | extracted leaves, drawn line loads |
| first frame after power-up, 0.625 nA, ramps of 1 us to 1 ms, ideal ibias source, bare pin | 1 % max | 0.22 % | 0.30 % | ff_hot, 1 ms | extracted row |
| first frame after power-up, 1.25 and 2 nA, ideal ibias source, bare pin | 1 % max | 0.24 % | 0.24 % | tt, 10 us | extracted row |
| first frame after power-up, 5 nA, ideal ibias source, bare pin | 1 % max | 0.20 % | 0.25 % | ff_hot, 1 ms | extracted row |
| first frame at 0.625 nA on eight mismatch samples, ideal ibias source, bare pin | 1 % max | | 0.47 % | ff_hot, 1 us, sample 1 | extracted row |
| signal change with a second row on the columns | 0.1 % max | 0.0006 % | 0.012 % | ff_hot | extracted row |
| rows on one column (stretch) | 32 min | 39 | 38 | fs_cold | extracted row |
| capacitance of an unselected row on a column (stretch) | 21 fF max | 15.3 fF | 16.2 fF | fs_cold | extracted row |
| drawn row column settling, 450 or 550 ns | 5 mV max | 0.48 mV | 0.54 mV | ss_cold | extracted row |
| core column settling, 450 or 550 ns (drawn core) | 5 mV max | 0.60 mV | 0.68 mV | ss_cold | extracted core |

The whole row is drawn at a 30 um pixel pitch and covers 40,816 um2 (345.5 um
by 118.1 um). It has no DRC error in the kit's KLayout deck or in Magic's full
rules and matches its schematic in LVS (157 devices, 24 ports). The drawn core
(shared half, pixels 0 and 1, their column discharges and the row clock), the
specification's core, passes the same checks (59 devices, 12 ports, 24,389
um2). Its planted fault, pixel 1 left off the mirror line, is caught by LVS.
The row configuration carries three planted circuit faults, each in a
schematic and its layout script alike: the Miller capacitor of `sbdi_half`
returned to `tail`, caught by `loop_stability`, pixel 5's mirror gate taken
from the bleed line, caught by `model_agreement`, and the bleed switches of
every column discharge held closed, caught by `shared_column_signal`. An
unselected row loads a column with 15.1 to 16.2 fF over the corners, so a 1 pF
column allows 38 rows with the wire of the drawn row's height; the IP is
stated for 32 (datasheet, Rows that share columns).

Each block's shortest bench was also run at the corner crossings (ff and ss at
70 C and 1.62 V, and the passives set against the transistors), and every row
met at the corners is met there. The power at ff with high passives,
0.313 uW, is over 0.3 uW; the specification gives power at tt only (design
notes, Corner crossings).

With the power-up clear held for its time, 48 us of settling before the
first reset and an `ibias` source that already sinks 20 nA when the ramp
starts and can pull the pin below vss, on a pin with no capacitance beyond
the row's own (the start-up runs have the ideal source alone on the pin), the
first frame after power-up is within 0.30 % of the settled frames at every
corner after ramps of 1 us to 1 ms, and within 0.47 % on eight mismatch
samples at ff_hot. With a sink that cannot pull the pin below vss (a current
mirror, for example), the first two frames after a ramp of 1 us or 10 us fail
the 1 % at tt, ss_cold, sf_cold and fs_cold. With 2 pF on the pin, the first
frame after a 10 us ramp fails the 1 % at tt even with the ideal source
(datasheet, Start-up).

A pixel that comes back from four times full scale to 1 nA or below, or a row
that comes back from a uniform frame over range, fails the 1 % in its next
frame and reads high (datasheet, Changes from the published circuit). The
linear swing, the INL and the column settling are taken with a read every
4 us in one long frame, and the two reads of the standard frame move more than
these settling figures (datasheet, Column settling). Everything not met is
listed in `signoff/pending` with its best figure. The datasheet, `doc/datasheet.rst`, gives the pins, the operating
conditions, the frame timing with the power-up sequence, these results with their curves, the noise
against power and the changes from the published circuit.

![the drawn row](doc/figures/row_layout.png)

## Commands

```
make              # the standard frame at tt, printing each column's signal
make layout       # the five leaves, the core and the row, drawn by Magic into build/layout
make test         # the unit tests and the model's bench, the layout, then signoff run on every configuration in signoff/
make crossings    # outside CI: each block's shortest bench at the corner crossings
make resistance   # outside CI: the drawn row's eight columns read with the resistance of its wires
make transfer     # outside CI: the model's transfer from 0 to 6 nA at every corner, into doc/records
make noise-power  # outside CI: noise and power at tt against ibias, into doc/records
```

`make` needs `PDK_ROOT` (with sky130A), ngspice, tclsh, Magic, Icarus Verilog
(iverilog and vvp) and signoff on the path. `.ci/run` installs the Debian
packages that the project uses and runs `make test`. The datasheet's plots are
made by `python3 doc/figures/plots.py` (matplotlib and numpy) from the outputs
of `signoff run signoff/row.toml` and the noise record, and the picture of the
core and the row by `$PYTHON_EXE doc/figures/layouts.py` after `make layout`.

## Sign-off

`signoff` is a tool that the project needs and does not contain. It runs the
benches in `benches/` at every corner and holds each figure to the locked rows
in `signoff/row.limits.toml` (`signoff/row.toml`, kind models). The drawn
core and the drawn row have their own configurations, `signoff/core.toml`
and `signoff/drawn_row.toml` (kind analog), with DRC, LVS, extraction and the
column settling of their columns. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
is listed in `signoff/pending`.

## Layout of the project

| folder | contents |
|---|---|
| `cells/` | the blocks as SPICE subcircuits, leaves and parents |
| `layout/` | a Magic script for each leaf, and one each that places the core and the row |
| `benches/` | ngspice decks, one a row or group of rows |
| `model/` | the real-number SystemVerilog model of the row, the standard frame's clocks and the model's own bench |
| `tools/` | Tcl measurement code that the benches call after each run, the model bench's command and the record scripts |
| `tests/` | tcltest tests of the measurement code, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `crossings/` | the configuration with the passives set against the transistors, for `make crossings` |
| `resistance/` | the drawn row's configuration with the resistance of its wires, for `make resistance` |
| `doc/` | the datasheet, the design review, the design notes, the noise attempt records, the plots and their script, and the records of the make targets in `doc/records/` |
