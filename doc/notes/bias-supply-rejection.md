# Supply rejection of the bias lines and the trim DAC

## 1. Design

The DAC and the PB reference hang from VQ, a quiet rail made in the bias block from VDD by a poly resistor and MOS capacitance. Every PMOS of the DAC has its source and its n-well on VQ: the 63 units and the half-LSB pair, the steering switches, the segment decoder and the input inverters that drive the switch gates. The 21 reference units of the bias block sit on VQ as well. The DAC's draw from VQ does not follow the code, because the DAC steers a fixed current between OUT and the dump.

The PB loop is referred to VQ. X's compensation is one 1.0 pF MIM from X to VQ, 20% more than the 0.84 pF split between VDD and VSS that it replaces, and the follower xmn_f has its body on its source, in an isolated p-well whose deep n-well is tied to VQ. Above the loop's crossover X then follows VQ and PB follows X with a gain of one, so the units' V_SG carries no ripple.

The table below gives VQ's figures. Resistance and capacitance come from an operating point of the parts alone, the drop and its settling from bias_settle (schematic, DAC at code 28).

| Item | tt | ss_cold | ff_hot |
|---|---|---|---|
| Resistor (res_high_po, 1.41 um by 8 um) | 2.12 kOhm | 2.33 kOhm | 1.88 kOhm |
| MOS capacitance (4 by 585 um at L = 2 um, 4,680 um2) | 37.4 pF | 37.4 pF | 37.5 pF |
| Corner frequency | 2.0 MHz | 1.8 MHz | 2.3 MHz |
| Load (PB reference and DAC) | 21 uA | 21 uA | 21 uA |
| DC drop | 44.0 mV | 46.9 mV | 40.0 mV |
| VQ within 1 mV of final, from the start of the supply ramp | 318 ns | 330 ns | 301 ns |

VQ charges through the filter alone in about 400 ns, so the kick line KN also turns on xmp_vq (40 um), which holds VQ at VDD while the kick is on. After the kick VQ falls to its level with the filter's time constant (70 to 87 ns), and PB follows it. The units' current depends on VQ less PB, so PB's settling rows read PB against VQ, with the band still 0.1% of PB's own level (bias-pb-settling.md, section 6).

With X on VQ the supply ramp lifts X to VQ, far above its level. While the kick is on, a divider of VQ (about 0.62 of VQ, open otherwise) takes X close to its final level, and the weak pull-up of KN holds the divider for about 15 ns after the kick, so that PB has come back up to X before it is let go. X's final level sits about 0.67 V below VQ at every corner, so a divider of VQ is within about 0.1 V of it (0.55 of VQ at ss_cold, 0.67 at ff_hot). That error is what PB's settling tails are made of.

The follower's well diode is the kit's sky130_fd_pr__model__parasitic__diode_pw2dn (96 um2, 40 um), from PB to VQ. Every deck that holds the bias block sets its series resistance to zero (bias-pb-step-well-diode.md).

## 2. Supply sensitivity

The figures below are the largest from 1 MHz to 500 MHz and the figure at 10 MHz, input-referred, at codes 28 (7 uA of light) and 60 (15 uA). Each is from the supply bench on the schematic (`signoff sim build/scratch/s.toml BENCH --corner CORNER --schematic`, scratch copies of benches/supply.sp). The full receiver copy adds only the altermod line of the follower's well diode. The second copy puts the paths that belong to the TIA on an ideal quiet source: the photodiode's cathode and the replica (VPD), the boosters' feed (MPH) and the input deep n-wells. The third puts VQ on the same ideal source as well.

| Copy | Corner | Code 28, 10 MHz | Code 28, largest | Code 60, 10 MHz | Code 60, largest |
|---|---|---|---|---|---|
| Cells before this change (supply bench) | tt | 43.0 | 66.6 | | 135.6 |
| Full receiver | tt | 0.25 | 4.30 | 0.58 | 8.75 |
| Full receiver | ss_cold | 1.35 | 21.51 | 2.51 | 19.15 |
| Full receiver | ff_hot | 0.74 | 13.69 | 1.31 | 18.32 |
| TIA's paths ideal | tt | 0.26 | 4.50 | 0.59 | 9.29 |
| TIA's paths ideal | ss_cold | 1.02 | 3.34 | 2.14 | 6.11 |
| TIA's paths ideal | ff_hot | 0.47 | 5.05 | 1.03 | 9.91 |
| TIA's paths and VQ ideal | tt | 0.63 | 4.60 | 1.36 | 9.52 |
| TIA's paths and VQ ideal | ss_cold | 0.37 | 3.22 | 0.80 | 6.66 |
| TIA's paths and VQ ideal | ff_hot | 0.81 | 5.12 | 1.73 | 10.06 |

