# Crossed corners

## 1. Corners

The locked corners pair slow transistors with high passives and low supply, and fast transistors with low passives and high supply. The operating range also allows the crossings below, which corners/crossed.toml defines and `make crossed` runs, each block's shortest bench and the eye once at every crossing. They are run outside CI.

| Crossing | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| sf_cold | sf | 1.62 V | -40 C | typical |
| sf_hot | sf | 1.62 V | 85 C | typical |
| fs_cold | fs | 1.62 V | -40 C | typical |
| fs_hot | fs | 1.62 V | 85 C | typical |
| ss_lowrc_cold | ss | 1.62 V | -40 C | low |
| ss_lowrc_hot | ss | 1.62 V | 85 C | low |
| ff_lowv_hot | ff | 1.62 V | 85 C | typical |
| ff_highrc_cold | ff | 1.98 V | -40 C | high |
| tt_highv_cold | tt | 1.98 V | -40 C | typical |

## 2. Results

The table gives the least and greatest figure of every row over the nine crossings, read from each run's spec/values.csv of `make crossed` on 2026-12-20 on the cells of commit 7bcc761. The limiting amplifier is its extraction, every other block its schematic, and no mismatch was drawn. tia_startup ran with IBIAS on time and 300 ns late.

| Bench | Row | Least | Greatest | Unit |
|---|---|---|---|---|
| bias_settle | bias_nb_settle | 45.03 (ff_highrc_cold) | 48.47 (ss_lowrc_hot) | ns |
| bias_settle | bias_pb_settle | 126 (fs_hot) | 161.7 (ss_lowrc_hot) | ns |
| bias_settle | bias_ibias_headroom | 864.2 (fs_cold) | 1268 (ff_highrc_cold) | mV |
| bias_settle | bias_current | 0.2423 (sf_cold) | 0.271 (tt_highv_cold) | mA |
| bias_settle | bias_pb_settle_grown | 144.5 (fs_cold) | 218 (ss_lowrc_hot) | ns |
| bias_startup | bias_wait_current | 21.21 (ss_lowrc_cold) | 222 (ff_highrc_cold) | uA |
| bias_startup | bias_absent_current | 10.87 (ss_lowrc_cold) | 113.4 (ff_highrc_cold) | uA |
| bias_startup | bias_absent_current_end | 0.05806 (tt_highv_cold) | 0.1299 (fs_hot) | uA |
| bias_startup | bias_late_nb_settle | 52.52 (ff_highrc_cold) | 56.15 (ss_lowrc_hot) | ns |
| bias_startup | bias_late_pb_settle | 148.2 (ff_highrc_cold) | 227.6 (sf_cold) | ns |
| bias_startup | bias_late_ibias_headroom | 864.7 (fs_cold) | 1268 (ff_highrc_cold) | mV |
| pb_loop | pb_phase_margin | 55.27 (ss_lowrc_cold) | 61.4 (ff_highrc_cold) | deg |
| dac_step | dac_settle_31_32 | 0.3293 (tt_highv_cold) | 0.8303 (fs_hot) | ns |
| dac_step | dac_settle_0_1 | 0.06451 (ff_highrc_cold) | 0.5547 (ff_lowv_hot) | ns |
| dac_step | dac_code28 | 6.72 (ss_lowrc_cold) | 7.072 (ff_highrc_cold) | uA |
| rgc_loop | rgc_phase_margin | 58.35 (tt_highv_cold) | 66.17 (ss_lowrc_cold) | deg |
| tia_startup | tia_in_recover | 0.2237 (ff_highrc_cold ibias_delay=0) | 10.59 (ss_lowrc_hot ibias_delay=0) | ns |
| tia_startup | tia_in_settle | 0 (sf_cold ibias_delay=300n) | 32.21 (ss_lowrc_hot ibias_delay=0) | ns |
| la_ac | la_gain_typical | 22.73 (ss_lowrc_hot) | 36.94 (ff_highrc_cold) | dB |
| la_ac | la_bandwidth | 1079 (ff_lowv_hot) | 1221 (ss_lowrc_cold) | MHz |
| la_ac | la_peaking | 0 (sf_cold) | 0 (sf_cold) | dB |
| la_ac | la_supply_current | 4.945 (fs_cold) | 5.64 (ff_highrc_cold) | mA |
| la_ac | la_output_level | 0.2239 (ss_lowrc_cold) | 0.3379 (ff_highrc_cold) | V |
| la_ac | la_input_capacitance | 20.9 (ss_lowrc_hot) | 22.02 (ff_lowv_hot) | fF |
| la_ac | la_limit_level | 799 (ss_lowrc_cold) | 1209 (ff_highrc_cold) | mV |
| la_loop | la_phase_margin | 180 (sf_cold) | 180 (sf_cold) | deg |
| la_loop | la_loop_peak | -10.42 (ff_lowv_hot) | -7.304 (ff_highrc_cold) | dB |
| la_loop | la_return_difference | 0.8059 (ff_highrc_cold) | 0.9017 (ss_lowrc_hot) |  |
| la_loop | la_cm_phase_margin | 180 (sf_cold) | 180 (sf_cold) | deg |
| la_loop | la_cm_return_difference | 0.9322 (sf_cold) | 0.9714 (fs_hot) |  |
| comparator | comparator_decision | 0.3878 (ff_highrc_cold) | 1.038 (ss_lowrc_cold) | ns |
| comparator | comparator_cin | 12.4 (ss_lowrc_cold) | 13.36 (ff_lowv_hot) | fF |
| buffer_ac | buffer_gain | 0.8604 (fs_hot) | 0.8834 (ff_highrc_cold) |  |
| buffer_ac | buffer_bandwidth | 4896 (ss_lowrc_hot) | 7120 (ff_highrc_cold) | MHz |
| buffer_ac | buffer_current | 0.9525 (sf_cold) | 1.233 (fs_hot) | mA |
| ac | transimpedance | 89.94 (ss_lowrc_hot) | 106.5 (ff_highrc_cold) | dBOhm |
| ac | bandwidth | 1160 (fs_hot) | 1347 (tt_highv_cold) | MHz |
| ac | peaking | 0 (ff_highrc_cold) | 0.1068 (fs_cold) | dB |
| ac | bandwidth_stretch | 1160 (fs_hot) | 1347 (tt_highv_cold) | MHz |
| ac | ibias_headroom_ac | 864.2 (fs_cold) | 1268 (ff_highrc_cold) | mV |
| ac | la_tail_margin | 120.9 (fs_hot) | 516 (ff_highrc_cold) | mV |
| noise | noise | 0.1867 (ff_highrc_cold) | 0.227 (ss_lowrc_hot) | uA |
| noise | ibias_headroom_noise | 864.2 (fs_cold) | 1268 (ff_highrc_cold) | mV |
| eye | eye_typical | 303.5 (ss_lowrc_hot) | 1082 (ff_highrc_cold) | mV |
| eye | eye | 303.5 (ss_lowrc_hot) | 1082 (ff_highrc_cold) | mV |
| eye | power | 10.86 (sf_cold) | 15.32 (tt_highv_cold) | mW |
| eye | ibias_headroom_eye | 864.2 (fs_cold) | 1268 (ff_highrc_cold) | mV |
| eye | dac_msb_share_eye | 0.9998 (fs_hot) | 1.001 (ss_lowrc_hot) |  |
| eye | buffer_sink_saturation | 204.4 (fs_hot) | 510.8 (tt_highv_cold) | mV |

