# la_loop read a loop gain of the wrong sign

## Failure

The first la_loop runs gave a loop gain with a positive voltage ratio from G to X and found no 0 dB crossing in stage 1 (schematic, tt).

## Cause

The input source kept the AC amplitude copied from la_ac, so every loop analysis was also driven from the LA input, and the probe's ratios mixed the input signal with the injection.

## Fix

The la_loop input source has no AC amplitude, so only the probe's own sources drive each analysis.
