# Supply rejection of the PB line and the dummy input

## 1. Failure

The bench supply (benches/supply.sp) refers the differential output's response to VDD to the input through the transimpedance at each frequency. With the cells as they stand, power-down switches included, the row supply_sensitivity (5 uA/V at most from 1 MHz to 500 MHz) misses at every corner. The figures below are from `signoff sim signoff/receiver.toml supply --corner CORNER` (schematic).

| Corner | At 10 MHz | Largest | Where |
|---|---|---|---|
| tt | 42.2 uA/V | 69.1 uA/V | 500 MHz |
| ss_cold | 40.2 uA/V | 170.7 uA/V | 500 MHz |
| ss_hot | 34.6 uA/V | 159.5 uA/V | 500 MHz |
| ff_cold | 47.2 uA/V | 109.8 uA/V | 500 MHz |
| ff_hot | 45.7 uA/V | 92.8 uA/V | 500 MHz |

## 2. Cause

Three paths were separated by switching parts in a copy of the cells outside the project, at tt unless noted.

1. X's compensation is split 0.51 pF to VDD and 0.33 pF to VSS, so above the PB loop's crossover X carries only part of a VDD ripple, and PB with it. Driving the DAC's gate from an ideal source that follows VDD removed this path and left 1.6 uA/V at 10 MHz.
2. The follower xmn_f has its body on VSS, so PB follows X by gm/(gm + gmb), about 0.83. With all of X's compensation on VDD but the body on VSS the receiver still gave 15.2 uA/V at 10 MHz (14.6 uA/V at ss_cold). With both changed it gave 1.09 uA/V at 10 MHz (1.35 uA/V at ss_cold), and the V_SG ripple of the DAC units fell to 1.3 to 5.3% of the VDD ripple.
3. Above about 20 MHz the figure rises with frequency. This path is capacitive and lies outside the bias block. The bench's photodiode is an ideal 300 fF on VDD, while the dummy input carries the replica MIM (w = l = 12.1 um) and the DAC's PMOS drain junctions and overlaps, about 12 fF more, all to VDD. With the DAC's output replaced by an ideal 7 uA source the largest figure at tt fell from 38 to 5.7 uA/V. At the slow corners the replica MIM is high and the mismatch grows to about 50 fF, and at the fast corners it is low.

## 3. Attempts

Each attempt was run with the supply bench at ss_cold and tt (schematic, cells copied outside the project).

| Attempt | tt, 10 MHz | tt, largest | ss_cold, 10 MHz | ss_cold, largest |
|---|---|---|---|---|
| Cells as they stand | 42.2 | 69.3 | 40.2 | 170.9 |
| X's compensation all on VDD | 15.2 | 42.3 | 14.6 | 159.3 |
| The same, and xmn_f in an isolated p-well tied to PB | 1.09 | 38.1 | 1.35 | 159.1 |
| The same, and the replica MIM at w = l = 11.8 um | 1.70 | 7.3 | 1.25 | 114.3 |

The last attempt gave 110.5 uA/V at ff_hot (figures in uA/V).

## 4. Status

None of the attempts is in the cells. With X's compensation all on VDD, X starts at VDD on the supply ramp and PB settled in 223.6 ns at tt (bias_settle, schematic), against 195 ns. The isolated p-well's junction (sky130_fd_pr__model__parasitic__diode_pw2dn, area 96 um2, perimeter 40 um, PB to VDD) stopped every transient of bias_settle and pb_step with a time step too small within the first 5 ns, and with the body tied but no junction the loop margin fell to 42.1 deg at ff_cold and 44.5 deg at ff_hot (pb_loop), because the follower's gain rose from 0.83 to nearly 1. The first two paths therefore need, together, a start-up that lands X near its final level and about 20% more capacitance on X.

The third path is bounded by the match between the photodiode and its replica. Meeting 5 uA/V at 500 MHz needs the capacitance to VDD on the two inputs to match within 1.6 fF, which the MIM's spread over the corners (about 10%) does not allow while the photodiode's cathode is on VDD. The row stays unmet.