Figures are in uA/V, and every largest figure falls at 500 MHz. The committed supply bench, which lacks the well diode's altermod line, gave 0.27 / 4.30 and 0.62 / 8.74 at tt, within 0.04 uA/V of the full copy.

The bias and DAC paths are closed at the top of the band: with VQ replaced by an ideal source the figure at 500 MHz does not fall at any corner. Their share is the difference at 10 MHz, at most 1.3 uA/V (ss_cold, code 60, 2.14 against 0.80 uA/V with VQ ideal), and at tt and ff_hot the real VQ gives less than the ideal one. The rest at 500 MHz with the TIA's paths ideal (3.3 to 9.9 uA/V) stays when VQ is ideal, so it does not pass through the DAC or the PB reference, and the full receiver's excess over that copy at ss_cold and ff_hot (8 to 18 uA/V) belongs to the TIA's paths. Both rows stay unmet.

## 3. Attempts

The first three attempts were made with copies of the cells outside the project, before this change (supply bench, schematic, uA/V).

| Attempt | tt, 10 MHz | tt, largest | ss_cold, 10 MHz | ss_cold, largest |
|---|---|---|---|---|
| Cells as they stood | 42.2 | 69.3 | 40.2 | 170.9 |
| X's compensation all on VDD | 15.2 | 42.3 | 14.6 | 159.3 |
| The same, and xmn_f in an isolated p-well tied to PB | 1.09 | 38.1 | 1.35 | 159.1 |
| The same, and the replica MIM at w = l = 11.8 um | 1.70 | 7.3 | 1.25 | 114.3 |

The attempts below were made on the cells in the project (bias_settle, pb_loop, schematic, tt unless named).

| Attempt | Result |
|---|---|
| VQ as above with a 8 um fast-charge switch | VQ reached only 1.35 V by the end of the kick and PB read against VQ settled in 196.4 ns |
| The same with a 40 um switch, divider on KN and KP | 177.2 ns, but the divider let go of X before the kick ended and PB overshot by 86 mV |
| Divider held about 15 ns past the kick by a weak pull-up on KN | 200.1 ns, because the divider's top switch on the slow KN opened first and X fell to 0.55 of VQ |
| Both divider switches on sharp copies of KN (KP, KB) | 183.9 ns |
| Divider ratio 0.62 (kept) | 173.3 to 188.3 ns over the corners, 50.4 to 62.3 deg of loop margin |
| Divider replaced by 40 uA from NB through 16 kOhm from VQ | 206.1 ns, because X is not held before NB is up |

## 4. PB read against the rail

With VQ settling at 80 to 87 ns after the kick, PB itself settles to 0.1% only at 311 to 385 ns over the corners (bias_settle, pb_abs_settle_ns). The units' current is set by VQ less PB, and that difference settles at 155.7 to 188.3 ns. The rows therefore read PB against VQ, with the band kept at 0.1% of PB's own level, so the band in volts is the same as before. Any deck that measures PB alone must do the same, and the DAC monitor of search.spice copies both PB and VQ.

## 5. Results of the final cells

The tables below are from `signoff sim signoff/receiver.toml BENCH --corner CORNER --schematic`, one run a corner. Times are in ns.

bias_settle, PB read against VQ:

| Corner | nb_settle | pb_settle | pb_settle_grown | PB alone | VQ drop | Bias current |
|---|---|---|---|---|---|---|
| tt | 47.5 | 173.4 | 207.9 | 355.2 | 44.0 mV | 0.283 mA |
| ss_cold | 50.3 | 188.3 | 311.5 | 385.4 | 46.9 mV | 0.263 mA |
| ss_hot | 49.2 | 180.3 | 189.2 | 381.4 | 49.7 mV | 0.282 mA |
| ff_cold | 46.3 | 155.7 | 208.4 | 311.5 | 38.1 mV | 0.286 mA |
| ff_hot | 46.1 | 177.9 | 234.1 | 320.3 | 40.0 mV | 0.298 mA |

