# baffle-lumen

baffle-lumen is an inductorless 500 Mb/s optical receiver front end on SKY130 at 1.8 V. A pseudo-differential regulated-cascode TIA converts the photodiode current, a two-stage Cherry-Hooper limiting amplifier with cross-coupled negative Miller MIM capacitors raises it to a limited swing, and a source-follower buffer drives a 100 fF next-stage load. At start-up a successive-approximation search in SystemVerilog reads a StrongARM comparator and sets a 6-bit trim DAC into the TIA's dummy input, which cancels the average photocurrent and the chain's offset together. A PD pin cuts every current of the receiver and stops the search's clock, and the search runs again when PD falls.

```
 photodiode                                                      100 fF
   IN ---> tia (signal half) --TIAP--> limiting_amp --LAP--> output_buffer --> OUTP
  IND ---> tia (dummy half)  --TIAN--> 2 x ch_stage --LAN--> output_buffer --> OUTN
   ^                                          |
 trim_dac <-- CODE[5:0], DONE -- offset_cal <-- COMP -- comparator <-- CLK, EN
 bias: IBIAS 20 uA -> NB, PB, VQ      PD -> bias, tia, trim_dac, output_buffer, offset_cal
 tia: VDD -> VPD (photodiode cathode, replica)
```

## 1. Results

The receiver's figures are collected in the datasheet, doc/datasheet.md, with its curves. The tables below are signoff's spec/table.md from `signoff run signoff/receiver.toml`, run by `.ci/run` in a fresh clone with an empty HOME beside a copy of shared/ on 2026-12-20 (8 cores), on commit 5ed203a. The whole of `.ci/run` took 25 min 50 s of wall time and 164.6 CPU minutes (9468 s of user and 407 s of system time under `/usr/bin/time`), ran 218 tests and exited 0. Every bench that holds the limiting amplifier simulates the extraction of its drawn layout (capacitance only, with the NB mirror fingers merged into copies that carry the kit's mult and the poly resistors written as the kit's generic models by `make extract`), and la_loop simulates the extraction of the drawn ch_stage. Every other block is its schematic, which is why signoff marks each row "on the schematic". The offset rows are over 8 fixed-seed mismatch samples at each corner, the untrimmed offset's 3 sigma over 40. The model rows come from the Verilog-A model, fitted at each corner to block runs of the same sign-off, and the logic rows from Icarus and the stock OpenROAD flow.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Differential transimpedance, photodiode current to buffer output | at least 88 | 95.292 | dBOhm | ff_hot | 95.292 | 106.06 | met on the schematic |
| -3 dB bandwidth of the transimpedance | at least 350 | 841.53 | MHz | ss_hot | 841.53 | 1097.3 | met on the schematic |
| Peaking of the transimpedance above its low-frequency value | at most 1.5 | 0.0085 | dB | ss_cold | 0 | 0.0085 | met on the schematic |
| Input-referred noise current, 1 MHz to 500 MHz, rms (estimate from .noise) | at most 0.8 | 0.18736 | uA | ss_hot | 0.15971 | 0.18736 | met on the schematic |
| Phase margin of the RGC local loop, both halves | at least 50 | 64.407 | deg | tt | 64.407 | 69.845 | met on the schematic |
| Phase margin of each Cherry-Hooper local loop, negative Miller capacitors in place | at least 45 | 180 | deg | tt | 180 | 180 | met on the schematic |
| Vertical eye, differential, PRBS7 at 500 Mb/s after start-up calibration, typical | at least 150 | 835.56 | mV | tt | 835.56 | 835.56 | met on the schematic |
| Vertical eye, differential, PRBS7 at 500 Mb/s after start-up calibration | at least 150 | 534.07 | mV | ff_hot | 534.07 | 923.51 | met on the schematic |
| Supply power while receiving data | at most 25 | 12.672 | mW | tt | 12.672 | 12.672 | met on the schematic |
| Input-referred offset after the start-up search, magnitude | at most 0.75 | 0.1475 | uA | ff_hot sample 6 | 0.002 | 0.1475 | met on the schematic |
| Input-referred offset before trim, one sigma (reported beside the offset row) | no limit | 2.3172 | uA | tt, sigma of 8 samples | 2.0414 | 2.6686 | measured on the schematic (stretch) |
| Verilog-A model against the transistors, transimpedance | at most 1 | 0.2488 | dB | ss_cold | 0.10703 | 0.2488 | met on the schematic |
| Failed checks in the self-checking bench around the model | at most 0 | 0 |  | tt | 0 | 0 | met |
| Outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack, slow and fast, 5% derate | at least 0 | 0.0909 | ns | tt | 0.0909 | 0.0909 | met |
| Worst hold slack, slow and fast, 5% derate | at least 0 | 0.2225 | ns | tt | 0.2225 | 0.2225 | met |
| Violations left after detailed routing | at most 0 | 0 |  | tt | 0 | 0 | met |
| -3 dB bandwidth, stretch | at least 450 | 841.53 | MHz | ss_hot | 841.53 | 1097.3 | met on the schematic (stretch) |
| Vertical eye, PRBS15 at 500 Mb/s, from the Verilog-A model | at least 150 | 506.38 | mV | ff_hot | 506.38 | 867.97 | met on the schematic (stretch) |

