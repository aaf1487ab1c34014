# Negative Miller capacitor sweep

## 1. Method

`scripts/cn_sweep.py` scales both C_N of every ch_stage by cn_scale from 0.8 to 1.25 and runs la_loop and la_ac through `signoff sim --schematic` at ss_cold and ff_cold. The drawn stage has no parameters, so each scale runs in a copy of the project's tracked files under build/cn_sweep/, whose ch_stage schematic defaults cn_scale to that scale. The design value of each C_N is a 1.5 um square cap_mim_m3_1 (about 5 fF at tt).

The net X capacitance (x_net_ff) is read from the current-injection run of la_loop at 100 MHz with the strap closed. The device capacitance at X is the straight-line extrapolation of x_net_ff to cn_scale = 0 over the sweep, and the net share is x_net_ff at cn_scale 1.25 divided by it. The point at cn_scale 1.25 and ss_cold stands in for fast transistors with high MIM at -40 C, which cancel about 25% more than ss_cold. return_min is the least |1 + T| of each stage's differential loop over frequency.

## 2. Results

The table below was printed by `make cn-sweep` on 2026-12-20 on the cells of commit 7bcc761 (schematic, one run per corner and scale). In la_loop the first stage is driven by the real TIA at 7 uA and the second stage is loaded by the output buffer and the stopped comparator.

| Corner | cn_scale | pm_deg 1 | pm_deg 2 | loop_max_db 1 | loop_max_db 2 | return_min 1 | return_min 2 | x_net_ff 1 | x_net_ff 2 | la_bw_mhz | la_peaking_db |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold | 0.8 | 180.0 | 180.0 | -7.34 | -7.40 | 0.875 | 0.858 | 144.0 | 101.0 | 1115 | 0.00 |
| ss_cold | 0.9 | 180.0 | 180.0 | -7.34 | -7.40 | 0.864 | 0.848 | 142.5 | 99.5 | 1127 | 0.00 |
| ss_cold | 1 | 180.0 | 180.0 | -7.34 | -7.40 | 0.854 | 0.838 | 141.0 | 98.0 | 1139 | 0.00 |
| ss_cold | 1.1 | 180.0 | 180.0 | -7.34 | -7.40 | 0.843 | 0.828 | 139.4 | 96.4 | 1151 | 0.00 |
| ss_cold | 1.25 | 180.0 | 180.0 | -7.34 | -7.40 | 0.827 | 0.813 | 137.1 | 94.1 | 1170 | 0.00 |
| ff_cold | 0.8 | 180.0 | 180.0 | -8.91 | -8.96 | 0.923 | 0.907 | 143.6 | 106.5 | 1273 | 0.00 |
| ff_cold | 0.9 | 180.0 | 180.0 | -8.91 | -8.96 | 0.916 | 0.901 | 142.7 | 105.6 | 1280 | 0.00 |
| ff_cold | 1 | 180.0 | 180.0 | -8.91 | -8.96 | 0.908 | 0.894 | 141.8 | 104.8 | 1286 | 0.00 |
| ff_cold | 1.1 | 180.0 | 180.0 | -8.91 | -8.96 | 0.901 | 0.887 | 141.0 | 103.9 | 1292 | 0.00 |
| ff_cold | 1.25 | 180.0 | 180.0 | -8.91 | -8.96 | 0.890 | 0.878 | 139.7 | 102.6 | 1302 | 0.00 |

The script also printed the extrapolated device capacitance and the net share at cn_scale 1.25.

| Corner | Stage | Device capacitance at X (fF) | Net share at cn_scale 1.25 |
|---|---|---|---|
| ss_cold | 1 | 156.4 | 0.88 |
| ss_cold | 2 | 113.3 | 0.83 |
| ff_cold | 1 | 150.5 | 0.93 |
| ff_cold | 2 | 113.4 | 0.90 |

## 3. Reading

The net share stays far above the floor of 0.30 at every scale, because C_N is now set by the loop's return difference rather than by the share (doc/notes/la-return-difference.md). The least |1 + T| falls from 0.858 to 0.813 at ss_cold for stage 2 over the sweep, and stays above 0.765 at cn_scale 1.25. The local loop stays below 0 dB at every scale, so la_loop prints 180 deg for it, and no scale gives peaking in the LA response. At cn_scale 1 the cancellation is about 15 fF of the 113 fF at X in stage 2 at ss_cold, and the LA gains about 1% of bandwidth for each 10% of C_N.
