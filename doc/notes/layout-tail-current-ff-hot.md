# LA current above 6 mA at ff_hot on the extraction

## Failure

la_ac, run with the drawn limiting_amp, gives la_current_ma = 6.16 at ff_hot against 5.85 on the schematic, above the 6 mA of la_supply_current. The other corners are 5.66 (tt, both), 5.05 and 5.35 (ss_cold), 5.27 and 5.49 (ss_hot), and 5.94 and 5.56 (ff_cold), extracted and schematic. The runs used a copy of la_ac without the cn_scale parameter (doc/notes/layout-extracted-benches.md).

## Cause

The schematic writes each tail as one device of nf 100 or 200 at W = nf, and the layout extracts as separate 1 um fingers, the NB diode's own unit. The kit's process corners shift the two forms differently. At the same bias (0.75 V gate, 0.5 V drain) one device of w 100, nf 100 carries the same current per finger as a single 1 um finger at tt, 6.1% less at ff_hot and 7.6% more at ss_hot (single-device runs). The drawn tails therefore track the diode at every corner, and at ff_hot their higher V_DS than the diode's lifts them 3% over the 6 mA ratio.

## Fix

The tails are 96 and 192 fingers instead of 100 and 200, drawn in eight rows of 18 two-finger units, and the first tail row moved up by one row pitch to keep the input pair within 15 um of a substrate tap (LU.2). The LA draws 5.92 mA at ff_hot on the extraction (la_ac), and the least tail margin in the chain is 86 mV at ss_hot (ac, extracted LA).
