# LA input capacitance over budget

## Failure

The first input pair, 20 um a side at L = 0.15 um, gave 35.7 fF a side at the LA input against a budget of 25 fF including wire (la_ac, schematic, tt).

## Cause

Besides the gate capacitance, the gate-drain overlap is multiplied by the gain to X, and the pair was wider than its current needed.

## Fix

The pair is 12 um a side (two 6 um halves for ABBA) at 0.47 mA a side. The input capacitance is 20.1 to 21.1 fF a side over the five corners, and the LA gain at tt stays at 30.3 dB.
