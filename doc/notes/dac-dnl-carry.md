# DAC DNL at the 31 to 32 carry

## 1. Symptom

The DNL row at the 31 to 32 carry ran at tt only. Run at ss_cold with 30 samples, the transient DNL bench gave 0.101 LSB sigma and a 3 sigma figure of -0.309 LSB against the limit of plus or minus 0.25 LSB, with 2 of 30 samples outside it (schematic). The operating-point bench of section 4 gave the figures below for the binary DAC with 30 samples at each corner (schematic).

| Corner | Mean (LSB) | Sigma (LSB) | Mean - 3 sigma | Mean + 3 sigma |
|---|---|---|---|---|
| tt | +0.005 | 0.080 | -0.234 | +0.243 |
| ss_cold | -0.003 | 0.093 | -0.282 | +0.277 |
| ss_hot | +0.003 | 0.071 | -0.209 | +0.215 |
| ff_cold | +0.005 | 0.094 | -0.276 | +0.286 |
| ff_hot | +0.005 | 0.072 | -0.211 | +0.221 |

## 2. Cause

The kit's PMOS mismatch is a threshold shift of 5.856 mV um / sqrt(W L), so a unit's current error is gm/ID times that shift. The units work at the lowest overdrive, and so the highest gm/ID, at the cold corners. At ss_cold the units' V_SG is 1.41 V of the 1.62 V supply, which leaves PB at 0.21 V. In the binary DAC the 31 to 32 carry exchanges 31 units for 32, so its error is the sum of 63 unit errors.

## 3. Fix

The two high bits now switch three segments of 16 units each, on from codes 16, 32 and 48, while the four low bits remain binary groups. The 31 to 32 carry exchanges the 15 units of the low groups for the 16 of segment 2, which reduces the DNL sigma there by sqrt(31/63), a factor of 0.70. The 15 to 16 and 47 to 48 carries improve by the same factor. The unit geometry is unchanged, so the gate area on PB stays at 65 gates of 11.25 um2, 731 um2 in total (63 units and the two of the half-LSB source).

Segment 1 stays on through the 31 to 32 carry. Its OUT switch is driven by a NOR of CODE4 and CODE5 and its dump switch by a NAND of the inverted bits, so it is never handed between switches. A first cut with two parallel OUT switches for segment 1 disturbed DS1 at the handover, and the relaxation of DS1 reached OUT as a tail, so settle_31_32_ns was 1.85 ns at ss_cold (dac_step, schematic). Driving segment 3 through gates as well gave 1.50 ns at ss_cold, because its NAND of the pins dips while CODE4 falls and CODE5 rises, so segment 3 is steered by a series pair of switches to OUT and a parallel pair to the dump.

A nominal run through all 64 codes (operating points, schematic) gave a largest DNL of 0.006 LSB at tt and 0.019 LSB at ss_cold, at the 47 to 48 carry, with every step positive.

The 30-sample runs at each corner gave the figures below (dac_dnl, schematic). The samples are new draws, because the device list changed. From the unit count alone the sigma at the cold corners is expected near 0.065 LSB (3 sigma near 0.20 LSB), so these draws are somewhat favourable. The dac_step figures with the segmented DAC at the five corners are settle_31_32_ns 0.35 to 0.63 (ss_cold), settle_0_1_ns 0.06 to 0.45 (ff_hot) and i_code28_ua 6.695 (ss_cold) to 7.090 (ff_cold).

| Corner | Mean (LSB) | Sigma (LSB) | Mean - 3 sigma | Mean + 3 sigma |
|---|---|---|---|---|
| tt | +0.007 | 0.046 | -0.130 | +0.144 |
| ss_cold | +0.005 | 0.054 | -0.156 | +0.165 |
| ss_hot | +0.006 | 0.041 | -0.116 | +0.128 |
| ff_cold | +0.007 | 0.054 | -0.155 | +0.169 |
| ff_hot | +0.006 | 0.041 | -0.118 | +0.130 |

## 4. Bench

