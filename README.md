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

The receiver's figures are collected in the datasheet, doc/datasheet.md, with its curves. The table below is signoff's spec/table.md from `signoff run signoff/receiver.toml`, run by `.ci/run` in a fresh clone with an empty HOME beside a copy of shared/ on 2026-12-20 (8 cores), on commit 7e988a9. The whole of `.ci/run` took 11 min 20 s of wall time and 73 CPU minutes (4380 s of user time), ran 198 tests and exited 0. An earlier run of the same kind on commit afe84e6, whose cells and benches are the same, gave an identical table, and the datasheet's figures come from it. Every bench that holds the limiting amplifier simulates the extraction of its drawn layout (capacitance only, with the NB mirror fingers merged and the poly resistors written as the kit's generic models by `make extract`), and la_loop simulates the extraction of the drawn ch_stage. Every other block is its schematic, which is why signoff marks each row "on the schematic". The offset rows are over 8 fixed-seed mismatch samples at each corner. The model rows come from the Verilog-A model, fitted at each corner to block runs of the same sign-off, and the logic rows from Icarus and the stock OpenROAD flow.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Differential transimpedance, photodiode current to buffer output | at least 88 | 95.299 | dBOhm | ff_hot | 95.299 | 106.03 | met on the schematic |
| -3 dB bandwidth of the transimpedance | at least 350 | 841.89 | MHz | ss_hot | 841.89 | 1098.3 | met on the schematic |
| Peaking of the transimpedance above its low-frequency value | at most 1.5 | 0.0075 | dB | ss_cold | 0 | 0.0075 | met on the schematic |
| Input-referred noise current, 1 MHz to 500 MHz, rms (estimate from .noise) | at most 0.8 | 0.18764 | uA | ss_hot | 0.15966 | 0.18764 | met on the schematic |
| Phase margin of the RGC local loop, both halves | at least 50 | 64.395 | deg | tt | 64.395 | 69.845 | met on the schematic |
| Phase margin of each Cherry-Hooper local loop, negative Miller capacitors in place | at least 45 | 180 | deg | tt | 180 | 180 | met on the schematic |
| Vertical eye, differential, PRBS7 at 500 Mb/s after start-up calibration, typical | at least 150 | 835.86 | mV | tt | 835.86 | 835.86 | met on the schematic |
| Vertical eye, differential, PRBS7 at 500 Mb/s after start-up calibration | at least 150 | 534.75 | mV | ff_hot | 534.75 | 923.27 | met on the schematic |
| Supply power while receiving data | at most 25 | 12.666 | mW | tt | 12.666 | 12.666 | met on the schematic |
| Input-referred offset after the start-up search, magnitude | at most 0.75 | 0.2726 | uA | ff_hot sample 1 | 0.0052 | 0.2726 | met on the schematic |
| Input-referred offset before trim, one sigma (reported beside the offset row) | no limit | 1.3055 | uA | tt, sigma of 8 samples | 1.1651 | 1.498 | measured on the schematic (stretch) |
| Verilog-A model against the transistors, transimpedance | at most 1 | 0.22589 | dB | ss_cold | 0.024671 | 0.22589 | met on the schematic |
| Failed checks in the self-checking bench around the model | at most 0 | 0 |  | tt | 0 | 0 | met |
| Outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack, slow and fast, 5% derate | at least 0 | 0.0736 | ns | tt | 0.0736 | 0.0736 | met |
| Worst hold slack, slow and fast, 5% derate | at least 0 | 0.2194 | ns | tt | 0.2194 | 0.2194 | met |
| Violations left after detailed routing | at most 0 | 0 |  | tt | 0 | 0 | met |
| -3 dB bandwidth, stretch | at least 450 | 841.89 | MHz | ss_hot | 841.89 | 1098.3 | met on the schematic (stretch) |
| Vertical eye, PRBS15 at 500 Mb/s, from the Verilog-A model | at least 150 | 505.07 | mV | ff_hot | 505.07 | 867.61 | met on the schematic (stretch) |

The receiver meets every binding row at all five corners with the LA extracted, and the model agrees with the transistors within 0.23 dB. The LA's local loops never reach 0 dB, so la_loop prints 180 deg for them, and own rows hold each loop's least |1 + T| at 0.765 or more and its peak at -3 dB or less. The untrimmed offset now fits the DAC's range at 3 sigma (own row offset_untrimmed_3sigma, 5.41 uA at worst against 7 uA), because the TIA's R_D was raised to 4.42 kOhm (doc/notes/la-offset-on-the-extraction.md).

