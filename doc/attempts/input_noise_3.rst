Input noise, attempt 3: more tail current, and the analysis
============================================================

Change. The tail source raised from 44 to 50 fingers of the bias reference,
about 1000 nA, which spends most of the power left under the limit.

Figure. 1264 e at tt (amplifier 1165 e, read 399 e) at 0.283 uW a pixel,
against 1288 e at 0.257 uW. Not adopted, because a 2 % gain does not justify
taking the power within 6 % of its limit. This is the best figure of the
three attempts.

Command: ``signoff sim signoff/row.toml noise --corner tt`` and
``signoff sim signoff/row.toml frame --corner tt`` for the power, on the
schematic, run on 2026-12-21.

Analysis
--------

The loop impresses the amplifier's input noise on ``det``, and the 10 Mohm
shunt turns it into a current that is integrated for 80 us. That part falls
only as the square root of the branch current. The input device MP alone
gives 475 e at its 80 nA, because the kit's pfet has a weak-inversion slope
factor near 2.1, which lowers its transconductance for a given current. A
pixel at the 0.3 uW limit has about 167 nA to spend, and even the whole of it
in the input device, with a noiseless mirror, would leave about 330 e. Reset
kTC (286 e) alone then brings the sum to about 440 e, above the 400 e limit,
before the read part (396 e with the column bleed) is counted. The reset part
and the read part together set a floor near 490 e at any amplifier current.

The row is therefore out of reach at 0.3 uW with these devices and this read
path. It stays printed as unmet with its best figure, and the limit stays
400 e.