dac_dnl takes each code as an operating point of the same sample, with the DAC feeding the TIA's dummy input (the TIA and LA as the load, 7 uA at IN) in place of the former 150 Ohm stand-in. Nominal figures agree with the former transient within 0.001 LSB (dnl_mid_lsb -0.0058 against -0.0062 at tt, -0.0149 against -0.0140 at ss_cold, binary DAC). One sample costs about 2.4 CPU seconds against about 7 for the transient, so the row costs about 360 CPU seconds over 30 samples at five corners.

## 5. Unit sizing

Larger or longer units were tried before segmentation. Every PB-gated device in the DAC mirrors the 21 reference units in the bias block (W 0.75 um, L 15 um), so a unit of another geometry only keeps its current if the reference units take the same geometry. The DAC units alone at W 0.915 um, L 18.3 um gave 6.24 uA at code 28 at ss_cold (dac_step, schematic). The attempts below therefore changed the DAC units, the reference units and the PB load of bias_settle together, in copies of the generated netlists. The DNL figures are from the same 30 samples at ss_cold and ff_cold, and pb_settle_ns is the worst of five corners (schematic). The pfet_01v8 models end at L = 20.2 um, so longer units need devices in series.

| Unit | DAC gate area on PB (um2) | Sigma ss_cold / ff_cold (LSB) | Mean ss_cold (LSB) | Code 28 at ss_cold (uA) | Worst pb_settle_ns |
|---|---|---|---|---|---|
| W 0.75, L 15 (unchanged) | 731 | 0.093 / 0.094 | -0.003 | 6.69 | 190 |
| W 0.915, L 18.3 | 1088 | 0.076 / 0.076 | -0.004 | 6.69 | 384 |
| W 0.5625, L 20 | 731 | 0.079 / 0.074 | -0.028 | 6.62 | 326 |
| W 0.845, L 20 | 1099 | 0.071 / 0.070 | -0.008 | 6.67 | 379 |
| W 0.6, L 14, two in series | 1092 | 0.061 / 0.059 | -0.054 | 6.57 | above 380 |
| W 0.42, L 20, two in series | 1092 | 0.106 / 0.040 | -0.183 | 4.32 | above 380 |

Within 1.5 times the gate area, no unit met the row at ss_cold with margin. Lower W/L raises the overdrive, but at ss_cold the V_SG rises towards the supply (1.58 V for the series pair of W 0.6 um) and the units leave saturation, which shows as a negative mean and a low code 28. Every larger unit also slowed PB well past the 195 ns limit of bias_pb_settle in the present bias block.

## 6. Crossed corners

dac_step and dac_dnl (30 samples) were run once at each corner of corners/crossed.toml with the segmented DAC, and every figure is inside its row (schematic). The DNL columns give the mean plus and minus 3 sigma.

| Corner | settle_31_32_ns | settle_0_1_ns | i_code28_ua | DNL sigma (LSB) | DNL range (LSB) |
|---|---|---|---|---|---|
| sf_cold | 0.516 | 0.471 | 6.831 | 0.055 | -0.150 to +0.183 |
| sf_hot | 0.572 | 0.122 | 6.878 | 0.042 | -0.114 to +0.135 |
| fs_cold | 0.514 | 0.445 | 6.718 | 0.054 | -0.159 to +0.165 |
| fs_hot | 0.854 | 0.492 | 6.795 | 0.041 | -0.119 to +0.127 |
| ss_lowrc_cold | 0.682 | 0.423 | 6.715 | 0.054 | -0.156 to +0.165 |
| ss_lowrc_hot | 0.486 | 0.116 | 6.775 | 0.041 | -0.116 to +0.128 |
| ff_lowv_hot | 0.768 | 0.577 | 6.884 | 0.042 | -0.121 to +0.131 |
| ff_highrc_cold | 0.351 | 0.130 | 7.071 | 0.054 | -0.154 to +0.169 |
| tt_highv_cold | 0.344 | 0.088 | 7.007 | 0.053 | -0.151 to +0.167 |

A second draw of 30 samples (seed 7) gave 0.056 LSB sigma and -0.186 to +0.152 LSB at ss_cold, and 0.057 LSB and -0.185 to +0.157 LSB at ff_cold.
