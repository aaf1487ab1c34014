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

The table below is signoff's spec/table.md from `signoff run signoff/receiver.toml`, run by `.ci/run` in a fresh clone with an empty HOME on 2026-12-19 (8 cores), on the cells and benches of the commit that added it. The whole of `.ci/run` took 8 min 1 s of wall time, and the sign-off 60.7 CPU minutes. An earlier whole run, made before the eye and offset benches took their search logic from one shared file, gave the same table. Every figure is from the schematic, since no block is drawn yet, and the offset rows are over 8 fixed-seed mismatch samples at each corner.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Differential transimpedance, photodiode current to buffer output | at least 88 | 94.127 | dBOhm | ff_hot | 94.127 | 106.03 | met on the schematic |
| -3 dB bandwidth of the transimpedance | at least 350 | 1078.9 | MHz | ss_hot | 1078.9 | 1612.4 | met on the schematic |
| Peaking of the transimpedance above its low-frequency value | at most 1.5 | 0.6296 | dB | ss_cold | 1e-05 | 0.6296 | met on the schematic |
| Input-referred noise current, 1 MHz to 500 MHz, rms (estimate from .noise) | at most 0.8 | 0.22412 | uA | ss_hot | 0.18385 | 0.22412 | met on the schematic |
| Phase margin of the RGC local loop, both halves | at least 50 | 50.569 | deg | tt | 50.569 | 54.636 | met on the schematic |
| Phase margin of each Cherry-Hooper local loop, negative Miller capacitors in place | at least 45 | 180 | deg | tt | 180 | 180 | met on the schematic |
| Vertical eye, differential, PRBS7 at 500 Mb/s after start-up calibration, typical | at least 150 | 818.73 | mV | tt | 818.73 | 818.73 | met on the schematic |
| Vertical eye, differential, PRBS7 at 500 Mb/s after start-up calibration | at least 150 | 474.59 | mV | ff_hot | 474.59 | 905.24 | met on the schematic |
| Supply power while receiving data | at most 25 | 14.952 | mW | tt | 14.952 | 14.952 | met on the schematic |
| Input-referred offset after the start-up search, magnitude | at most 0.75 | 0.3128 | uA | ff_hot sample 4 | 0.0026 | 0.3128 | met on the schematic |
| Input-referred offset before trim, one sigma (reported beside the offset row) | no limit | 1.9799 | uA | tt, sigma of 8 samples | 1.7936 | 2.2364 | measured on the schematic (stretch) |
| Verilog-A model against the transistors, transimpedance | at most 1 |  | dB |  |  |  | not measured |
| Failed checks in the self-checking bench around the model | at most 0 |  |  |  |  |  | not measured |
| Outputs unknown after reset | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack, slow and fast, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack, slow and fast, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Violations left after detailed routing | at most 0 |  |  |  |  |  | not measured |
| -3 dB bandwidth, stretch | at least 450 | 1078.9 | MHz | ss_hot | 1078.9 | 1612.4 | met on the schematic (stretch) |
| Vertical eye, PRBS15 at 500 Mb/s, from the Verilog-A model | at least 150 |  | mV |  |  |  | not measured (stretch) |

The receiver meets every binding row on the schematic at all five corners. The Verilog-A model, the logic's bench and its flow are not built yet, and signoff/pending lists them with every other open item. The LA's local loops never reach 0 dB (their peak is at most -6.7 dB), so they have no unity crossing, and la_loop prints 180 degrees for such a loop beside the loop's peak, which an own row holds at -3 dB or less.