The receiver meets every binding row at all five corners with the LA extracted, and the model agrees with the transistors within 0.25 dB. The LA's local loops never reach 0 dB, so la_loop prints 180 deg for them, and own rows hold each loop's least |1 + T| and its peak.

The project's own rows, from the same run, hold the design-review checks, the blocks alone, power-down and wake-up, the supply sensitivity, the model's transimpedance and the logic's clock-to-output delay.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| VDD less the IBIAS pin voltage, ac bench | at least 450 | 875.42 | mV | ss_cold | 875.42 | 1327.5 | met on the schematic |
| VDD less the IBIAS pin voltage, noise bench | at least 450 | 875.42 | mV | ss_cold | 875.42 | 1327.5 | met on the schematic |
| VDD less the highest IBIAS pin voltage while receiving data | at least 450 | 875.42 | mV | ss_cold | 875.42 | 1327.5 | met on the schematic |
| VDD less the highest IBIAS pin voltage, offset bench | at least 450 | 874.09 | mV | ss_cold sample 7 | 874.09 | 1328.5 | met on the schematic |
| Poly resistors of the simulated netlist that make no noise in the noise run | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Monitor DAC current at the MSB decision over its final value, after power-up | at least 0.995, at most 1.005 | 1.0016 |  | ff_hot | 0.99893 | 1.0016 | met on the schematic |
| Codes between the searched code and the nearer end of the DAC range | at least 1 | 14 |  | ff_cold sample 3 | 14 | 31 | met on the schematic |
| Input-referred offset before trim at code 28, 3 sigma of 40 samples, within the DAC's range below code 28 | at most 7 | 6.0664 | uA | ff_cold, 3sigma of 40 samples | -7.2609 | 6.0664 | met on the schematic |
| LA output at each counted decision against 4 ns later, in LSB | at most 0.1 | 0.034304 |  | ss_cold sample 3 | 0.00060924 | 0.034304 | met on the schematic |
| Least V_DS above V_DSAT of the four LA tails, at the TIA's own output common mode | at least 50 | 90.004 | mV | ss_hot | 90.004 | 610.4 | met on the schematic |
| Duty-cycle distortion at the buffer output during data, mean rising against mean falling zero crossing | at most 40 | 10.79 | ps | tt | 0.52 | 10.79 | met on the schematic |
| Lowest buffer output during data less the sinks' V_DSAT | at least 0 | 61.002 | mV | ss_hot | 61.002 | 544.85 | met on the schematic |
| Time from the end of the supply ramp until IN stays 0.5 V below VDD | at most 100 | 3.5768 | ns | ss_cold ibias_delay=0 | 0 | 3.5768 | met on the schematic |
| Time from the end of the IBIAS ramp until IN stays within 5 mV of its final level | at most 150 | 33.251 | ns | ss_cold ibias_delay=300n | 0 | 33.251 | met on the schematic |
| Sum of the device currents into IN at the operating point, 7 uA of light | at most 10 | 0.0092464 | nA | ff_hot | 0.00037899 | 0.0092464 | met on the schematic |
| VDD less VPD at 15 uA of light | at most 100 | 89.4 | mV | ss_hot | 64.175 | 89.4 | met on the schematic |
| Limiting amplifier low-frequency gain | at least 26 | 29.512 | dB | tt | 29.512 | 29.512 | met on the schematic |
| Limiting amplifier -3 dB bandwidth | at least 1000 | 1084.7 | MHz | ss_hot | 1084.7 | 1248 | met on the schematic |
| Limiting amplifier peaking | at most 1.5 | 0 | dB | tt | 0 | 0 | met on the schematic |
| Limiting amplifier supply current | at most 6 | 5.9153 | mA | ff_hot | 4.8665 | 5.9153 | met on the schematic |
| Limiting amplifier output common mode below VDD | at least 0.25, at most 0.35 | 0.26003 | V | ff_cold | 0.26003 | 0.31436 | met on the schematic |
| Limiting amplifier input capacitance a side | at most 25 | 21.828 | fF | ff_hot | 20.804 | 21.828 | met on the schematic |
| Limiting amplifier output, differential peak to peak, at 300 mV differential input | at least 300 | 921.09 | mV | ff_cold | 921.09 | 1153.9 | met on the schematic |
| Peak of each Cherry-Hooper local loop gain, which bounds the margin where the loop has no unity crossing | at most -3 | -7.5613 | dB | ss_cold | -10.826 | -7.5613 | met on the schematic |
| Least \|1 + T\| of each Cherry-Hooper differential loop, what 45 deg gives at a unity crossing | at least 0.765 | 0.83822 |  | ss_cold | 0.83822 | 0.9056 | met on the schematic |
| Phase margin of each Cherry-Hooper common-mode loop, 180 where it has no unity crossing | at least 45 | 180 | deg | tt | 180 | 180 | met on the schematic |
| Least \|1 + T\| of each Cherry-Hooper common-mode loop | at least 0.765 | 0.89142 |  | ff_cold | 0.89142 | 0.98095 | met on the schematic |
| LA input offset from its nulled output, one sigma, the LA's whole share of the untrimmed budget (7 uA at 3 sigma through R_D of 3.9 kOhm at ff_hot) | at most 9 | 7.4433 | mV | tt, sigma of 30 samples | 7.1749 | 7.4433 | met on the schematic |
| Trim DAC DNL at the 31 to 32 carry, 3 sigma | at least -0.25, at most 0.25 | 0.15514 | LSB | ff_cold, 3sigma of 30 samples | -0.1517 | 0.15514 | met on the schematic |
| Comparator input offset, one sigma | at most 3 | 2.3936 | mV | tt, sigma of 30 samples | 2.2998 | 2.3936 | met on the schematic |
| Output buffer input-referred offset, one sigma | at most 2 | 0.93999 | mV | ff_cold, sigma of 30 samples | 0.92591 | 0.93999 | met on the schematic |
| NB within 0.1% of final before the first trial, 195 ns after the supply starts to rise (rst_n at 40 ns, then 16 cycles) | at most 195 | 50.342 | ns | ss_cold | 46.074 | 50.342 | met on the schematic |
| PB within 0.1% of final before the first trial, 195 ns after the supply starts to rise (rst_n at 40 ns, then 16 cycles), read against VQ, the rail of the units' sources | at most 195 | 188.27 | ns | ss_cold | 155.7 | 188.27 | met on the schematic |
| VDD minus V(IBIAS), room for a cascoded PMOS source | at least 450 | 875.42 | mV | ss_cold | 875.42 | 1327.4 | met on the schematic |
| Bias block supply current, with the DAC units and the PB reference on VQ | at most 0.3 | 0.29794 | mA | ff_hot | 0.26276 | 0.29794 | met on the schematic |
| VQ below VDD with the DAC and the PB reference on it, which PB's headroom over the follower sink must absorb at ss_cold | at most 60 | 49.677 | mV | ss_hot | 38.081 | 49.677 | met on the schematic |
| PB within 0.1% of final before the first trial with 1.5 times the DAC gate area on PB, read against VQ | at most 195 | 311.53 | ns | ss_cold | 189.19 | 311.53 | missed on the schematic (stretch) |
| Bias supply current averaged from the end of the supply ramp until a late IBIAS arrives 500 ns later | at most 300 | 196.27 | uA | ff_cold | 149.94 | 196.27 | met on the schematic |
| Bias supply current averaged over the first microsecond with IBIAS absent | at most 300 | 100.14 | uA | ff_cold | 77.066 | 100.14 | met on the schematic |
| Bias supply current from 900 ns to 1 us with IBIAS absent, once the power-up kick has ended | at most 1 | 0.39143 | uA | ff_hot | 0.030349 | 0.39143 | met on the schematic |
| NB within 0.1% of final, counted from the start of a late IBIAS edge, the same window as at power-up | at most 195 | 56.589 | ns | ss_cold | 52.875 | 56.589 | met on the schematic |
| PB within 0.1% of final, read against VQ, counted from the start of a late IBIAS edge, the same window as at power-up | at most 195 | 208.85 | ns | ss_hot | 171.31 | 208.85 | missed on the schematic |
| VDD minus V(IBIAS) with IBIAS from a PMOS mirror | at least 450 | 875.97 | mV | ss_cold | 875.97 | 1327.4 | met on the schematic |
| PB replica loop phase margin, Tian probe at the follower gate inside the receiver | at least 45 | 50.373 | deg | ff_cold | 50.373 | 62.328 | met on the schematic |
| PB overshoot past its final value after a 1 uA step drawn from PB, percent of the dip | at most 20 | 7.4567 |  | ff_cold | 1.3933 | 7.4567 | met on the schematic |
| PB overshoot after a 20 nA step drawn from X, percent of the PB step | at most 20 | 2.7891 |  | ff_hot | 0.032769 | 2.7891 | met on the schematic |
| Input-referred VDD sensitivity, largest from 1 MHz to 500 MHz, code 28 and 7 uA of light, photodiode cathode on VPD | at most 5 | 19.724 | uA/V | ss_cold | 6.0741 | 19.724 | missed on the schematic |
| Input-referred VDD sensitivity, largest from 1 MHz to 500 MHz, code 60 and 15 uA of light, photodiode cathode on VPD | at most 5 | 20.524 | uA/V | ff_hot | 10.848 | 20.524 | missed on the schematic |
| Bias block VDD current with PD high and the host's 20 uA still flowing into IBIAS, which is not counted | at most 1 | 0.23846 | uA | ff_hot | 0.00027054 | 0.23846 | met on the schematic |
| NB within 0.1% of final, counted from PD falling | at most 300 | 41.507 | ns | ss_hot | 38.037 | 41.507 | met on the schematic |
| PB within 0.1% of final, read against VQ, counted from PD falling | at most 300 | 251.16 | ns | ss_cold | 145.66 | 251.16 | met on the schematic |
| DAC current within 25 nA after the 31 to 32 code edge | at most 1.5 | 0.9383 | ns | ss_cold | 0.30162 | 0.9383 | met on the schematic |
| DAC current within 25 nA after the 0 to 1 code edge | at most 1.5 | 0.57608 | ns | ss_cold | 0.06888 | 0.57608 | met on the schematic |
| DAC current at code 28, 7 uA within 5% | at least 6.65, at most 7.35 | 6.7559 | uA | ss_cold | 6.7559 | 7.1248 | met on the schematic |
| Comparator decision after the falling CLK edge, 1 mV input | at most 1 | 0.75666 | ns | ss_cold | 0.2956 | 0.75666 | met on the schematic |
| Comparator input capacitance in reset, the state held while EN is low | at most 15 | 12.926 | fF | ss_cold | 11.428 | 12.926 | met on the schematic |
| Largest voltage across two terminals of any comparator device over the comparator bench at 1.98 V, per device and time point | at most 1.98 | 2.2121 | V | ff_cold vdd=1.98 | 2.1633 | 2.2121 | missed on the schematic |
| Output buffer low-frequency gain, pin to pin | at least 0.75 | 0.83829 |  | ss_hot | 0.83829 | 0.85762 | met on the schematic |
| Output buffer -3 dB bandwidth into 100 fF | at least 2500 | 4016.1 | MHz | ss_hot | 4016.1 | 7699.2 | met on the schematic |
| Output buffer supply current | at most 2 | 0.83097 | mA | ff_hot | 0.70107 | 0.83097 | met on the schematic |
| Receiver VDD current in power-down, light and IBIAS from their own source, CLK running | at most 1 | 0.053499 | uA | tt | 0.053499 | 0.053499 | met on the schematic |
| Receiver VDD current in power-down at every corner, light and IBIAS from their own source, CLK running | at most 20 | 2.2385 | uA | ff_hot | 0.027027 | 2.2385 | met on the schematic |
| VDD less the highest V(IN) in power-down with 7 uA of light | at least 0 | 1170.5 | mV | ss_cold | 1170.5 | 1791.4 | met on the schematic |
| Lowest voltage of any receiver node, PD entered from operation and left | at least -300 | -263.26 | mV | ff_hot | -263.26 | -190.86 | met on the schematic |
| Highest voltage of any receiver node above VDD, PD entered from operation and left | at most 300 | 168.84 | mV | ff_hot | 123.68 | 168.84 | met on the schematic |
| Time from the DAC units' V_SG (VQ less PB) within 0.1% of PB's final level, counted from PD falling, to the MSB decision | at least 0 | 108.14 | ns | ss_cold | 108.14 | 224.07 | met on the schematic |
| Monitor DAC current at the MSB decision after PD falls over its final value | at least 0.995, at most 1.005 | 0.99918 |  | ss_cold | 0.99918 | 0.99986 | met on the schematic |
| PD falling to DONE | at most 600 | 476.54 | ns | ss_cold | 476.54 | 476.54 | met on the schematic |
| Vertical eye, PRBS7 at 500 Mb/s after a wake-up from power-down with light present | at least 150 | 534.16 | mV | ff_hot | 534.16 | 923.56 | met on the schematic |
| Vertical eye, PRBS7 at 500 Mb/s with 50 mVpp at 10 MHz on VDD, 7 uA of light | at least 150 | 528.43 | mV | ff_hot | 528.43 | 910.22 | met on the schematic |
| Vertical eye, PRBS7 at 500 Mb/s with 50 mVpp at 10 MHz on VDD, 15 uA of light (code 60) | at least 150 | 525.94 | mV | ff_hot | 525.94 | 910.07 | met on the schematic |
| Largest clock-to-output delay of CODE, routed, slow corner, 5% derate | at most 1.5 | 1.4091 | ns | tt | 1.4091 | 1.4091 | met |
| Transimpedance of the model, the specification's limit | at least 88 | 95.33 | dBOhm | ff_hot | 95.33 | 106.15 | met on the schematic |

