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

The chain benches were run on the extracted limiting_amp and ch_stage and on the schematic, at C_N 1.5 um square. la_ac, la_loop and ac cannot run on the extraction as committed (doc/notes/layout-extracted-benches.md), so the extracted figures come from copies without cn_scale and with the extracted tail names. The table gives extracted and schematic figures side by side.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| ac zt_dbohm | 102.50 / 102.50 | 107.67 / 108.34 | 104.43 / 104.94 | 101.14 / 100.42 | 95.73 / 95.14 |
| ac bw_mhz | 1164 / 1226 | 1028 / 1045 | 973 / 1006 | 1338 / 1408 | 1211 / 1312 |
| ac peaking_db | 0.00 / 0.00 | 0.04 / 0.01 | 0.01 / 0.00 | 0.00 / 0.00 | 0.00 / 0.00 |
| ac la_tail_margin_mv | 333 / 333 | 155 / 129 | 78 / 61 | 628 / 653 | 547 / 568 |
| la_ac la_gain_db | 31.73 / 31.73 | 36.23 / 36.91 | 32.48 / 33.00 | 31.79 / 31.07 | 25.95 / 25.35 |
| la_ac la_bw_mhz | 1191 / 1234 | 1163 / 1155 | 1109 / 1148 | 1344 / 1380 | 1265 / 1370 |
| la_ac la_current_ma | 5.68 / 5.68 | 5.06 / 5.37 | 5.28 / 5.50 | 5.96 / 5.58 | 6.18 / 5.88 |
| la_ac la_out_drop_v | 0.303 / 0.303 | 0.299 / 0.317 | 0.324 / 0.337 | 0.270 / 0.253 | 0.291 / 0.277 |
| la_ac la_cin_ff | 20.5 / 19.9 | 20.2 / 20.6 | 20.2 / 19.8 | 20.1 / 19.4 | 20.5 / 19.0 |
| la_ac la_limit_mv | 1085 / 1085 | 1091 / 1163 | 1199 / 1259 | 957 / 895 | 1032 / 980 |
| la_loop loop_max_db, worse stage | -9.24 / -9.24 | -7.57 / -7.35 | -8.40 / -8.24 | -9.41 / -9.64 | -11.36 / -11.54 |
| la_loop return_min, worse stage | 0.857 / 0.879 | 0.821 / 0.838 | 0.834 / 0.851 | 0.870 / 0.897 | 0.892 / 0.914 |

Every loop stays below 0 dB, so pm_deg is 180 in every run. Only la_supply_current misses on the extraction, at ff_hot (doc/notes/layout-tail-current-ff-hot.md).
