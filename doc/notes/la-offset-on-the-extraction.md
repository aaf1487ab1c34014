# LA offset larger on the extraction than on the schematic

## Failure

The first whole sign-off with the drawn LA gave an untrimmed offset sigma of 2.72 to 3.55 uA over the five corners (offset, 8 samples a corner), where the schematic had given 1.50 uA at tt and 2.11 uA at ff_hot over 50 samples (doc/offset_worst.md). At 3 sigma that passes the DAC's 7 uA below code 28. The offset after the search still met its row, 0.192 uA at worst, and every searched code kept 13 or more codes from an end.

## Cause

The kit draws one threshold shift for each device instance, so the drawn input pair of eight single 3 um fingers spreads more than the schematic's devices of two fingers (la-input-pair-fingers.md). The extraction is the figure to trust.

The LA's input offset was first read by dividing the output at zero input by a gain taken there. The LA compresses within a few millivolts, so large samples read high. benches/la_offset.sp now closes a loop of gain 10^4 from the LA output to its input around the TIA's own common mode and prints the input at which the output is nulled (la_offset_mv, signed, and la_offset_abs_mv). On the extraction this gives 6.46 mV sigma over 30 samples at tt (`signoff sim signoff/receiver.toml la_offset --corner tt --samples 30 -j 3`), where the linearised reading gave 8.06 mV. A DC sweep of the input found the same null for sample 1 (7.80 mV).

## Breakdown

benches/offset_chain.sp holds the receiver at code 28 with 7 uA of light and the half-LSB source off, and feeds 0.1 A/V of the buffer output back into IN, so its operating point carries the untrimmed offset (untrimmed_ua). benches/offset_groups.py takes a sample folder of that bench, keeps the mismatch of one device group and draws every other device through a wrapper that sets the kit's mismatch_factor to 0, then runs 40 seeds for each group. The square root of the summed group variances (2.524 uA) agrees with the run in which every device draws (2.535 uA), so the groups add as independent terms.

The command was `python3 benches/offset_groups.py --run build/signoff/receiver.sim.offset_chain/spec/offset_chain/tt_sample_1 --out OUT --samples 40 --jobs 3`, at tt, on the extracted LA. A 0 V source sat in series with the TIA's well diode in these runs (the deck now sets the diode's series resistance to zero instead), because the diode as drawn adds a false input current of about 1.2 uA sigma (tia-well-diode-numerics.md). The breakdown of the design before and after the change of the next section is given below.

| Group | Device lines | Sigma before (uA) | Share before | Sigma after (uA) | Share after |
|---|---|---|---|---|---|
| LA first input pair (la_pair1) | 8 | 2.140 | 71.9% | 1.472 | 75.3% |
| TIA R_D pair (rd_pair) | 1 | 0.905 | 12.9% | 0.479 | 8.0% |
| LA first X loads (la_xload1) | 2 | 0.648 | 6.6% | 0.446 | 6.9% |
| TIA sinks (tia_sinks) | 1 | 0.533 | 4.5% | 0.382 | 5.1% |
| LA second input pair (la_pair2) | 8 | 0.300 | 1.4% | 0.206 | 1.5% |
| LA transimpedance pairs (la_tz_pairs) | 48 | 0.299 | 1.4% | 0.205 | 1.5% |
| LA tails, loads, feedback, C_N (la_rest) | 16 | 0.206 | 0.7% | 0.142 | 0.7% |
| LA second X loads (la_xload2) | 2 | 0.150 | 0.4% | 0.103 | 0.4% |
| Bias block (bias) | 74 | 0.149 | 0.3% | 0.149 | 0.8% |
| Comparator and buffer (comp_buffer) | 59 | 0.016 | 0.0% | 0.011 | 0.0% |
| Rest of the TIA (tia_rest) | 22 | 0.015 | 0.0% | 0.009 | 0.0% |
| Trim DAC (dac) | 120 | 0.012 | 0.0% | 0.012 | 0.0% |
| Every device | 361 | 2.535 | | 1.682 | |

A device line of rgc_half counts once, although each half draws its own mismatch. The mismatch of the LA's first input pair is three quarters of the total, and everything that is referred through the TIA's R_D (every LA and buffer group) scales as one over R_D.

## Fix

The TIA's R_D was raised from 3.04 kOhm to 4.42 kOhm at tt (res_high_po w = 1.41, l = 12 to 18) and its current lowered by the same factor (sinks w = 23.1, l = 2 to w = 19.6, l = 2.31, the sink line's diode MD from w = 7.3, l = 2 to w = 8.45, l = 2.31), so the drop across R_D is kept. The TIA outputs sit within 6 mV of their earlier levels at every corner (tia_ac, schematic), and the sink area stays at 45 um2. The LA's contribution falls by 1.46, R_D's by the lower current and its longer resistor, and the sinks' by their lower current.

The untrimmed offset from the same method over 40 samples at each corner is given below (offset_chain and offset_groups.py, LA extracted, diode isolated). The column for the first 8 seeds is what the 8-sample row would read if the transient bench gave the same samples.

| Corner | Sigma before | Sigma after | Mean after | 3 sigma after | 3 sigma after, first 8 seeds |
|---|---|---|---|---|---|
| tt | 2.535 uA | 1.682 uA | -0.65 uA | 5.05 uA | 5.87 uA |
| ss_cold | 2.296 uA | 1.523 uA | -0.76 uA | 4.57 uA | 5.26 uA |
| ss_hot | 2.254 uA | 1.488 uA | -0.72 uA | 4.46 uA | 5.22 uA |
| ff_cold | 2.910 uA | 1.944 uA | -0.55 uA | 5.83 uA | 6.72 uA |
| ff_hot | 2.838 uA | 1.892 uA | -0.61 uA | 5.68 uA | 6.60 uA |