The project's own rows, from the same run, hold the design-review checks, the blocks alone, power-down and wake-up, the supply sensitivity, the model's transimpedance and the logic's clock-to-output delay.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| VDD less the IBIAS pin voltage, ac bench | at least 450 | 875.42 | mV | ss_cold | 875.42 | 1327.5 | met on the schematic |
| VDD less the IBIAS pin voltage, noise bench | at least 450 | 875.42 | mV | ss_cold | 875.42 | 1327.5 | met on the schematic |
| VDD less the highest IBIAS pin voltage while receiving data | at least 450 | 875.42 | mV | ss_cold | 875.42 | 1327.5 | met on the schematic |
| VDD less the highest IBIAS pin voltage, offset bench | at least 450 | 874.09 | mV | ss_cold sample 7 | 874.09 | 1328.5 | met on the schematic |
| Poly resistors of the simulated netlist that make no noise in the noise run | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Monitor DAC current at the MSB decision over its final value, after power-up | at least 0.995, at most 1.005 | 1.0014 |  | ss_hot | 0.99965 | 1.0014 | met on the schematic |
| Codes between the searched code and the nearer end of the DAC range | at least 1 | 16 |  | ff_cold sample 3 | 16 | 31 | met on the schematic |
| Input-referred offset before trim, 3 sigma, within the DAC's range below code 28 | at most 7 | 5.4085 | uA | ff_cold, 3sigma of 8 samples | -3.5915 | 5.4085 | met on the schematic |
| LA output at each counted decision against 4 ns later, in LSB | at most 0.1 | 0.0088109 |  | tt sample 4 | 0.0027118 | 0.0088109 | met on the schematic |
| Least V_DS above V_DSAT of the four LA tails, at the TIA's own output common mode | at least 50 | 89.875 | mV | ss_hot | 89.875 | 610.34 | met on the schematic |
| Duty-cycle distortion at the buffer output during data, mean rising against mean falling zero crossing | at most 40 | 11.15 | ps | ss_hot | 0.9 | 11.15 | met on the schematic |
| Lowest buffer output during data less the sinks' V_DSAT | at least 0 | 60.374 | mV | ss_hot | 60.374 | 544.48 | met on the schematic |
| Time from the end of the supply ramp until IN stays 0.5 V below VDD | at most 100 | 8.5741 | ns | ss_hot ibias_delay=0 | 0.8563 | 8.5741 | met on the schematic |
| Time from the end of the IBIAS ramp until IN stays within 5 mV of its final level | at most 150 | 32.962 | ns | ss_cold ibias_delay=0 | 0 | 32.962 | met on the schematic |
| Limiting amplifier low-frequency gain | at least 26 | 29.512 | dB | tt | 29.512 | 29.512 | met on the schematic |
| Limiting amplifier -3 dB bandwidth | at least 1000 | 1083.1 | MHz | ss_hot | 1083.1 | 1246.9 | met on the schematic |
| Limiting amplifier peaking | at most 1.5 | 0 | dB | tt | 0 | 0 | met on the schematic |
| Limiting amplifier supply current | at most 6 | 5.9153 | mA | ff_hot | 4.8665 | 5.9153 | met on the schematic |
| Limiting amplifier output common mode below VDD | at least 0.25, at most 0.35 | 0.26003 | V | ff_cold | 0.26003 | 0.31436 | met on the schematic |
| Limiting amplifier input capacitance a side | at most 25 | 21.828 | fF | ff_hot | 20.804 | 21.828 | met on the schematic |
| Limiting amplifier output, differential peak to peak, at 300 mV differential input | at least 300 | 921.09 | mV | ff_cold | 921.09 | 1153.9 | met on the schematic |
| Peak of each Cherry-Hooper local loop gain, which bounds the margin where the loop has no unity crossing | at most -3 | -7.558 | dB | ss_cold | -10.826 | -7.558 | met on the schematic |
| Least \|1 + T\| of each Cherry-Hooper differential loop, what 45 deg gives at a unity crossing | at least 0.765 | 0.83905 |  | ss_cold | 0.83905 | 0.9056 | met on the schematic |
| Phase margin of each Cherry-Hooper common-mode loop, 180 where it has no unity crossing | at least 45 | 180 | deg | tt | 180 | 180 | met on the schematic |
| Least \|1 + T\| of each Cherry-Hooper common-mode loop | at least 0.765 | 0.8932 |  | ff_cold | 0.8932 | 0.98073 | met on the schematic |
| Trim DAC DNL at the 31 to 32 carry, 3 sigma | at least -0.25, at most 0.25 | -0.23437 | LSB | ss_cold, 3sigma of 30 samples | -0.23437 | 0.17718 | met on the schematic |
| Comparator input offset, one sigma | at most 3 | 3.4101 | mV | tt, sigma of 30 samples | 3.1408 | 3.4101 | missed on the schematic |
| Output buffer input-referred offset, one sigma | at most 2 | 1.1711 | mV | ff_cold, sigma of 30 samples | 1.1513 | 1.1711 | met on the schematic |
| NB within 0.1% of final before the first trial, 195 ns after the supply starts to rise (rst_n at 40 ns, then 16 cycles) | at most 195 | 48.681 | ns | ss_hot | 45.032 | 48.681 | met on the schematic |
| PB within 0.1% of final before the first trial, 195 ns after the supply starts to rise (rst_n at 40 ns, then 16 cycles) | at most 195 | 192.45 | ns | ss_hot | 133.57 | 192.45 | met on the schematic |
| VDD minus V(IBIAS), room for a cascoded PMOS source | at least 450 | 875.42 | mV | ss_cold | 875.42 | 1327.4 | met on the schematic |
| Bias block supply current | at most 0.3 | 0.28027 | mA | ff_hot | 0.25015 | 0.28027 | met on the schematic |
| PB within 0.1% of final before the first trial with 1.5 times the DAC gate area on PB | at most 195 | 193.66 | ns | ff_cold | 166.03 | 193.66 | met on the schematic (stretch) |
| Bias supply current averaged from the end of the supply ramp until a late IBIAS arrives 500 ns later | at most 300 | 110.92 | uA | ff_cold | 55.162 | 110.92 | met on the schematic |
| Bias supply current averaged over the first microsecond with IBIAS absent | at most 300 | 56.635 | uA | ff_cold | 28.232 | 56.635 | met on the schematic |
| Bias supply current from 900 ns to 1 us with IBIAS absent, once the power-up kick has ended | at most 1 | 0.19612 | uA | ff_hot | 0.052748 | 0.19612 | met on the schematic |
| NB within 0.1% of final, counted from the start of a late IBIAS edge, the same window as at power-up | at most 195 | 56.297 | ns | ss_hot | 52.653 | 56.297 | met on the schematic |
| PB within 0.1% of final, counted from the start of a late IBIAS edge, the same window as at power-up | at most 195 | 209.51 | ns | ss_cold | 179.46 | 209.51 | missed on the schematic |
| VDD minus V(IBIAS) with IBIAS from a PMOS mirror | at least 450 | 875.97 | mV | ss_cold | 875.97 | 1327.4 | met on the schematic |
| PB replica loop phase margin, Tian probe at the follower gate inside the receiver | at least 45 | 52.629 | deg | ff_cold | 52.629 | 64.056 | met on the schematic |
| PB overshoot past its final value after a 1 uA step drawn from PB, percent of the dip | at most 20 | 5.5652 |  | ff_cold | 1.3385 | 5.5652 | met on the schematic |
| PB overshoot after a 20 nA step drawn from X, percent of the PB step | at most 20 | 5.6622 |  | ff_cold | 0 | 5.6622 | met on the schematic |
| Input-referred VDD sensitivity, largest from 1 MHz to 500 MHz, code 28 with the photodiode cathode on VDD | at most 5 | 179.19 | uA/V | ss_cold | 70.73 | 179.19 | missed on the schematic |
| Bias block VDD current with PD high and the host's 20 uA still flowing into IBIAS, which is not counted | at most 1 | 0.09559 | uA | ff_hot | 4.702e-05 | 0.09559 | met on the schematic |
| NB within 0.1% of final, counted from PD falling | at most 300 | 41.242 | ns | ss_hot | 37.812 | 41.242 | met on the schematic |
| PB within 0.1% of final, counted from PD falling | at most 300 | 213.48 | ns | ss_hot | 164.52 | 213.48 | met on the schematic |
| DAC current within 25 nA after the 31 to 32 code edge | at most 1.5 | 0.74644 | ns | ss_cold | 0.33168 | 0.74644 | met on the schematic |
| DAC current within 25 nA after the 0 to 1 code edge | at most 1.5 | 0.42886 | ns | ss_cold | 0.06568 | 0.42886 | met on the schematic |
| DAC current at code 28, 7 uA within 5% | at least 6.65, at most 7.35 | 6.693 | uA | ss_cold | 6.693 | 7.0863 | met on the schematic |
| Comparator decision after the falling CLK edge, 1 mV input | at most 1 | 0.94606 | ns | ss_cold | 0.33614 | 0.94606 | met on the schematic |
| Comparator input capacitance in reset, the state held while EN is low | at most 15 | 13.451 | fF | ss_hot | 12.035 | 13.451 | met on the schematic |
| Output buffer low-frequency gain, pin to pin | at least 0.75 | 0.83852 |  | ss_hot | 0.83852 | 0.85772 | met on the schematic |
| Output buffer -3 dB bandwidth into 100 fF | at least 2500 | 4025.6 | MHz | ss_hot | 4025.6 | 7721 | met on the schematic |
| Output buffer supply current | at most 2 | 0.83084 | mA | ff_hot | 0.70113 | 0.83084 | met on the schematic |
| Receiver VDD current in power-down, light and IBIAS from their own source, CLK running | at most 1 | 0.029516 | uA | tt | 0.029516 | 0.029516 | met on the schematic |
| Receiver VDD current in power-down at every corner, light and IBIAS from their own source, CLK running | at most 20 | 3.1691 | uA | ff_hot | 0.015385 | 3.1691 | met on the schematic |
| VDD less the highest V(IN) in power-down with 7 uA of light | at least 0 | 1574.8 | mV | ss_hot | 1574.8 | 1961.4 | met on the schematic |
| Time from PB within 0.1% of its final level, counted from PD falling, to the MSB decision | at least 0 | 96.653 | ns | ss_hot | 96.653 | 145.01 | met on the schematic |
| Monitor DAC current at the MSB decision after PD falls over its final value | at least 0.995, at most 1.005 | 1.0001 |  | ss_cold | 1.0001 | 1.0001 | met on the schematic |
| PD falling to DONE | at most 600 | 416.54 | ns | ff_cold | 416.54 | 416.54 | met on the schematic |
| Vertical eye, PRBS7 at 500 Mb/s after a wake-up from power-down with light present | at least 150 | 534.75 | mV | ff_hot | 534.75 | 923.27 | met on the schematic |
| Vertical eye, PRBS7 at 500 Mb/s with 50 mVpp at 10 MHz on VDD | at least 150 | 435.57 | mV | ff_hot | 435.57 | 876.18 | met on the schematic |
| Largest clock-to-output delay of CODE, routed, slow corner, 5% derate | at most 1.5 | 1.4264 | ns | tt | 1.4264 | 1.4264 | met |
| Transimpedance of the model, the specification's limit | at least 88 | 95.299 | dBOhm | ff_hot | 95.299 | 106.1 | met on the schematic |

