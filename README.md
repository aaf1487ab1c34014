# baffle-lumen

baffle-lumen is an inductorless 500 Mb/s optical receiver front end on SKY130 at 1.8 V. A pseudo-differential regulated-cascode TIA converts the photodiode current, a two-stage Cherry-Hooper limiting amplifier with cross-coupled negative Miller MIM capacitors raises it to a limited swing, and a source-follower buffer drives a 100 fF next-stage load. At start-up a successive-approximation search in SystemVerilog reads a StrongARM comparator and sets a 6-bit trim DAC into the TIA's dummy input, which cancels the average photocurrent and the chain's offset together.

```
 photodiode                                                      100 fF
   IN ---> tia (signal half) --TIAP--> limiting_amp --LAP--> output_buffer --> OUTP
  IND ---> tia (dummy half)  --TIAN--> 2 x ch_stage --LAN--> output_buffer --> OUTN
   ^                                          |
 trim_dac <-- CODE[5:0], DONE -- offset_cal <-- COMP -- comparator <-- CLK, EN
 bias: IBIAS 20 uA -> NB, PB
```

## 1. Results

The receiver's figures are collected in the datasheet, doc/datasheet.md, with its curves. The table below is signoff's spec/table.md from `signoff run signoff/receiver.toml`, run by `.ci/run` in a fresh clone with an empty HOME on 2026-12-20 (8 cores), on commit 6f3954b. The whole of `.ci/run` took 22 min 12 s of wall time and 143 CPU minutes. Every bench that holds the limiting amplifier simulates the extraction of its drawn layout (capacitance only, with the NB mirror fingers merged by `make extract`), and la_loop simulates the extraction of the drawn ch_stage. Every other block is its schematic, which is why signoff marks each row "on the schematic". The offset rows are over 8 fixed-seed mismatch samples at each corner. The model rows come from the Verilog-A model, fitted at each corner to block runs of the same sign-off, and the logic rows from Icarus and the stock OpenROAD flow.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Differential transimpedance, photodiode current to buffer output | at least 88 | 92.305 | dBOhm | ff_hot | 92.305 | 103.09 | met on the schematic |
| -3 dB bandwidth of the transimpedance | at least 350 | 1095.1 | MHz | ss_hot | 1095.1 | 1457.1 | met on the schematic |
| Peaking of the transimpedance above its low-frequency value | at most 1.5 | 0.0377 | dB | ss_cold | 2e-05 | 0.0377 | met on the schematic |
| Input-referred noise current, 1 MHz to 500 MHz, rms (estimate from .noise) | at most 0.8 | 0.22495 | uA | ss_hot | 0.19439 | 0.22495 | met on the schematic |
| Phase margin of the RGC local loop, both halves | at least 50 | 58.685 | deg | tt | 58.685 | 63.805 | met on the schematic |
| Phase margin of each Cherry-Hooper local loop, negative Miller capacitors in place | at least 45 | 180 | deg | tt | 180 | 180 | met on the schematic |
| Vertical eye, differential, PRBS7 at 500 Mb/s after start-up calibration, typical | at least 150 | 698.77 | mV | tt | 698.77 | 698.77 | met on the schematic |
| Vertical eye, differential, PRBS7 at 500 Mb/s after start-up calibration | at least 150 | 396.49 | mV | ff_hot | 396.49 | 904.81 | met on the schematic |
| Supply power while receiving data | at most 25 | 13.491 | mW | tt | 13.491 | 13.491 | met on the schematic |
| Input-referred offset after the start-up search, magnitude | at most 0.75 | 0.1724 | uA | ff_hot sample 4 | 0.004 | 0.1724 | met on the schematic |
| Input-referred offset before trim, one sigma (reported beside the offset row) | no limit | 3.0907 | uA | tt, sigma of 8 samples | 2.7238 | 3.5585 | measured on the schematic (stretch) |
| Verilog-A model against the transistors, transimpedance | at most 1 | 0.20361 | dB | ss_cold | 0.029218 | 0.20361 | met on the schematic |
| Failed checks in the self-checking bench around the model | at most 0 | 0 |  | tt | 0 | 0 | met |
| Outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack, slow and fast, 5% derate | at least 0 | 0.0486 | ns | tt | 0.0486 | 0.0486 | met |
| Worst hold slack, slow and fast, 5% derate | at least 0 | 0.2106 | ns | tt | 0.2106 | 0.2106 | met |
| Violations left after detailed routing | at most 0 | 0 |  | tt | 0 | 0 | met |
| -3 dB bandwidth, stretch | at least 450 | 1095.1 | MHz | ss_hot | 1095.1 | 1457.1 | met on the schematic (stretch) |
| Vertical eye, PRBS15 at 500 Mb/s, from the Verilog-A model | at least 150 | 384.16 | mV | ff_hot | 384.16 | 836.68 | met on the schematic (stretch) |

