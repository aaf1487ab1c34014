# Bias settling benches loaded PB with a lumped device

## 1. Failure

bias_settle and bias_startup loaded PB with one PMOS of 64 fingers (W 48 um, L 15 um) behind an ideal 0.65 V drain. It had the gate area of the DAC's units, but not their separate drains, the switches or the way their drains move as the supply ramps, so the PB settling rows did not follow a change in the DAC.

## 2. Fix

Both benches now load PB with the trim DAC itself at code 28 with DONE low, its output held at the dummy input's level and its supply ramped with the bias block's. The grown copy of bias_settle carries a second DAC and half the unit gate area again as a dummy.

## 3. Result

bias_settle, schematic, one run a corner:

| Corner | PB settling | PB settling, grown gate area |
|---|---|---|
| tt | 133.6 ns | 178.7 ns |
| ss_cold | 136.9 ns | 165.1 ns |
| ss_hot | 192.0 ns | 191.1 ns |
| ff_cold | 164.3 ns | 193.4 ns |
| ff_hot | 161.8 ns | 179.4 ns |

The power-up rows still hold their 195 ns. The late-IBIAS row moved from 205.2 to 209.7 ns at ss_cold and from 196.8 to 194.3 ns at ff_hot (doc/notes/bias-start-up-without-ibias.md, section 6).
