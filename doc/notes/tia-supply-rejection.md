# TIA share of the supply sensitivity

## 1. Design

The booster loads RB return to VDD through the header MPH, as before, and the deep n-wells of both input devices (XDW) are on VDD again (doc/notes/tia-well-on-vpd.md). A shared, current-fed booster return (step 2 below) closed most of the TIA's path but was taken out again (section 5), so the boosters' path stays open.

The limit is 5 uA/V from 1 MHz to 500 MHz at every corner, at code 28 and at code 60, for the whole receiver. The TIA's paths act above 100 MHz, because the inputs' capacitance mismatch (up to 43 fF) turns a common ripple on IN and IND into a differential current that grows with frequency.

## 2. Method

Every figure below is from the supply bench, schematic, one run a corner, with the well-diode altermod lines removed from a copy of the deck. "Quiet" means a copy in which the bias block and the trim DAC are supplied from an ideal source at the corner's VDD, so that only the TIA's, VPD's and the downstream blocks' paths remain. Ripple fractions are the magnitude of the node's response to 1 V on VDD at 499 MHz, code 28.

## 3. Attempts

The table gives the largest sensitivity over the band (code 28 / code 60) for each step, quiet copy.

| Step | tt | ss_cold | ff_hot | IN ripple at 500 MHz, ff_hot |
|---|---|---|---|---|
| Before (RB to VDD, XDW to VDD) | 2.68 / 5.60 | 23.98 / 23.81 | 10.31 / 12.18 | |
| 1. XDW on VPD | 2.66 / 5.57 | 25.38 / 25.28 | 10.36 / 12.09 | |
| 2. RB fed from MPH and RT, M1 low-threshold (M1 since back to nfet_01v8) | 2.57 / 5.42 | 2.73 / 5.44 | 4.91 / 7.65 | 2.3% |
| 3. Step 2 with a cascode on M1, gate on VPD | | 2.91 / 5.66 | 3.04 / 5.96 | 0.23% |

The same copies at ss_hot and ff_cold gave 2.37 / 4.96 and 5.18 / 8.53 after step 2. With the bias block and the DAC on VDD, the full bench gave 64.9 / 134.9 (tt), 69.8 / 146.7 (ss_cold) and 61.3 / 122.7 uA/V (ff_hot) after step 2, against 65.0 / 134.9, 69.1 / 146.2 and 65.1 / 123.7 before, so the bias and DAC paths still set the row.

Step 1 alone changed nothing, because RB carried the ripple. After step 2, RT carries 0.5% of the ripple at ff_hot and 3.5% at ss_cold, where MPH has only 137 mV across it. The remaining ripple on LB (4.9% at ff_hot) comes from OUT, which follows VDD through R_D, through M1's gate-drain capacitance. A copy with R_D on an ideal source took IN from 2.3% to 0.087% at ff_hot.

Step 3 puts a low-threshold cascode (a device outside the specification's two, so a trial only) between M1 and OUT, its gate on VPD and its own isolated p-well. It cut IN's ripple tenfold, raised the TIA's bandwidth (1211 MHz at tt against 1066 MHz, tia_ac) and lowered R_in (93 Ohm at tt, 132 Ohm at ss_hot, rgc_loop) with 66.5 deg or more of loop margin at every corner. It was not kept, because tia_startup stalled at tt: the transient stopped advancing at 23.3 ns, just after the supply ramp, with the node between M1 and the cascode at 0.99 V and VPD at 0.72 V, so the cascode was off and its well junction forward biased. Moving the cascode's deep n-well to VDD did not clear the stall. The cascode needs a start-up path for that node (for example VPD held at VDD by a stronger bypass during the ramp, which on its own also stalled) before it can be used.

## 4. Downstream share

A copy with the limiting amplifier, the comparator and the output buffer also on the ideal source gave 0.34 / 0.70 (tt), 2.68 / 2.57 (ss_cold) and 2.98 / 3.28 uA/V (ff_hot) for step 2, and 0.76 / 1.13 and 0.68 / 0.95 uA/V for step 3. Those three blocks therefore add about 2 to 4.5 uA/V at 500 MHz (more at code 60) with the TIA's outputs following VDD. With R_D, the limiting amplifier, the comparator and the buffer all on the ideal source, step 2 gave 0.29 / 0.31 uA/V at ff_hot, which bounds VPD's share.

## 5. Step 2 taken out

Step 2 was merged and then taken out, for three reasons found in the receiver's own benches (schematic).

1. RT is shared by the halves and sits at a few MHz behind 4 pF, so the RGC's input has a second booster step. At ff_hot R_in was 130 Ohm at 1 MHz and 225 Ohm from 30 to 300 MHz, above the 150 Ohm of the TIA's budget in the band, and the TIA's bandwidth fell from 1310 to 1083 MHz at tt (tia_ac). The model bench's one-pole input admittance then missed the TIA's by 15.1% rms at ff_hot, so model_agreement gave no figure (`signoff sim signoff/receiver.toml model --corner ff_hot`).
2. Through RT a large current into one input starves the other half's booster. The untrimmed offset bench's ideal null loop held a state with both halves' M1 off (doc/notes/offset-chain-null-loop.md).
3. With M1 on nfet_01v8, MPH kept only 94 mV at ss_cold.

With RB and the deep n-wells on VDD again the whole receiver gives 15.5 and 19.7 uA/V at ff_hot and ss_cold at code 28 (supply, schematic), against 8.2 and 2.7 uA/V with step 2, and rgc_loop, tia_ac and the model bench read as before step 2 (64.4 deg at worst, 1309 MHz at tt, model_agreement 0.10 dB at ff_hot).

## 6. Status

The row is not met. The boosters' path needs either a return for RB that is quiet and local to each half, with its corner below the 1 MHz of the row, or the model's input admittance extended to a second booster step, and then the cascode of step 3 with a working start-up, and the downstream blocks' paths closed.
