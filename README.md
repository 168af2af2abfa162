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
power-up is valid. The circuits are hand-written SPICE in `cells/`, one block
a file.

## Results

Figures of `signoff run signoff/row.toml` and `signoff run signoff/core.toml`,
run by `.ci/run` on a clean clone of commit bbb5256 on 2026-12-22 (26 min 53 s in all) over the five corners of the specification (tt; ss, 1.62 V,
0 C; ff, 1.98 V, 70 C; sf and fs, 1.62 V, 0 C). Every row of the row
configuration simulates the five leaves as extracted from their layout
(capacitance only), inside the schematic parents `sbdi_pixel` and `sbdi_row`,
which keep the estimated loads of the row's global and clock lines. The core's
row simulates the whole drawn core as extracted. The model agreement compares
the real-number model, whose parameters come from block runs on the extracted
leaves, with the row on the extracted leaves.

| row | limit | tt | worst | where | netlist |
|---|---|---|---|---|---|
| injection efficiency, 1 to 5 nA | 0.95 min | 0.990 | 0.989 | ff_hot | extracted leaves |
| injection efficiency at 1 nA (stretch) | 0.95 min | 0.977 | 0.975 | ff_hot | extracted leaves |
| detector-bias spread, pooled variance | 36 mV^2 max | 1.00 mV^2 | | tt, 30 samples | extracted leaves |
| linear output swing | 0.8 V min | 0.98 V | 0.88 V | ss_cold | extracted leaves |
| output INL | 1 % max | 0.15 % | 0.27 % | ss_cold | extracted leaves |
| column settling, 500 to 550 ns | 5 mV max | 0.26 mV | 0.32 mV | ff_hot | extracted leaves |
| input-referred noise | 400 e max | 1298 e, missed (out of reach) | | tt | extracted leaves |
| power per pixel | 0.3 uW max | 0.257 uW | | tt | extracted leaves |
| function error, typical | 2 % max | 0.43 % | | tt | extracted leaves |
| function error, every corner | 2 % max | 0.43 % | 0.62 % | ff_hot | extracted leaves |
| loop phase margin, 0.5 to 10 nA | 45 deg min | 64.9 deg | 64.2 deg | sf_cold | extracted leaves |
| model agreement | 1 % max | 0.28 % | 0.42 % | ff_hot | model against extracted leaves |

Rows of the project's own, from the same runs:

| row | limit | tt | worst | where | netlist |
|---|---|---|---|---|---|
| efficiency on 30 mismatch samples | 0.95 min | | 0.989 | tt, 30 samples | extracted leaves |
| detector offset at 2.5 nA, vdet 0.42 V | +-1 mV | -0.28 mV | -0.52 mV | ff_hot | extracted leaves |
| column settling, 450 or 550 ns | 5 mV max | 0.54 mV | 0.57 mV | ss_cold | extracted leaves |
| common-mode loop phase margin | 45 deg min | 62.6 deg | 62.2 deg | fs_cold | extracted leaves |
| shared mirror peaking | 1 dB max | 0 dB | 0 dB | every corner | extracted leaves |
| over-range recovery | 1 % max | 0.14 % | 0.37 % | ff_hot | extracted leaves |
| over-range neighbours | 1 % max | 0.05 % | 0.06 % | ff_hot | extracted leaves |
| common-mode loop margin at 15 and 20 nA | 45 deg min | 50.2 deg | 49.1 deg | ff_hot | extracted leaves |
| first frame after power-up, 0.625 nA, ramps of 1 us to 1 ms | 1 % max | 0.15 % | 0.31 % | ff_hot, 1 ms | extracted leaves |
| first frame after power-up, 1.25 and 2 nA | 1 % max | 0.19 % | 0.26 % | ff_hot, 1 ms | extracted leaves |
| first frame after power-up, 5 nA | 1 % max | 0.17 % | 0.28 % | ff_hot, 1 ms | extracted leaves |
| first frame at 0.625 nA on eight mismatch samples | 1 % max | | 0.56 % | ff_hot, 1 us, sample 6 | extracted leaves |
| signal change with a second row on the columns | 0.1 % max | 0.0003 % | 0.012 % | ff_hot | extracted leaves |
| core column settling, 450 or 550 ns (drawn core) | 5 mV max | 0.60 mV | 0.68 mV | ss_cold | extracted core |

