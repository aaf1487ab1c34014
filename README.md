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

RESULTS

## 2. Set-up and tests

Two commands do all the set-up and work. The first runs the main job, which builds the logic, the stimulus and the gm/ID tables from source and runs `signoff run` on each configuration in signoff/. The second passes the tests, which are the Python tests followed by the same sign-off.

```
make signoff
bash .ci/run
```

`make test` runs the Python tests alone, and `signoff sim signoff/receiver.toml BENCH --corner tt` runs one bench at one corner while designing. `make cn-sweep` runs the recorded C_N sweep of doc/cn_sweep.md.

## 3. Tools

The project needs these tools on the PATH.

| Tool | Use |
|---|---|
| signoff | The project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed in signoff/pending. |
| ngspice 45 | Every bench, with XSPICE d_cosim for the logic |
| Icarus Verilog | Compiles rtl/ for d_cosim (`ivlng`) |
| Python 3.11 with numpy and pytest | gm/ID tables, stimulus, eye and offset measurements, tests |
| SKY130 (sky130A under PDK_ROOT) | Device models |

## 4. Layout of the repository

| Folder | Content |
|---|---|
| cells/ | One SPICE subcircuit a block |
| benches/ | ngspice decks named by the rows of signoff/receiver.limits.toml |
| rtl/ | offset_cal and its d_cosim wrapper |
| tools/ | gm/ID tables, PRBS stimulus, eye and offset measurements |
| signoff/ | The locked limits, the project's configuration and the pending list |
| doc/ | Design review table, notes on design failures, recorded sweeps |