Three own rows miss and stand in signoff/pending with their recorded attempts: the supply sensitivity at every corner, PB's settling after a late IBIAS at ss_cold and ss_hot, and the comparator's offset at tt and ff_cold. Two more items of signoff/pending are not rows of this run: the logic's clock gate, which draws 1.47 uA at tt in power-down while CLK runs (flow power report), and the LA output level at two crossed corners. The faults check passes 3 of 3: the positive Miller capacitor, the model slip (the TIA's R_D with its length slipped by a decimal place) and the inverted logic decision are each caught by their rows. The two drawn cells have configurations of their own, run in the same `.ci/run`. signoff/ch_stage.toml (stage gain at tt, DRC in KLayout and Magic, LVS, extraction) and signoff/limiting_amp.toml (LA gain and bandwidth on the extraction, DRC, LVS, and the planted strap break, which LVS catches) both end in SIGNOFF PASS. The cells measure 1933 um2 and 3858 um2. Their pictures are layout/ch_stage.png and layout/limiting_amp.png. The crossed corners of corners/crossed.toml, the C_N sweep, the input range and a 50-sample offset run at ff_hot and ss_cold are recorded in doc/crossed_corners.md, doc/cn_sweep.md, doc/input_range.md and doc/offset_worst.md, each naming its own run.

