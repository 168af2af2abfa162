Input noise, attempt 2: series-stacked mirror units
===================================================

Change. Each mirror unit (MN, and the three reference units of the shared
half) made of three nfet_01v8 of 0.42 um by 20 um in series, nearer strong
inversion, with the shared mirror a plain diode, because its gate then sits
near the pixels' ``out`` and no level shift is needed.

Figure. 943 e at tt (amplifier 807 e, reset 286 e, read 396 e), against
1288 e as built. The detector offset stayed within 0.4 mV at four corners, but
the common-mode loop fell to 44 degrees at tt and 40 degrees at fs_cold, and
the operating point did not converge at ss_cold. With two devices in series
and the Miller capacitor doubled the amplifier part was 955 e. Not adopted,
because the row then misses its stability rows and does not bias at one
corner.

Command: ``signoff sim signoff/row.toml noise --corner tt`` on the schematic,
run on 2026-12-21, with ``loop`` and ``efficiency`` at the corners named.
