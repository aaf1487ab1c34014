# Buffer offset from short followers

## 1. Symptom

With followers of W = 40 um, L = 0.15 um the offset sigma was 3.31 mV (buffer_offset, 10 samples, tt, schematic), over the 2 mV limit.

## 2. Cause

Short NMOS devices match poorly in this kit. A 40-device probe gave 11 mV of Vt sigma for 2 / 0.15 and 2.7 mV for 4 / 0.5 (W / L in um, tt).

## 3. Fix and result

The followers are 40 / 0.5, giving 1.71 and 1.58 mV in two 30-sample runs at tt (the second after the bias block gained devices, which changes the draws). A 28 / 0.7 follower was also tried. It left the outputs at 0.22 V at ss_hot, which pushed the sinks out of saturation and cut the gain to 0.65, so it was rejected.

The final figures are given below (buffer_ac, schematic).

| Corner | buf_gain | buf_bw_mhz | buf_current_ma | buf_out_cm_v |
|---|---|---|---|---|
| tt | 0.827 | 4846 | 1.88 | 0.49 |
| ss_cold | 0.815 | 5313 | 1.81 | 0.33 |
| ss_hot | 0.789 | 3988 | 1.86 | 0.32 |
| ff_cold | 0.846 | 6111 | 1.83 | 0.67 |
| ff_hot | 0.833 | 4610 | 1.93 | 0.66 |

The input capacitance is 35 to 40 fF per side, which the LA output must drive.
