# Negative Miller capacitor sweep

## 1. Method

`scripts/cn_sweep.py` scales both C_N of every ch_stage by cn_scale from 0.8 to 1.25 and runs la_loop and la_ac through `signoff sim` at ss_cold and ff_cold. The parameter reaches the stage through `--at cn_scale=...`, which overrides the benches' default of 1. The design value of each C_N is a 3 um by 3 um cap_mim_m3_1 (19.8 fF at tt).

The net X capacitance (x_net_ff) is read from the current-injection run of la_loop at 100 MHz with the strap closed. The device capacitance at X is the straight-line extrapolation of x_net_ff to cn_scale = 0 over the sweep, and the net share is x_net_ff at cn_scale 1.25 divided by it. The point at cn_scale 1.25 and ss_cold stands in for fast transistors with high MIM at -40 C, which cancel about 25% more than ss_cold.

## 2. Results

The table below was printed by the script on the schematic of ch_stage (runs at ss_cold and ff_cold, one per scale). Stage 1 is driven from the 4 kOhm source, stage 2 from stage 1.

| Corner | cn_scale | pm_deg 1 | pm_deg 2 | loop_max_db 1 | loop_max_db 2 | x_net_ff 1 | x_net_ff 2 | la_bw_mhz | la_peaking_db |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold | 0.8 | 180.0 | 180.0 | -7.07 | -6.99 | 117.7 | 73.9 | 1380 | 0.00 |
| ss_cold | 0.9 | 180.0 | 180.0 | -7.07 | -6.95 | 111.5 | 67.7 | 1456 | 0.00 |
| ss_cold | 1 | 180.0 | 180.0 | -7.07 | -6.50 | 105.3 | 61.5 | 1545 | 0.00 |
| ss_cold | 1.1 | 180.0 | 180.0 | -7.07 | -5.99 | 99.2 | 55.3 | 1650 | 0.00 |
| ss_cold | 1.25 | 180.0 | 180.0 | -6.53 | -5.27 | 89.9 | 46.1 | 1852 | 0.00 |
| ff_cold | 0.8 | 180.0 | 180.0 | -8.48 | -8.81 | 144.3 | 92.1 | 1342 | 0.00 |
| ff_cold | 0.9 | 180.0 | 180.0 | -8.48 | -8.81 | 140.8 | 88.6 | 1369 | 0.00 |
| ff_cold | 1 | 180.0 | 180.0 | -8.48 | -8.81 | 137.3 | 85.1 | 1397 | 0.00 |
| ff_cold | 1.1 | 180.0 | 180.0 | -8.48 | -8.81 | 133.8 | 81.6 | 1427 | 0.00 |
| ff_cold | 1.25 | 180.0 | 180.0 | -8.48 | -8.38 | 128.6 | 76.3 | 1476 | 0.00 |

The script also printed the extrapolated device capacitance and the net share at cn_scale 1.25.

| Corner | Stage | Device capacitance at X (fF) | Net share at cn_scale 1.25 |
|---|---|---|---|
| ss_cold | 1 | 167.0 | 0.54 |
| ss_cold | 2 | 123.3 | 0.37 |
| ff_cold | 1 | 172.3 | 0.75 |
| ff_cold | 2 | 120.3 | 0.63 |

## 3. Reading

The cancellation at cn_scale 1 is 61.8 fF at ss_cold and 35.2 fF at ff_cold for stage 2, a ratio of 1.76, so ss_cold bounds C_N. Stage 2 bounds the share, because stage 1 also carries the Miller capacitance of its input pair through the 4 kOhm source. The share of 0.37 meets the floor of 0.30 with C_N at 3 um by 3 um. A 3.2 um square gave 0.29 at ss_cold and was reduced.

The local loop stays below 0 dB at every scale, so it has no unity crossing, and la_loop prints 180 deg for it. Its peak rises by 1.7 dB from cn_scale 0.8 to 1.25 at ss_cold. No scale gives peaking in the LA response.