The project's own rows, from the same run, hold the design-review checks and the blocks alone.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| VDD less the IBIAS pin voltage, ac bench | at least 450 | 875.42 | mV | ss_cold | 875.42 | 1327.5 | met on the schematic |
| VDD less the IBIAS pin voltage, noise bench | at least 450 | 875.42 | mV | ss_cold | 875.42 | 1327.5 | met on the schematic |
| VDD less the highest IBIAS pin voltage while receiving data | at least 450 | 875.42 | mV | ss_cold | 875.42 | 1327.5 | met on the schematic |
| VDD less the highest IBIAS pin voltage, offset bench | at least 450 | 874.09 | mV | ss_cold sample 7 | 874.09 | 1328.5 | met on the schematic |
| Monitor DAC current at the MSB decision over its final value, after power-up | at least 0.995, at most 1.005 | 1.0014 |  | ss_hot | 0.99945 | 1.0014 | met on the schematic |
| Monitor DAC current at the MSB decision over its final value, from the operating point | at least 0.995, at most 1.005 | 1.0007 |  | ss_hot sample 3 | 0.99954 | 1.0007 | met on the schematic |
| LA output at each counted decision against 4 ns later, in LSB | at most 0.1 | 0.022844 |  | ss_cold sample 3 | 0.0036938 | 0.022844 | met on the schematic |
| Limiting amplifier low-frequency gain | at least 26 | 30.117 | dB | tt | 30.117 | 30.117 | met on the schematic |
| Limiting amplifier -3 dB bandwidth | at least 1000 | 1337.6 | MHz | ff_hot | 1337.6 | 1524.8 | met on the schematic |
| Limiting amplifier peaking | at most 1.5 | 0 | dB | tt | 0 | 0 | met on the schematic |
| Limiting amplifier supply current | at most 6 | 5.819 | mA | ff_hot | 5.3596 | 5.819 | met on the schematic |
| Limiting amplifier output common mode below VDD | at least 0.25, at most 0.35 | 0.25304 | V | ff_cold | 0.25304 | 0.33827 | met on the schematic |
| Limiting amplifier input capacitance a side | at most 25 | 21.009 | fF | ss_cold | 20.063 | 21.009 | met on the schematic |
| Limiting amplifier output, differential peak to peak, at 300 mV differential input | at least 300 | 896.01 | mV | ff_cold | 896.01 | 1260.5 | met on the schematic |
| Peak of each Cherry-Hooper local loop gain, which bounds the margin where the loop has no unity crossing | at most -3 | -6.6555 | dB | ss_cold | -10.843 | -6.6555 | met on the schematic |
| Trim DAC DNL at the 31 to 32 carry, 3 sigma | at least -0.25, at most 0.25 | 0.2447 | LSB | tt, 3sigma of 30 samples | -0.23737 | 0.2447 | met on the schematic |
| Comparator input offset, one sigma | at most 3 | 2.942 | mV | tt, sigma of 30 samples | 2.942 | 2.942 | met on the schematic |
| Output buffer input-referred offset, one sigma | at most 2 | 1.5841 | mV | tt, sigma of 30 samples | 1.5841 | 1.5841 | met on the schematic |
| NB within 0.1% of final before the first trial, 195 ns after the supply starts to rise (rst_n at 40 ns, then 16 cycles) | at most 195 | 48.492 | ns | ss_hot | 44.916 | 48.492 | met on the schematic |
| PB within 0.1% of final before the first trial, 195 ns after the supply starts to rise (rst_n at 40 ns, then 16 cycles) | at most 195 | 189.79 | ns | ss_hot | 118.22 | 189.79 | met on the schematic |
| VDD minus V(IBIAS), room for a cascoded PMOS source | at least 450 | 875.42 | mV | ss_cold | 875.42 | 1327.4 | met on the schematic |
| Bias block supply current | at most 0.3 | 0.28038 | mA | ff_hot | 0.25015 | 0.28038 | met on the schematic |
| DAC current within 25 nA after the 31 to 32 code edge | at most 1.5 | 1.23 | ns | ss_cold | 0.37054 | 1.23 | met on the schematic |
| DAC current within 25 nA after the 0 to 1 code edge | at most 1.5 | 0.44418 | ns | ff_hot | 0.06433 | 0.44418 | met on the schematic |
| DAC current at code 28, 7 uA within 5% | at least 6.65, at most 7.35 | 6.6953 | uA | ss_cold | 6.6953 | 7.0849 | met on the schematic |
| Comparator decision after the falling CLK edge, 1 mV input | at most 1 | 1.0375 | ns | ss_cold | 0.38525 | 1.0375 | missed on the schematic |
| Comparator input capacitance in reset, the state held while EN is low | at most 15 | 13.451 | fF | ss_hot | 12.035 | 13.451 | met on the schematic |
| Output buffer low-frequency gain, pin to pin | at least 0.75 | 0.78915 |  | ss_hot | 0.78915 | 0.84557 | met on the schematic |
| Output buffer -3 dB bandwidth into 100 fF | at least 2500 | 3988.3 | MHz | ss_hot | 3988.3 | 6111.3 | met on the schematic |
| Output buffer supply current | at most 2 | 1.9255 | mA | ff_hot | 1.8073 | 1.9255 | met on the schematic |

## 2. Set-up and tests

Two commands do all the set-up and work. The first runs the main job, which builds the logic, the stimulus and the gm/ID tables from source and runs `signoff run` on each configuration in signoff/, then prints signoff/pending. The second is the test command. It runs the Python tests and then the same sign-off, and it is what .ci/run calls after installing the Python packages of requirements.txt.

```
make signoff
make check
```

`make test` runs the Python tests alone, and `signoff sim signoff/receiver.toml BENCH --corner tt` runs one bench at one corner while designing. Three longer runs are make targets whose results are recorded: `make cn-sweep` (doc/cn_sweep.md), `make offset-worst` (doc/offset_worst.md) and `make crossed`, which runs each block's shortest bench and the eye at the crossed corners of corners/crossed.toml (doc/crossed_corners.md).

## 3. Tools

The project needs these tools on the PATH.

| Tool | Use |
|---|---|
| signoff | The project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed in signoff/pending. |
| ngspice 45 | Every bench, with XSPICE d_cosim for the logic |
| Icarus Verilog | Compiles rtl/ for d_cosim (`ivlng`) |
| Magic | Draws ch_stage and limiting_amp from layout/limiting_amp.tcl with the kit's device generators, and extracts them for signoff |
| Netgen and KLayout | LVS and the kit's DRC deck, run by signoff; KLayout's Python module also draws the layout pictures (`make pictures`) |
| Python 3.11 with numpy and pytest | gm/ID tables, stimulus, eye and offset measurements, tests |
| SKY130 (sky130A under PDK_ROOT) | Device models |

## 4. Layout of the repository

| Folder | Content |
|---|---|
| cells/ | One SPICE subcircuit a block |
| layout/ | The Magic script that draws ch_stage and limiting_amp, and their pictures with the script that made them |
| benches/ | ngspice decks, named as the locked limits name them, and block benches |
| rtl/ | offset_cal and its d_cosim wrapper |
| tools/ | gm/ID and delay tables (`make gmid`), PRBS stimulus, eye and offset measurements |
| scripts/ | The recorded C_N sweep |
| corners/ | The crossed corners, run outside CI |
| tests/ | Tests of the Python measurements and tables |
| signoff/ | The locked limits, the project's configuration and the pending list |
| doc/ | Design review table (design_review.rst), notes on design failures (notes/), recorded sweeps |
