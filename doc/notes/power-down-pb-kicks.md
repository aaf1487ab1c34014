# PB settling after PD read past the MSB decision at ss_cold

## Failure

The first power-down deck took PB's settling as the last time it left a band of 0.1% about its level before the data, anywhere up to 650 ns. At ss_cold this was 316.8 ns after PD fell, 6.9 ns after the MSB decision, while the monitor DAC read 1.0001 of its final current at the decision (`signoff sim signoff/receiver.toml power_down --corner ss_cold`, schematic blocks, LA extracted).

## Cause

Every code change of the search kicks PB through the DAC's switches for a few hundred picoseconds, and the code changes 1.5 ns after each rising edge, so a kick after the MSB decision was counted as settling.

## Fix

Only the time up to the MSB decision counts. Where PB is inside the band at the decision, the figure is the last time it entered it before then, and otherwise the first time after it, so the margin is negative. ss_cold then gives 182.4 ns from PD falling and 127.5 ns of margin before the MSB decision.