## 3. Misses and what changed

The rows below missed at a crossing. None of them misses at a locked corner except where signoff/pending says so.

| Row | Crossing and figure | Action |
|---|---|---|
| comparator_decision | 1.038 ns at ss_lowrc_cold, as at ss_cold | Listed in signoff/pending with the ss_cold miss. The decision is read 5 ns later. |
| bias_late_pb_settle | 228 ns at sf_cold, 226 ns at ss_lowrc_hot, 207 ns at ss_lowrc_cold, 200 ns at sf_hot | Listed in signoff/pending with the misses at ss_cold and ff_hot. |
| la_output_level | 0.224 V at ss_lowrc_cold and 0.245 V at ss_lowrc_hot | Listed in signoff/pending. Low poly resistance lifts the LA outputs, which only adds headroom downstream. |
| bias_pb_settle_grown | 218 ns at ss_lowrc_hot | A stretch row for a DAC load 1.5 times the present one, which was not used. |
| la_gain_typical | 22.7 dB at ss_lowrc_hot | The row holds at tt only, by design. The chain keeps 89.9 dBOhm and a 303 mV eye there. |

Two sizes were set by the crossings rather than the locked corners. C_N went to 1.5 um square because the loop's least |1 + T| was 0.75 at ff_highrc_cold with 1.6 um (doc/notes/la-return-difference.md), and RB went to 3.1 kOhm because tt_highv_cold had the lowest RGC margin (doc/notes/tia-rgc-margin-in-chain.md). The eye bench powered up with light through every crossing without ngspice stopping, which the start-up hold at the TIA inputs made possible (doc/notes/tia-power-up-with-light.md). The lowest transimpedance of all, 89.9 dBOhm at ss_lowrc_hot, is 1.9 dB above the limit.
