# Second-pair tail headroom at ss_cold

## Failure

With the X loads at 1.2 kOhm and the second pair at W = 40 um, the second-pair tail sat at 0.15 V at ss_cold, below the 0.2 V floor (la_ac, schematic, ss_cold).

## Cause

X sat 0.58 V below VDD at ss_cold, where VDD is 1.62 V, resistance is high and V_GS of the second pair is largest, so X was at 1.04 V.

## Fix

The X loads were shortened to 0.97 kOhm and the second pair widened to W = 60 um for a lower V_GS. The feedback resistor was raised from 4.4 to 5.8 kOhm to restore the gain. The second-pair tails now keep 0.24 V at ss_cold and 0.26 V at ss_hot.
