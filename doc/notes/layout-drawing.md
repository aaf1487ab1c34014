# Layout of ch_stage and limiting_amp

## 1. Drawing

Both cells are drawn by layout/limiting_amp.tcl in Magic, and `make layout` writes build/gds/ch_stage.gds and build/gds/limiting_amp.gds from it. Transistors, contacts and the MIM capacitors are painted directly, and the poly resistors copy the geometry of the kit's res_high_po generator (2.16 um contact heads, body 0.16 um shorter than l). Every source and drain is 0.29 um long, as the schematic's ad and as assume. `make pictures` redraws layout/ch_stage.png and layout/limiting_amp.png with layout/pictures.py.

ch_stage is 34 um by 56.2 um. The P half lies left of the vertical axis and the N half right of it, mirrored, from the tails at the bottom to the loads and the VDD bus at the top. A substrate tap ring surrounds the cell, and a tap strip lies under every VSS bus of the tails. NB and VDD run the full height on metal2 at the two sides, so stages stacked in limiting_amp join them by abutment.

limiting_amp places xstage1 at the bottom and xstage2 directly above it. The X-to-G straps are short metal3 bridges in the top cell, and MIDP and MIDN run on metal4 from the output pins of xstage1 up to the input pins of xstage2, mirrored about the axis so that both have the same length.

## 2. Matching

The matched groups are placed as follows.

| Group | Placement | Dummies |
|---|---|---|
| Input pair (four nfet_01v8 halves, nf 2) | one diffusion, A A B B B B A A (ABBA by halves) | one finger at each end, gate and outer diffusion on TAIL1 |
| Second pair (nf 12 a side) | one diffusion, two-finger units ABBA ABBA ABBA | one finger at each end, on TAIL2 |
| Tails (100 and 200 fingers of 1 um by 0.5 um) | ten rows of 15 two-finger units, TAIL2 TAIL1 TAIL2 repeated | one finger at each row end, on VSS |
| C_N (1.5 um square each) | side by side on the axis, one drawing translated, leads straight off each plate | none |
| Loads and feedback resistors | mirrored about the axis (feedback resistors side by side across the cell) | none |

The dummies have all three terminals on one net, so LVS drops them and the schematic needs no change. Each MIM has its bottom plate (metal3) on the same-phase output and its top plate (metal4) on the X node.

## 3. Pins and probe names

Every port is labelled in the top cell of each layout. The pins of ch_stage are listed below.

| Pin | Layer | Place |
|---|---|---|
| VDD | metal1 bus, metal2 trunk | top, right side |
| VSS | metal1 tap ring | ring |
| NB | metal2 trunk | left side |
| INP, INN | metal4 | beside the input pair |
| OUTP, OUTN | metal4 on the output trunks | above the feedback resistors |
| XP, XN | metal3 trunks | outer columns |
| GP, GN | metal3 pads | beside the X trunks, at the second pair's gate bars |
| TAIL1, TAIL2 | metal3 trunks (internal nets) | between the X trunks and the axis |

In the flat extraction of limiting_amp the tail nets are xstage1_tail1, xstage1_tail2, xstage2_tail1 and xstage2_tail2, and the strapped X nodes and the interstage nets keep the schematic's names x1p, x1n, x2p, x2n, midp and midn.

## 4. Sign-off

`signoff run signoff/ch_stage.toml` and `signoff run signoff/limiting_amp.toml` pass DRC (the kit's KLayout deck and Magic's full rules), LVS and the own rows. The layout fault tests/faults/layout_strap_break.patch leaves out the XP-to-GP strap of xstage1 and is caught by LVS. The two runs take about 30 s and 40 s of wall time. The own rows gave the figures below.

| Row | Bench | Limit | Extracted | Schematic |
|---|---|---|---|---|
| stage_gain, tt | stage_ac | at least 13 dB | 15.03 dB | 15.03 dB |
| la_gain_typical, tt | la_chain_ac | at least 26 dB | 30.02 dB | 30.02 dB |
| la_bandwidth, tt | la_chain_ac | at least 1000 MHz | 1647 MHz | 1875 MHz |
| la_bandwidth, ss_hot (worst) | la_chain_ac | at least 1000 MHz | 1459 MHz | 1668 MHz |

Both own benches feed the amplifier from the real TIA with the DAC at code 28 and load it with the output buffer into 100 fF and the stopped comparator. la_chain_ac divides the output by the input, so its bandwidth leaves out the TIA's own pole. Magic's capacitance-only extraction gives ch_stage 301 fF of wiring and limiting_amp 611 fF.

## 5. Chain figures

The chain benches were run on the extracted limiting_amp and ch_stage and on the schematic, with C_N 1.5 um square and the input pair on nfet_01v8. la_ac, la_loop and ac cannot run on the extraction as committed (doc/notes/layout-extracted-benches.md), so the extracted figures come from copies without cn_scale and with the extracted tail names. The table gives extracted and schematic figures side by side.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| ac zt_dbohm | 98.50 / 98.50 | 103.56 / 104.31 | 100.24 / 100.78 | 97.61 / 96.82 | 92.80 / 92.16 |
| ac bw_mhz | 1306 / 1388 | 1158 / 1187 | 1097 / 1140 | 1457 / 1553 | 1319 / 1434 |
| ac peaking_db | 0.00 / 0.00 | 0.04 / 0.03 | 0.01 / 0.01 | 0.00 / 0.00 | 0.00 / 0.00 |
| ac la_tail_margin_mv | 329 / 329 | 161 / 137 | 81 / 71 | 602 / 608 | 521 / 527 |
| la_ac la_gain_db | 30.02 / 30.02 | 34.36 / 35.12 | 30.58 / 31.14 | 30.55 / 29.76 | 25.33 / 24.67 |
| la_ac la_bw_mhz | 1140 / 1194 | 1129 / 1139 | 1082 / 1134 | 1240 / 1284 | 1179 / 1277 |
| la_ac la_current_ma | 5.66 / 5.66 | 5.05 / 5.35 | 5.27 / 5.49 | 5.94 / 5.56 | 6.16 / 5.85 |
| la_ac la_out_drop_v | 0.303 / 0.303 | 0.299 / 0.317 | 0.325 / 0.338 | 0.270 / 0.253 | 0.291 / 0.277 |
| la_ac la_cin_ff | 21.4 / 20.5 | 21.0 / 21.0 | 20.8 / 20.1 | 21.6 / 20.7 | 21.8 / 20.2 |
| la_ac la_limit_mv | 1086 / 1086 | 1092 / 1165 | 1201 / 1261 | 959 / 896 | 1032 / 981 |
| la_loop loop_max_db, worse stage | -8.83 / -8.83 | -7.42 / -7.22 | -8.25 / -8.09 | -8.57 / -8.78 | -10.64 / -10.81 |
| la_loop return_min, worse stage | 0.855 / 0.876 | 0.819 / 0.836 | 0.832 / 0.849 | 0.866 / 0.893 | 0.889 / 0.911 |
| la_loop cm_return_min, worse stage | 0.941 / 0.994 | 0.962 / 0.993 | 0.970 / 0.992 | 0.917 / 0.998 | 0.924 / 0.996 |

Every differential and common-mode loop stays below 0 dB, so pm_deg and cm_pm_deg are 180 in every run. Only la_supply_current misses on the extraction, at ff_hot (doc/notes/layout-tail-current-ff-hot.md).