The receiver meets every binding row at all five corners with the LA extracted, and the model agrees with the transistors within 0.21 dB. The LA's local loops never reach 0 dB, so la_loop prints 180 deg for them, and own rows hold each loop's least |1 + T| at 0.765 or more and its peak at -3 dB or less. The untrimmed offset is larger on the extraction than on the schematic, enough to pass the DAC's range at 3 sigma, and is on signoff/pending (doc/notes/la-offset-on-the-extraction.md).

The project's own rows, from the same run, hold the design-review checks, the blocks alone, the model's transimpedance and the logic's clock-to-output delay.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| VDD less the IBIAS pin voltage, ac bench | at least 450 | 875.42 | mV | ss_cold | 875.42 | 1327.5 | met on the schematic |
| VDD less the IBIAS pin voltage, noise bench | at least 450 | 875.42 | mV | ss_cold | 875.42 | 1327.5 | met on the schematic |
| VDD less the highest IBIAS pin voltage while receiving data | at least 450 | 875.42 | mV | ss_cold | 875.42 | 1327.5 | met on the schematic |
| VDD less the highest IBIAS pin voltage, offset bench | at least 450 | 874.09 | mV | ss_cold sample 7 | 874.09 | 1328.5 | met on the schematic |
| Monitor DAC current at the MSB decision over its final value, after power-up | at least 0.995, at most 1.005 | 1.0014 |  | ss_hot | 0.99963 | 1.0014 | met on the schematic |
| Codes between the searched code and the nearer end of the DAC range | at least 1 | 12 |  | ff_hot sample 8 | 12 | 29 | met on the schematic |
| LA output at each counted decision against 4 ns later, in LSB | at most 0.1 | 0.011256 |  | ss_cold sample 1 | 0.0025564 | 0.011256 | met on the schematic |
| Least V_DS above V_DSAT of the four LA tails, at the TIA's own output common mode | at least 50 | 86.344 | mV | ss_hot | 86.344 | 606.87 | met on the schematic |
| Lowest buffer output during data less the sinks' V_DSAT | at least 0 | 138.68 | mV | ss_hot | 138.68 | 654.46 | met on the schematic |
| Time from the end of the supply ramp until IN stays 0.5 V below VDD | at most 100 | 9.186 | ns | ss_hot ibias_delay=0 | 0.99146 | 9.186 | met on the schematic |
| Time from the end of the IBIAS ramp until IN stays within 5 mV of its final level | at most 150 | 28.485 | ns | ss_hot ibias_delay=0 | 0 | 28.485 | met on the schematic |
| Limiting amplifier low-frequency gain | at least 26 | 29.516 | dB | tt | 29.516 | 29.516 | met on the schematic |
| Limiting amplifier -3 dB bandwidth | at least 1000 | 1083.4 | MHz | ss_hot | 1083.4 | 1238.1 | met on the schematic |
| Limiting amplifier peaking | at most 1.5 | 0 | dB | tt | 0 | 0 | met on the schematic |
| Limiting amplifier supply current | at most 6 | 5.9197 | mA | ff_hot | 4.8649 | 5.9197 | met on the schematic |
| Limiting amplifier output common mode below VDD | at least 0.25, at most 0.35 | 0.26003 | V | ff_cold | 0.26003 | 0.31437 | met on the schematic |
| Limiting amplifier input capacitance a side | at most 25 | 21.827 | fF | ff_hot | 20.801 | 21.827 | met on the schematic |
| Limiting amplifier output, differential peak to peak, at 300 mV differential input | at least 300 | 921.09 | mV | ff_cold | 921.09 | 1154 | met on the schematic |
| Peak of each Cherry-Hooper local loop gain, which bounds the margin where the loop has no unity crossing | at most -3 | -7.5538 | dB | ss_cold | -10.823 | -7.5538 | met on the schematic |
| Least \|1 + T\| of each Cherry-Hooper differential loop, what 45 deg gives at a unity crossing | at least 0.765 | 0.82302 |  | ss_cold | 0.82302 | 0.90373 | met on the schematic |
| Phase margin of each Cherry-Hooper common-mode loop, 180 where it has no unity crossing | at least 45 | 180 | deg | tt | 180 | 180 | met on the schematic |
| Least \|1 + T\| of each Cherry-Hooper common-mode loop | at least 0.765 | 0.91692 |  | ff_cold | 0.91692 | 0.97726 | met on the schematic |
| Trim DAC DNL at the 31 to 32 carry, 3 sigma | at least -0.25, at most 0.25 | 0.18612 | LSB | ff_cold, 3sigma of 30 samples | -0.1741 | 0.18612 | met on the schematic |
| Comparator input offset, one sigma | at most 3 | 2.942 | mV | tt, sigma of 30 samples | 2.942 | 2.942 | met on the schematic |
| Output buffer input-referred offset, one sigma | at most 2 | 1.8936 | mV | tt, sigma of 30 samples | 1.8936 | 1.8936 | met on the schematic |
| NB within 0.1% of final before the first trial, 195 ns after the supply starts to rise (rst_n at 40 ns, then 16 cycles) | at most 195 | 48.509 | ns | ss_hot | 44.914 | 48.509 | met on the schematic |
| PB within 0.1% of final before the first trial, 195 ns after the supply starts to rise (rst_n at 40 ns, then 16 cycles) | at most 195 | 192 | ns | ss_hot | 133.57 | 192 | met on the schematic |
| VDD minus V(IBIAS), room for a cascoded PMOS source | at least 450 | 875.42 | mV | ss_cold | 875.42 | 1327.4 | met on the schematic |
| Bias block supply current | at most 0.3 | 0.28038 | mA | ff_hot | 0.25015 | 0.28038 | met on the schematic |
| PB within 0.1% of final before the first trial with 1.5 times the DAC gate area on PB | at most 195 | 193.4 | ns | ff_cold | 165.15 | 193.4 | met on the schematic (stretch) |
| Bias supply current averaged from the end of the supply ramp until a late IBIAS arrives 500 ns later | at most 300 | 106.25 | uA | ff_cold | 51.956 | 106.25 | met on the schematic |
| Bias supply current averaged over the first microsecond with IBIAS absent | at most 300 | 54.251 | uA | ff_cold | 26.595 | 54.251 | met on the schematic |
| Bias supply current from 900 ns to 1 us with IBIAS absent, once the power-up kick has ended | at most 1 | 0.15253 | uA | ss_hot | 0.052677 | 0.15253 | met on the schematic |
| NB within 0.1% of final, counted from the start of a late IBIAS edge, the same window as at power-up | at most 195 | 56.12 | ns | ss_hot | 52.528 | 56.12 | met on the schematic |
| PB within 0.1% of final, counted from the start of a late IBIAS edge, the same window as at power-up | at most 195 | 209.75 | ns | ss_cold | 178.93 | 209.75 | missed on the schematic |
| VDD minus V(IBIAS) with IBIAS from a PMOS mirror | at least 450 | 875.97 | mV | ss_cold | 875.97 | 1327.4 | met on the schematic |
| PB replica loop phase margin, Tian probe at the follower gate inside the receiver | at least 45 | 52.63 | deg | ff_cold | 52.63 | 64.057 | met on the schematic |
| PB overshoot past its final value after a 1 uA step drawn from PB, percent of the dip | at most 20 | 5.5641 |  | ff_cold | 1.3385 | 5.5641 | met on the schematic |
| PB overshoot after a 20 nA step drawn from X, percent of the PB step | at most 20 | 5.6622 |  | ff_cold | 0 | 5.6622 | met on the schematic |
| DAC current within 25 nA after the 31 to 32 code edge | at most 1.5 | 0.7089 | ns | ss_cold | 0.33141 | 0.7089 | met on the schematic |
| DAC current within 25 nA after the 0 to 1 code edge | at most 1.5 | 0.42683 | ns | ss_cold | 0.06569 | 0.42683 | met on the schematic |
| DAC current at code 28, 7 uA within 5% | at least 6.65, at most 7.35 | 6.7047 | uA | ss_cold | 6.7047 | 7.0945 | met on the schematic |
| Comparator decision after the falling CLK edge, 1 mV input | at most 1 | 1.0375 | ns | ss_cold | 0.38525 | 1.0375 | missed on the schematic |
| Comparator input capacitance in reset, the state held while EN is low | at most 15 | 13.451 | fF | ss_hot | 12.035 | 13.451 | met on the schematic |
| Output buffer low-frequency gain, pin to pin | at least 0.75 | 0.86405 |  | ss_hot | 0.86405 | 0.88415 | met on the schematic |
| Output buffer -3 dB bandwidth into 100 fF | at least 2500 | 4757.3 | MHz | ss_hot | 4757.3 | 7650.3 | met on the schematic |
| Output buffer supply current | at most 2 | 1.2573 | mA | ff_hot | 1.0635 | 1.2573 | met on the schematic |
| Largest clock-to-output delay of CODE, routed, slow corner, 5% derate | at most 1.5 | 1.4514 | ns | tt | 1.4514 | 1.4514 | met |
| Transimpedance of the model, the specification's limit | at least 88 | 92.305 | dBOhm | ff_hot | 92.305 | 103.12 | met on the schematic |

Two own rows miss and stand in signoff/pending with their recorded attempts: the comparator's decision at ss_cold and PB's settling after a late IBIAS. The faults check passes: the positive Miller capacitor, the model slip and the inverted logic decision are each caught by their rows. The two drawn cells have configurations of their own, run in the same `.ci/run`. signoff/ch_stage.toml (stage gain at tt, DRC in KLayout and Magic, LVS, extraction) and signoff/limiting_amp.toml (LA gain and bandwidth on the extraction, DRC, LVS, and the planted strap break, which LVS catches) both end in SIGNOFF PASS. The cells measure 1933 um2 and 3858 um2. Their pictures are layout/ch_stage.png and layout/limiting_amp.png. The crossed corners of corners/crossed.toml, the C_N sweep and a 50-sample offset run at ff_hot and ss_cold are recorded in doc/crossed_corners.md, doc/cn_sweep.md and doc/offset_worst.md, each naming its own run.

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