The bias current now carries the DAC units' 16 uA through VQ. The grown copy (a stretch row) misses at four corners, against 165.1 to 193.4 ns before, because its larger PB load leaves more of the divider's error for the loop's tail.

bias_startup, bias_pd, pb_loop and pb_step:

| Corner | Late PB | Wait current | Absent, end | PB after PD | PD current | Loop margin | PB step overshoot | X step overshoot |
|---|---|---|---|---|---|---|---|---|
| tt | 188.2 | 173.7 uA | 0.081 uA | 168.4 | 0.0014 uA | 56.2 deg | 1.39% | 0.03% |
| ss_cold | 197.2 | 158.0 uA | 0.199 uA | 251.2 | 0.0003 uA | 62.3 deg | 1.91% | 0.07% |
| ss_hot | 208.9 | 149.9 uA | 0.266 uA | 192.0 | 0.0031 uA | 61.3 deg | 1.80% | 0.06% |
| ff_cold | 171.3 | 196.3 uA | 0.030 uA | 145.7 | 0.0007 uA | 50.4 deg | 7.46% | 2.63% |
| ff_hot | 196.1 | 182.9 uA | 0.391 uA | 169.2 | 0.238 uA | 51.8 deg | 5.50% | 2.79% |

NB settles after a late IBIAS in 52.9 to 56.6 ns and after PD in 38.0 to 41.5 ns. PB after PD at ss_cold takes 251.2 ns, against 183.1 ns before, because NB is held at VSS in power-down and the divider holds X 0.1 V above its level there until the kick ends.

dac_step and dac_dnl (30 samples, 3 sigma at the 31 to 32 carry):

| Corner | settle_31_32 | settle_0_1 | Code 28 | Half LSB | DNL, 3 sigma |
|---|---|---|---|---|---|
| tt | 0.35 | 0.10 | 6.963 uA | 0.118 uA | 0.132 LSB |
| ss_cold | 0.93 | 0.58 | 6.762 uA | 0.127 uA | 0.152 LSB |
| ss_hot | 0.42 | 0.12 | 6.828 uA | 0.123 uA | 0.117 LSB |
| ff_cold | 0.30 | 0.07 | 7.130 uA | 0.124 uA | 0.155 LSB |
| ff_hot | 0.42 | 0.50 | 7.093 uA | 0.123 uA | 0.120 LSB |

The 31 to 32 step at ss_cold took 0.63 ns before the change. Moving the switches' wells and drivers to VQ took it to 0.91 ns, and 4 um power-down pull-downs on the segment nodes took it to 2.88 ns, nearly all of it from the one on DS3M, between segment 3's series switches (0.94 ns without it). DS3M now has a 0.42 um pull-down (0.93 ns).

Node range with PD entered from operation and released (scratch deck of the whole receiver, code 28, 7 uA of light, PD high from 100 ns to 400 ns, schematic, bias and DAC nodes and the monitor copy):

| Corner | Lowest | Highest |
|---|---|---|
| tt | -0.159 V (P, PD entry) | 1.946 V (DH1, PD entry) |
| ss_cold | -0.121 V (pd_h, PD entry) | 1.744 V (DH1, PD entry) |
| ff_hot | -0.201 V (P, PD entry) | 2.125 V (DH1, PD entry) |

Every node stays within VSS - 0.3 V and VDD + 0.3 V (dac-power-down-levels.md).

The power-down deck was run at tt in a scratch copy that adds the follower's altermod line (LA extracted, other blocks schematic). It gives 0.173 uA in power-down, the monitor DAC at 0.99984 of its final current at the MSB decision, DONE 416.5 ns after PD falls, a wake-up eye of 835.7 mV and a ripple eye of 826.5 mV, with code 28. It reads PB alone, which settles 7.0 ns after the MSB decision. Read against VQ as above, PB settles 169.0 ns after PD falls, 140.9 ns before the MSB decision. The committed deck without the altermod line stops at its first time step ("timestep too small" at the monitor's VQ copy).