## 2. Set-up and tests

Two commands do all the set-up and work. The first runs the main job, which builds the logic, the stimulus, the gm/ID tables, the layout and its merged extraction from source and runs `signoff run` on each configuration in signoff/, then prints signoff/pending. The second is the test command. It runs the Python tests and then the same sign-off, and it is what .ci/run calls after installing the Python packages of requirements.txt.

```
make signoff
make check
```

`make test` runs the Python tests alone, and `signoff sim signoff/receiver.toml BENCH --corner tt` runs one bench at one corner while designing. `make model`, `make logic-sim` and `make flow` build or run the model, the logic bench and the flow alone, and `make plots` draws the datasheet's curves from the last `make signoff`. Four longer runs are make targets whose results are recorded: `make cn-sweep` (doc/cn_sweep.md), `make offset-worst` (doc/offset_worst.md), `make input-range`, which runs the eye at other light levels (doc/input_range.md), and `make crossed`, which runs each block's shortest bench, the eye and the power-down deck at the crossed corners of corners/crossed.toml (doc/crossed_corners.md, tabled by scripts/crossed_table.py).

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
| tools/ | gm/ID and delay tables (`make gmid`), PRBS stimulus, eye and offset measurements, the model bench and its fit, the logic bench's runner, the flow's figures, the datasheet's curves |
| scripts/ | The recorded C_N sweep, the input range sweep and the table of the crossed corners |
| corners/ | The crossed corners, run outside CI |
| tests/ | Tests of the Python measurements and tables, their cases (cases/) and the planted faults (faults/) |
| signoff/ | The locked limits, the project's configuration and the pending list |
| doc/ | The datasheet (datasheet.md) and its curves (plots/), design review table (design_review.rst), notes on design failures (notes/), recorded sweeps |