Four own rows miss and stand in signoff/pending with their recorded attempts: the supply sensitivity at code 28 and at code 60 (6.07 to 20.5 uA/V against 5 uA/V, from 70.7 to 179.2 uA/V before VPD and VQ), PB's settling after a late IBIAS at ss_cold, ss_hot and ff_hot, and the comparator's device voltage at VDD = 1.98 V. signoff/pending also holds the logic's clock gate, which draws 1.47 uA at tt in power-down while CLK runs (flow power report), the stretch row of PB's settling with a grown DAC, the LA output level at two crossed corners, and the CPU time of `.ci/run`. The faults check passes 3 of 3: the positive Miller capacitor, the model slip (the TIA's R_D with its length slipped by a decimal place) and the inverted logic decision are each caught by their rows. The two drawn cells have configurations of their own, run in the same `.ci/run`. signoff/ch_stage.toml (stage gain at tt, DRC in KLayout and Magic, LVS, extraction) and signoff/limiting_amp.toml (LA gain and bandwidth on the extraction, DRC, LVS, and the planted strap break, which LVS catches) both end in SIGNOFF PASS. The cells measure 1933 um2 and 3858 um2. Their pictures are layout/ch_stage.png and layout/limiting_amp.png. The crossed corners of corners/crossed.toml, the C_N sweep, the input range, a 50-sample offset run at ff_hot and ss_cold and PB's settling after slow supply ramps are recorded in doc/crossed_corners.md, doc/cn_sweep.md, doc/input_range.md, doc/offset_worst.md and doc/ramp_settle.md, each naming its own run.

The run time of each bench in the same run is given below, from its run folders by scripts/bench_times.py (each run's wall time from its command file to its last log, which is its CPU time when it has a core of its own). The benches took 151 of the 164.6 CPU minutes, and the builds, the tests and the two drawn cells' configurations the rest.

| Bench | Runs | Minutes | Longest run (s) |
|---|---|---|---|
| offset | 40 | 30.5 | 54 |
| offset_chain | 200 | 17.2 | 11 |
| wake | 5 | 15.5 | 204 |
| dac_dnl | 150 | 12.3 | 11 |
| eye | 5 | 10.8 | 140 |
| wake_bright | 5 | 8.8 | 108 |
| model | 5 | 8.6 | 208 |
| power_down | 5 | 6.1 | 77 |
| bias_startup | 5 | 5.5 | 71 |
| dac_step | 5 | 4.7 | 60 |
| la_loop | 5 | 4.1 | 73 |
| comparator_offset | 60 | 4.0 | 5 |
| la_ac | 5 | 3.0 | 89 |
| la_offset | 60 | 2.9 | 5 |
| bias_settle | 5 | 2.6 | 34 |
| tia_startup | 10 | 2.5 | 22 |
| logic_flow | 1 | 2.3 | 138 |
| comparator | 10 | 2.0 | 13 |
| bias_pd | 5 | 1.5 | 20 |
| buffer_offset | 60 | 1.3 | 2 |
| noise | 5 | 1.2 | 21 |
| pb_step | 5 | 0.9 | 14 |
| rgc_loop | 5 | 0.9 | 14 |
| pb_loop | 5 | 0.5 | 8 |
| supply | 5 | 0.5 | 9 |
| ac | 5 | 0.4 | 6 |
| buffer_ac | 5 | 0.1 | 2 |
| tia_ac | 5 | 0.1 | 1 |
| logic_sim | 1 | 0.0 | 2 |
| all | 687 | 151.1 | |

## 2. Set-up and tests

Two commands do all the set-up and work. The first runs the main job, which builds the logic, the stimulus, the gm/ID tables, the layout and its merged extraction from source and runs `signoff run` on each configuration in signoff/, then prints signoff/pending. The second is the test command. It runs the Python tests and then the same sign-off, and it is what .ci/run calls after installing the Python packages of requirements.txt.

```
make signoff
make check
```

`make test` runs the Python tests alone, and `signoff sim signoff/receiver.toml BENCH --corner tt` runs one bench at one corner while designing. `make model`, `make logic-sim` and `make flow` build or run the model, the logic bench and the flow alone, and `make plots` draws the datasheet's curves from the last `make signoff`. Five longer runs are make targets whose results are recorded: `make cn-sweep` (doc/cn_sweep.md), `make offset-worst` (doc/offset_worst.md), `make ramp-settle`, which runs bias_settle after supply ramps of 100 ns, 1 us and 10 us (doc/ramp_settle.md), `make input-range`, which runs the eye at other light levels (doc/input_range.md), and `make crossed`, which runs each block's shortest bench, the eye and the power-down deck at the crossed corners of corners/crossed.toml (doc/crossed_corners.md, tabled by scripts/crossed_table.py).

## 3. Tools

The project needs these tools on the PATH.

| Tool | Use |
|---|---|
| signoff | The project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed in signoff/pending. |
| ngspice 45 | Every bench, with XSPICE d_cosim for the logic |
| Icarus Verilog | Compiles rtl/ with the kit's functional model of its clock gate (sky130_fd_sc_hd under PDK_ROOT) for d_cosim (`ivlng`), the logic bench and the reset test (`make logic-sim`) |
| OpenVAF | Compiles the Verilog-A model in model/ for ngspice (`make model`) |
| OpenROAD-flow-scripts with Yosys and OpenROAD (FLOW_HOME) | The stock flow of offset_cal on sky130hd and its routed timing (`make flow`) |
| Magic | Draws ch_stage and limiting_amp from layout/limiting_amp.tcl with the kit's device generators, and extracts them for signoff |
| Netgen and KLayout | LVS and the kit's DRC deck, run by signoff; KLayout's Python module also draws the layout pictures (`make pictures`) |
| Python 3.11 with numpy, pytest and matplotlib | gm/ID tables, stimulus, eye, duty-cycle and offset measurements, the silent-resistor check of the noise bench, the model's fit, the merged extraction, the flow's figures and power, the recorded sweeps, tests and the datasheet's curves (`make plots`) |
| SKY130 (sky130A and sky130_fd_sc_hd under PDK_ROOT) | Device models and the standard cells of the flow |

`.ci/run` installs the Python packages of requirements.txt, and with apt any of make, git, patch, Icarus Verilog, ngspice, Netgen, KLayout and Yosys that is missing. Debian serves ngspice 44 and Icarus Verilog 12, older than the versions above, which this machine has. OpenVAF, Magic, OpenROAD with its flow scripts and signoff come from no package here, so `.ci/run` stops with a message naming the one that is missing.

## 4. Layout of the repository

| Folder | Content |
|---|---|
| cells/ | One SPICE subcircuit a block |
| layout/ | The Magic script that draws ch_stage and limiting_amp, and their pictures with the script that made them |
| benches/ | ngspice decks, named as the locked limits name them, block benches, and the logic bench and reset test (logic/) |
| rtl/ | offset_cal and its d_cosim wrapper |
| model/ | The Verilog-A model of the chain and the decks of the model bench |
| flow/ | The ORFS configuration, constraints and script of offset_cal, and its timing script |
| tools/ | gm/ID and delay tables (`make gmid`), PRBS stimulus, eye, offset and node-range measurements, the model bench and its fit, the logic bench's runner, the flow's figures, the datasheet's curves |
| scripts/ | The recorded C_N sweep, the input range sweep, the table of the crossed corners and the run time of each bench of a sign-off run |
| corners/ | The crossed corners, run outside CI |
| tests/ | Tests of the Python measurements and tables, their cases (cases/) and the planted faults (faults/) |
| signoff/ | The locked limits, the project's configuration and the pending list |
| doc/ | The datasheet (datasheet.md) and its curves (plots/), design review table (design_review.rst), notes on design failures (notes/), recorded sweeps |