The transient offset bench was checked against this method at ff_hot on the final design. Its deck and netlist as signoff writes them were run by hand for seeds 1 to 8, with the well diode replaced by a copy of the kit's model with rs = 0 (tia-well-diode-numerics.md), and read by tools/offset.py. The untrimmed offsets were 1.51, -2.23, 2.22, -2.31, -1.28, -0.25, -0.36 and -2.24 uA, a mean of -0.62 uA and a sigma of 1.74 uA (3 sigma 5.23 uA), against -0.61 uA and 1.89 uA from the operating points. The two benches draw their mismatch in another order, so the samples do not pair up. The offset after the search was 0.23 uA at most, and the searched codes ran from 19 to 38.

The rows that the change could move, run with the LA extracted (`signoff sim signoff/receiver.toml ac rgc_loop noise tia_ac --corner tt,ss_hot,ss_cold,ff_cold,ff_hot -j 1`), are given below, with the figures before the change from the sign-off run of README.md.

| Figure | Before | After | Limit |
|---|---|---|---|
| Transimpedance, least | 92.3 dBOhm (ff_hot) | 95.4 dBOhm (ss_cold) | at least 88 |
| Bandwidth, least | 1095 MHz (ss_hot) | 845 MHz (ss_hot) | at least 350 |
| Peaking, most | 0.04 dB (ss_cold) | 0.54 dB (ss_cold) | at most 1.5 |
| Noise, most | 0.225 uA (ss_hot) | 0.189 uA (ss_hot) | at most 0.8 |
| RGC loop margin, least | 58.7 deg (tt) | 64.1 deg (tt) | at least 50 |
| LA tail margin, least | 86 mV | 88.2 mV (ss_hot) | at least 50 |

The transimpedance at ss_cold is lower than at tt because the false current of the well diode (about 2.4 uA there) drives the LA into compression at the ac bench's untrimmed operating point. With the diode isolated the same deck gives 108.9 dBOhm and no peaking at R_D of 6 kOhm. la_ac and la_loop are unchanged, because the LA is.

## Attempts

Each LA attempt changed the input pair in the schematic and the drawing alike and rebuilt the extraction. The LA's input offset comes from benches/la_offset.sp (30 samples at tt, the same seeds each time, extracted LA), read by the linearised method for attempts 1 to 3, the rows from la_ac (extracted LA) at tt and ff_hot. Attempt 1 also ran the whole sign-off in a fresh clone. Attempts 2 and 3 ran in scratch copies of the project.

| Attempt | Change | Result |
|---|---|---|
| 1 | input pair as four single 6 um fingers, L 0.15 um | LA offset 6.13 mV, 21.0 fF, LA gain 22.7 dB at ff_hot. One search at ff_hot ended 0.674 uA off, reverted (la-input-pair-fingers.md) |
| 2 | input pair of eight 3 um fingers, L 0.2 um | LA offset 5.71 mV, 25.5 fF, misses the 25 fF input capacitance row, and the bandwidth falls to 1025 MHz at tt |
| 3 | input pair of eight 4 um fingers, L 0.15 um | LA offset 7.28 mV, 26.0 fF, misses the 25 fF input capacitance row |
| 4 | TIA R_D 6.03 kOhm, sinks at half the current | offset_chain gave about a 1.8 uA sigma at tt, but the ac bench at ss_cold gave 80.7 dBOhm and 3.65 dB of peaking, because the well diode's false current saturates the LA. Reduced to attempt 5 |
| 5 | TIA R_D 4.42 kOhm, sinks at 0.7 of the current | kept, figures above |
| 6 | attempt 5 with R_D of w = 2.85 um (l 36.4 to 37.8 um), for half the R_D mismatch | the noise bench's integral came out NaN at ff_cold for each of three lengths, dropped |
| 7 | attempt 5 with the input pair as eight 3.5 um fingers, L 0.15 um | DRC and LVS pass (signoff/ch_stage.toml, signoff/limiting_amp.toml). Untrimmed sigma 1.773 uA at ff_cold and 1.730 uA at ff_hot (40 samples, from 1.944 and 1.892), input capacitance 24.56 fF and LA bandwidth 1012 MHz at the limits' edges (la_ac). The ac bench at ss_cold fell to 88.85 dBOhm with 1.30 dB of peaking, because the higher LA gain turns the well diode's false current into more compression, and the noise integral came out NaN at two corners. Reverted |

## Status

The untrimmed 3 sigma is 4.5 to 5.8 uA over the five corners in the operating-point method with the well diode isolated (5.2 to 6.7 uA over the first 8 seeds), and 5.23 uA over 8 transient samples at ff_hot with the diode's rs set to 0, against the 7 uA of the new row offset_untrimmed_3sigma. The row reads the transient offset bench with the diode as drawn, which was not run at the five corners on the final design, because a sample took more than 20 CPU minutes at ff_hot and did not finish. The operating-point bench with the diode as drawn gives 8-seed sigmas of 1.49 to 3.18 uA, whose 3 sigma passes 7 uA at tt, ss_cold and ff_hot (tia-well-diode-numerics.md). The row is expected to hold once the diode's numerical error is removed, and to fail at those corners while it stays. The first input pair of the LA remains three quarters of the spread, and its area is held by the 25 fF input capacitance row and, through the LA gain, by the ac bench at ss_cold.
