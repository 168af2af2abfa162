# needle-row

needle-row is the readout of one row of eight pixels of an uncooled thermal
imager, on SKY130 with the 1.8 V devices. Each pixel holds its detector at a
bias voltage with a share-buffered direct injection (SBDI) input, integrates
the detector current on a 0.5 pF MIM capacitor and drives its own 1 pF column
through a source follower. The reference half of every pixel's buffer
amplifier (tail source, reference input and mirror diode) is built once at the
row end and reaches the eight pixels through two global lines, `tail` and
`mirror`. Each column is discharged by a clocked device before it is read, so
there is no static column load.

```
 ibias vdet                   det0            det7
   |    |                      |                |
 +-+----+-------+   tail   +---+------+     +---+------+
 | sbdi_shared  |==========| pixel 0  | ... | pixel 7  |
 | tail, MPS,   |  mirror  | half +   |     | half +   |
 | MNS, shift   |==========| frontend |     | frontend |
 +------+-------+          +---+------+     +---+------+
        | bleed                |                |
 rst_b, sel -> row_clock -> sel_b               |
 dyrst -------------> column_discharge (x8)     |
                              col0   ...      col7 -> 1 pF each
```

The loop of a pixel runs from `det` through the PMOS input MP of
`sbdi_half` (the shared reference input MPS takes `vdet`) to `out`, which
drives the gate of the NMOS injection device in `sbdi_frontend`. The injection
device carries the detector current from the integration node, which a PMOS
reset has charged to vdd, into `det`. The circuits are hand-written SPICE in
`cells/`, one block a file.

## Results

Figures of `signoff run signoff/row.toml` on the schematic, run on
2026-12-21 over the five corners of the specification (tt; ss, 1.62 V, 0 C;
ff, 1.98 V, 70 C; sf and fs, 1.62 V, 0 C), with the worst corner named. No
block is drawn yet, so no figure is from an extracted layout, and the model
is not built.

| row | limit | figure | where |
|---|---|---|---|
| injection efficiency, 1 to 5 nA | 0.95 min | 0.989 | ff_hot |
| injection efficiency at 1 nA (stretch) | 0.95 min | 0.974 | ff_hot |
| detector-bias spread, pooled variance | 36 mV^2 max | 0.99 mV^2 | tt, 30 samples |
| linear output swing | 0.8 V min | 0.89 V | fs_cold |
| output INL | 1 % max | 0.27 % | sf_cold |
| column settling, 500 to 550 ns | 5 mV max | 0.91 mV | sf_cold |
| input-referred noise | 400 e max | 1288 e, missed | tt |
| power per pixel | 0.3 uW max | 0.257 uW | tt |
| function error, typical | 2 % max | 0.53 % | tt |
| function error, every corner | 2 % max | 0.79 % | ff_hot |
| loop phase margin, 0.5 to 10 nA | 45 deg min | 62.9 deg | fs_cold |
| model agreement | 1 % max | not built | |

Rows of the project's own, from the same run:

| row | limit | figure | where |
|---|---|---|---|
| efficiency on 30 mismatch samples | 0.95 min | 0.989 | tt |
| detector offset at 2.5 nA, vdet 0.42 V | +-1 mV | -0.92 mV | sf_cold |
| column settling, 450 or 550 ns | 5 mV max | 1.28 mV | sf_cold |
| common-mode loop phase margin | 45 deg min | 53.5 deg | fs_cold |
| shared mirror peaking | 1 dB max | 0 dB | every corner |
| over-range recovery | 1 % max | 0.47 % | ff_hot |
| over-range neighbours | 1 % max | 0.11 % | ff_hot |
| common-mode loop margin at 15 and 20 nA | 45 deg min | 23.9 deg, missed | fs_cold |

Everything not met or not built yet is listed in `signoff/pending`.

## Commands

```
make            # the standard frame at tt, printing each column's signal
make test       # the unit tests, then signoff run on every configuration in signoff/
```

`make` needs `PDK_ROOT` (with sky130A), ngspice, tclsh and signoff on the
path. `.ci/run` installs the Debian packages that the project uses and runs
`make test`.

## Sign-off

`signoff` is a tool that the project needs and does not contain. It runs the
benches in `benches/` at every corner and holds each figure to the locked rows
in `signoff/row.limits.toml`. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
is listed in `signoff/pending`.

## Layout of the project

| folder | contents |
|---|---|
| `cells/` | the blocks as SPICE subcircuits, leaves and parents |
| `benches/` | ngspice decks, one a row or group of rows |
| `tools/` | Tcl measurement code that the benches call after each run |
| `tests/` | tcltest tests of the measurement code, with their inputs in `tests/cases/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review and the design notes |
