# Negative Miller capacitor sweep

## 1. Method

`scripts/cn_sweep.py` scales both C_N of every ch_stage by cn_scale from 0.8 to 1.25 and runs la_loop and la_ac through `signoff sim` at ss_cold and ff_cold. The parameter reaches the stage through `--at cn_scale=...`, which overrides the benches' default of 1. The design value of each C_N is a 3 um by 3 um cap_mim_m3_1 (19.8 fF at tt).

The net X capacitance (x_net_ff) is read from the current-injection run of la_loop at 100 MHz with the strap closed. The device capacitance at X is the straight-line extrapolation of x_net_ff to cn_scale = 0 over the sweep, and the net share is x_net_ff at cn_scale 1.25 divided by it. The point at cn_scale 1.25 and ss_cold stands in for fast transistors with high MIM at -40 C, which cancel about 25% more than ss_cold.

## 2. Results

The table below was printed by `make cn-sweep` on 2026-12-19 (schematic, one run per corner and scale). In la_loop the first stage is driven by the real TIA at 7 uA and the second stage is loaded by the output buffer and the stopped comparator.

| Corner | cn_scale | pm_deg 1 | pm_deg 2 | loop_max_db 1 | loop_max_db 2 | x_net_ff 1 | x_net_ff 2 | la_bw_mhz | la_peaking_db |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold | 0.8 | 180.0 | 180.0 | -7.10 | -7.23 | 124.3 | 74.5 | 1369 | 0.00 |
| ss_cold | 0.9 | 180.0 | 180.0 | -7.09 | -7.16 | 118.4 | 68.6 | 1441 | 0.00 |
| ss_cold | 1 | 180.0 | 180.0 | -7.09 | -6.66 | 112.5 | 62.8 | 1525 | 0.00 |
| ss_cold | 1.1 | 180.0 | 180.0 | -6.72 | -6.15 | 106.6 | 57.0 | 1623 | 0.00 |
| ss_cold | 1.25 | 180.0 | 180.0 | -5.99 | -5.44 | 97.8 | 48.3 | 1810 | 0.00 |
| ff_cold | 0.8 | 180.0 | 180.0 | -8.70 | -8.82 | 134.1 | 89.5 | 1342 | 0.00 |
| ff_cold | 0.9 | 180.0 | 180.0 | -8.70 | -8.82 | 130.6 | 86.0 | 1369 | 0.00 |
| ff_cold | 1 | 180.0 | 180.0 | -8.70 | -8.82 | 127.1 | 82.5 | 1397 | 0.00 |
| ff_cold | 1.1 | 180.0 | 180.0 | -8.70 | -8.82 | 123.6 | 79.0 | 1427 | 0.00 |
| ff_cold | 1.25 | 180.0 | 180.0 | -8.70 | -8.20 | 118.3 | 73.7 | 1475 | 0.00 |

The script also printed the extrapolated device capacitance and the net share at cn_scale 1.25.

| Corner | Stage | Device capacitance at X (fF) | Net share at cn_scale 1.25 |
|---|---|---|---|
| ss_cold | 1 | 171.5 | 0.57 |
| ss_cold | 2 | 121.1 | 0.40 |
| ff_cold | 1 | 162.2 | 0.73 |
| ff_cold | 2 | 117.6 | 0.63 |

## 3. Reading

The cancellation at cn_scale 1 is 58.3 fF at ss_cold and 35.1 fF at ff_cold for stage 2, a ratio of 1.66, so ss_cold bounds C_N. Stage 2 bounds the share, because stage 1 also carries the Miller capacitance of its input pair. The share of 0.40 meets the floor of 0.30 with C_N at 3 um by 3 um. A 3.2 um square gave 0.29 at ss_cold in an earlier run, with the stage driven from a 4 kOhm source, and was reduced.

The local loop stays below 0 dB at every scale, so it has no unity crossing, and la_loop prints 180 deg for it. Its peak rises by 1.8 dB from cn_scale 0.8 to 1.25 at ss_cold. No scale gives peaking in the LA response.
