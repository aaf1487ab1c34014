# LA input pair drawn as single 6 um fingers, tried and reverted

## 1. Failure

The LA's input offset sigma was 8.06 mV on the extraction and 4.26 mV on the schematic (30 samples at tt, benches/la_offset.sp). The input pair was drawn as one ABBA row of eight 3 um fingers, two to a device, while the schematic wrote each device as w = 6, nf = 2. The LA's offset is the largest part of the receiver's untrimmed offset.

## 2. Cause

The kit draws one threshold shift for each device instance. Its sigma is 3.356 mV um / sqrt(W L), raised by factors for short, narrow and small devices, where W is the instance's whole width. A device of w = 6 and nf = 2 therefore spreads like a single 6 um finger (5.36 mV), and each drawn 3 um finger spreads 8.35 mV. Four 3 um fingers a side give 10% more spread than two 6 um fingers. With the mismatch of every other LA device switched off, the first stage's pair alone gave 7.06 mV as drawn in 3 um fingers and 6.00 mV in 6 um fingers (extraction, 120 samples at tt).

Most of the gap between 8.06 and 4.26 mV was sampling. A sigma of 30 samples moves by tens of percent with the draw, because a few samples lie far out. Over 120 samples the schematic gives 6.34 mV, and rewriting its devices as nf = 1 scales the samples by about 0.97.

## 3. Change tried

Each input device is one 6 um finger (w = 6, nf = 1), drawn as A B B A between two dummies. The diffusion is cut beside every drain, so the four drains are unshared diffusions of the same size, and each X node faces the other across a cut. The A sources are shared with the dummies, whose gate and both diffusions are on TAIL1, and the B sources are shared with each other. The schematic's ad, as, pd and ps follow the drawing.

The row is 3 um taller. The C_N capacitors moved up 3 um into the space below the feedback resistors, so the cell keeps its 34 um by 56.2 um. A move of 2 um left the lead from the C_N bottom plate to OUTP 0.2 um from the INP gate wire. That coupled INP to the in-phase output (MIDP in the first stage) and lowered the input capacitance of one side by about 3 fF, so the capacitors went up the full 3 um.

## 4. Result

The offset sigma from the same bench is given below, with the first 30 samples beside the full 120.

| Netlist | Input pair | 30 samples | 120 samples |
|---|---|---|---|
| Extraction, before | eight 3 um fingers | 8.06 mV | 8.92 mV |
| Extraction, now | four 6 um fingers | 6.13 mV | 6.29 mV |
| Schematic, before | w = 6, nf = 2 | 4.26 mV | 6.34 mV |
| Schematic, now | w = 6, nf = 1 | 4.16 mV | 6.15 mV |

The extraction now agrees with the schematic within the scatter of the estimate.

The 6 um finger lies in the kit's 5 to 7 um model bin, while a 3 um finger lies in the 3 to 5 um bin. The LA gain therefore changes with the corner, by -2.1 dB at ff_hot and +1.0 dB at ss_hot. The schematic shows the same change (24.1 dB before and 22.1 dB now at ff_hot, la_ac, schematic), so the drawing is not its cause. The LA rows on the extraction before and after are listed below (la_ac, extracted LA, before / now).

| Corner | Gain (dB) | Bandwidth (MHz) | Input capacitance (fF) | Output below VDD (V) | Supply current (mA) |
|---|---|---|---|---|---|
| tt | 29.52 / 29.38 | 1140 / 1139 | 21.37 / 20.90 | 0.292 / 0.292 | 5.45 / 5.45 |
| ss_hot | 30.10 / 31.07 | 1083 / 1061 | 20.80 / 20.47 | 0.314 / 0.314 | 5.09 / 5.09 |
| ff_hot | 24.81 / 22.68 | 1179 / 1219 | 21.83 / 20.99 | 0.280 / 0.280 | 5.92 / 5.92 |
| ss_cold | 33.87 / 34.25 | 1129 / 1111 | 21.02 / 20.62 | 0.289 / 0.289 | 4.86 / 4.87 |
| ff_cold | 30.08 / 30.94 | 1238 / 1269 | 21.62 / 21.17 | 0.260 / 0.260 | 5.71 / 5.72 |

Every row stays within its limit (at least 1000 MHz, at most 25 fF, 0.25 to 0.35 V, at most 6 mA). Each X node carries 1 fF more wiring than before and twice the drain area, and the bandwidth at ss_hot, the worst corner, is 22 MHz lower.

The loop rows on the extracted ch_stage are given below (la_loop, worse stage).

| Corner | Loop peak (dB) | Least \|1 + T\| | Least \|1 + T\|, common mode |
|---|---|---|---|
| ss_cold | -7.33 | 0.824 | 0.957 |
| ff_cold | -9.30 | 0.873 | 0.917 |

Both loops stay below 0 dB, so their phase margins read 180 deg. At tt the receiver's untrimmed offset sigma fell from 3.09 uA to 2.37 uA, and the offset after the search is at most 0.25 uA (0.14 uA before) against its 0.75 uA row (offset, 8 samples, LA extracted). The other corners of the offset bench have not been rerun. At ff_hot the chain's transimpedance is 90.2 dBOhm against 92.3 dBOhm before (ac), and the eye after calibration is 315 mV against 396 mV (eye), both with the LA extracted. signoff/ch_stage.toml and signoff/limiting_amp.toml pass DRC in KLayout and Magic, LVS and their own rows, and LVS still catches tests/faults/layout_strap_break.patch.

## 5. Result in the whole sign-off, and why it was reverted

The whole `.ci/run` in a fresh clone on commit 4ea4135, with this drawing, met every binding row, but the offset after the search rose to 0.674 uA at ff_hot (sample 3) against 0.125 uA for the same sample with the 3 um fingers, and 0.75 uA is the limit. That sample's search ended at code 31 where the other corners end at 33 or 34, so its MSB decision went the wrong way. The lower LA gain at ff_hot (22.7 dB against 24.8 dB) leaves 9.2 mV at the LA output for one LSB, so the comparator's offset (2.9 mV sigma) reaches about one LSB at 3 sigma there. The untrimmed sigma in the same run was 2.11 to 2.71 uA over the corners (3.55 uA worst before), and the worst code was 10 from an end.

A schematic check of the gain at ff_hot with single fingers of 4.99 um and 5.5 um gave 21.4 and 21.6 dB (la_ac, schematic), so the loss follows the single wide finger and not one model bin. The binding offset row matters more than the untrimmed spread, so the 3 um fingers were restored. This is the first recorded attempt on the LA's extracted offset (doc/notes/la-offset-on-the-extraction.md).
