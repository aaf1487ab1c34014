# TIA sink line too slow at power-up

## Failure

The eye bench at ff_hot stopped at 55 ns with "Timestep too small" on node IN (signoff run in the integration tree, schematic). At that time NS, the gate line of the two input sinks, was at 0.24 V against 0.84 V settled, so the sinks were off. The 7 uA photocurrent charged IN above VDD, the booster held M1's gate at ground, and the well diode at IN began to conduct.

## Cause

NS carried the gates of two sinks of 185 um2 each, about 3 pF, and was charged by a quarter of the 38.6 uA reference through a 4 to 1 PMOS mirror. It needed more than 200 ns to rise, longer than the 160 ns wait before the search.

## Fix

The PMOS mirror is 1 to 1, so NS is charged by 38.6 uA, and the sinks and the NS diode are at L = 2 um with a quarter of the gate area (46 um2 each). NS now carries under 1 pF. The two sinks still match to 0.38% sigma (30 mismatch samples at tt, tia_ac), inside the 0.5% that the offset budget asks. The TIA's outputs moved by under 2 mV at tt, ss_cold and ff_cold, and its current rose by 28 uA at tt. The eye bench then ran at ff_hot and tt.