The drawn core (shared half, pixels 0 and 1, their column discharges and the
row clock) has no DRC error in the kit's KLayout deck or in Magic's full rules,
matches its schematic in LVS (59 devices, 12 ports) and covers 24,389 um2
(280 um by 87 um). Its planted fault, pixel 1 left off the mirror line, is
caught by LVS. The row configuration carries three planted circuit faults: the
Miller capacitor of `sbdi_half` returned to `tail` in its schematic and its
layout script, caught by `loop_stability`, pixel 5's mirror gate taken from
the bleed line in `sbdi_row`, caught by `model_agreement`, and the bleed
switches of every row held closed, caught by `shared_column_signal`.
An unselected row loads a column with 9.4 to 10.5 fF over the corners, so a
1 pF column allows 47 rows with the wire of the drawn core's height; the IP is
stated for 32 (datasheet, Rows that share columns).

Each block's shortest bench was also run at the corner crossings (ff and ss at
70 C and 1.62 V, and the passives set against the transistors), and every row
met at the corners is met there. The power at ff with high passives,
0.312 uW, is over 0.3 uW; the specification gives power at tt only (design
notes, Corner crossings).

With the power-up clear held for its time and 48 us of settling before the
first reset, the first frame after power-up is within 0.31 % of the settled
frames at every corner after ramps of 1 us to 1 ms, and within 0.56 % on eight
mismatch samples at ff_hot (datasheet, Start-up). Everything not met is listed
in `signoff/pending` with its best figure. The datasheet, `doc/datasheet.rst`, gives the pins, the operating
conditions, the frame timing with the power-up sequence, these results with their curves, the noise
against power and the changes from the published circuit.

![the drawn core](doc/figures/core_layout.png)

## Commands

```
make              # the standard frame at tt, printing each column's signal
make layout       # the five leaves and the core, drawn by Magic into build/layout
make test         # the unit tests and the model's bench, the layout, then signoff run on every configuration in signoff/
make crossings    # outside CI: each block's shortest bench at the corner crossings
make transfer     # outside CI: the model's transfer from 0 to 6 nA at every corner, into doc/records
make noise-power  # outside CI: noise and power at tt against ibias, into doc/records
```

`make` needs `PDK_ROOT` (with sky130A), ngspice, tclsh, Magic, Icarus Verilog
(iverilog and vvp) and signoff on the path. `.ci/run` installs the Debian
packages that the project uses and runs `make test`. The datasheet's plots are
made by `python3 doc/figures/plots.py` (matplotlib and numpy) from the outputs
of `signoff run signoff/row.toml` and the noise record, and the picture of the
core by `$PYTHON_EXE doc/figures/core_layout.py` after `make layout`.

## Sign-off

`signoff` is a tool that the project needs and does not contain. It runs the
benches in `benches/` at every corner and holds each figure to the locked rows
in `signoff/row.limits.toml` (`signoff/row.toml`, kind models). The drawn
core has its own configuration, `signoff/core.toml` (kind analog), with DRC,
LVS, extraction and the column settling of its two pixels. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
is listed in `signoff/pending`.

## Layout of the project

| folder | contents |
|---|---|
| `cells/` | the blocks as SPICE subcircuits, leaves and parents |
| `layout/` | a Magic script for each leaf and one that places the core |
| `benches/` | ngspice decks, one a row or group of rows |
| `model/` | the real-number SystemVerilog model of the row, the standard frame's clocks and the model's own bench |
| `tools/` | Tcl measurement code that the benches call after each run, the model bench's command and the record scripts |
| `tests/` | tcltest tests of the measurement code, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `crossings/` | the configuration with the passives set against the transistors, for `make crossings` |
| `doc/` | the datasheet, the design review, the design notes, the noise attempt records, the plots and their script, and the records of the make targets in `doc/records/` |
