# baffle-lumen optical receiver front end

## 1. Description

baffle-lumen is an inductorless 500 Mb/s optical receiver front end on SKY130 at 1.8 V. It converts the current of a photodiode into a limited differential voltage of about 0.7 V peak to peak and drives a 100 fF next-stage load. A pseudo-differential regulated-cascode (RGC) TIA is followed by a two-stage Cherry-Hooper limiting amplifier (LA) whose X nodes are relieved by cross-coupled negative Miller MIM capacitors, and by a source-follower buffer. The TIA's dummy half carries a replica of the photodiode and the output of a 6-bit trim DAC. At start-up a successive-approximation search (offset_cal, SystemVerilog) reads a StrongARM comparator at the LA output and sets the DAC, which cancels the average photocurrent and the chain's offset together. Every current is mirrored from one 20 uA reference.

```
 photodiode                                                      100 fF
   IN ---> tia (signal half) --TIAP--> limiting_amp --LAP--> output_buffer --> OUTP
  IND ---> tia (dummy half)  --TIAN--> 2 x ch_stage --LAN--> output_buffer --> OUTN
   ^                                          |
 trim_dac <-- CODE[5:0], DONE -- offset_cal <-- COMP -- comparator <-- CLK, EN
 bias: IBIAS 20 uA -> NB, PB
```

The figures in this datasheet come from `signoff run signoff/receiver.toml` in `.ci/run` on commit «COMMIT» (the sign-off run), unless a figure names another run. The LA is simulated from the capacitance extraction of its drawn layout in every bench of the chain. Every other block is its schematic with estimated wire loads. Figures marked "model" come from the Verilog-A model of section 4.3.

## 2. Pins

The macro `receiver` has the pins below. The logic `offset_cal` is a separate block that drives CLK-timed CODE, EN and DONE.

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| IN | input | photodiode anode, photocurrent flows in, cathode at VDD |
| IBIAS | input | 20 uA reference current, sunk |
| CLK | input | calibration clock, 100 MHz, 0 to VDD |
| EN | input | comparator enable, high while searching |
| DONE | input | high once the code is held, adds the half-LSB source |
| CODE0 to CODE5 | input | trim code, CODE5 is the MSB, 0.25 uA a step into the dummy input |
| COMP | output | comparator decision, 1 when the LA output is positive |
| OUTP, OUTN | output | buffer outputs, V(OUTP) - V(OUTN) rises with the photocurrent less the DAC current |

The logic block has the ports below.

| Port | Direction | Description |
|---|---|---|
| clk | input | 100 MHz |
| rst_n | input | asynchronous reset, active low |
| comp | input | from COMP |
| code[5:0] | output | to CODE0 to CODE5, 28 in reset |
| en | output | to EN |
| done | output | to DONE |

## 3. Operating conditions

The receiver is specified over the conditions below. The five sign-off corners pair slow devices with high poly resistance and MIM capacitance at 1.62 V, and fast devices with low ones at 1.98 V, each at -40 C and 85 C, with the typical corner at 1.8 V and 27 C.

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply voltage | 1.62 | 1.80 | 1.98 | V |
| Temperature | -40 | 27 | 85 | C |
| Photodiode capacitance, behind 50 Ohm | | 300 | | fF |
| Average photocurrent | | 7 | | uA |
| Data levels | | 2 and 12 | | uA |
| Data rate | | 500 | | Mb/s |
| Load on OUTP and OUTN | | 100 | | fF |
| IBIAS | | 20 | | uA |
| Calibration clock | | 100 | | MHz |

## 4. Electrical characteristics

### 4.1 Chain

The table gives the least, the typical (tt) and the greatest value over the five corners of the sign-off run, with the LA extracted.

«CHAIN_TABLE»

### 4.2 Blocks

The blocks' own figures come from their benches in the same run.

«BLOCK_TABLE»

### 4.3 Model

The Verilog-A model in model/ (tia.va, ch_stage.va and output_buffer.va, compiled by OpenVAF) has three parts. The TIA is an input admittance (the RGC's low-frequency input resistance, its rise towards a high-frequency value above the booster's pole, and the input capacitance) and a transimpedance with one output pole. Each Cherry-Hooper stage is a gain with a tanh limit at the LA's measured limiting level, followed by a pole pair given by its natural frequency and Q. The buffer is a gain with an output resistance into the 100 fF load. The photodiode (300 fF behind 50 Ohm) and the loads are elements of the model's deck, as in the transistor benches.

The model bench fits these parameters at each corner from block simulations of the TIA, the extracted LA and the buffer, each driven and loaded by its real neighbours, and compares the model's transimpedance with that of the transistor receiver at the same corner from 1 MHz up to the receiver's -3 dB frequency. It then runs a PRBS15 record (32767 bits at 500 Mb/s, 2 and 12 uA), which is too long for the transistors.

«MODEL_TABLE»

### 4.4 Curves

Transimpedance against frequency at the five corners (sign-off run, LA extracted):

![Transimpedance](plots/transimpedance.png)

Eye of PRBS7 at 500 Mb/s after the start-up search, at tt and at the corner with the smallest eye (sign-off run, LA extracted, noiseless transient):

![Eye](plots/eye_prbs7.png)

Input-referred noise current density (sign-off run, .noise):

![Input noise](plots/input_noise.png)

Input-referred offset of the eight mismatch samples at each corner, before the trim (the untrimmed figure) and after the search (sign-off run, LA extracted):

![Offset](plots/offset.png)

## 5. Start-up and calibration

The supply and IBIAS rise together, or IBIAS may arrive later. A start-up hold in each TIA half sinks IN until the TIA's sink line is up, and a kick in the bias block ends by itself, so the receiver reaches its operating point with or without IBIAS present. rst_n must be held low until the bias lines have settled; after a late IBIAS this takes up to «PB_LATE» ns for PB (section 8).

While rst_n is low the code is 28, the nominal average photocurrent of 7 uA, and EN and DONE are low. After rst_n rises the logic waits 16 cycles and raises EN. Each of the six trials takes two cycles. The code changes on a rising clock edge, the comparator decides on the falling edge, and the first decision after a change is discarded, so the DAC and the chain have 13.5 ns to settle. The second decision keeps the trial bit when COMP is 1 and clears it when COMP is 0. After the sixth trial EN falls, DONE rises at the 28th clock edge after rst_n and adds a half-LSB source, and the code is held until the next reset. The DAC spans 0 to 15.75 uA, so the search cancels an average photocurrent plus offset from -7 to +8.75 uA about the nominal code.

The logic bench checks the search in Icarus around a behavioural DAC, chain and comparator at 201 thresholds from below code 0 to above code 63, each with a settled comparator, one that settles after the discarded decision and one that disagrees on it, a reset at every point of a search, and the code held after DONE. The reset test fails on any unknown output after rst_n is released.

«LOGIC_TABLE»

## 6. Layout

The two Cherry-Hooper stages (ch_stage) and the limiting amplifier (limiting_amp) are drawn by layout/limiting_amp.tcl with Magic's device generators of the kit. Each input pair is common-centroid (ABBA with dummies), the second pair and the tails are interdigitated, and the two negative Miller capacitors are identical and placed side by side on the stage's axis. limiting_amp places two stages and draws the X-to-G straps and the interstage wiring. Both cells pass the kit's DRC in KLayout and Magic and LVS in Netgen, in their own sign-off configurations (signoff/ch_stage.toml and signoff/limiting_amp.toml). ch_stage measures «CH_AREA» um2 and limiting_amp «LA_AREA» um2. The other blocks are not drawn.

![Layout of limiting_amp](../layout/limiting_amp.png)

## 7. Changes from the SiGe BiCMOS original

The chain follows the inductorless receiver of "An inductorless fully differential optical receiver analog front end in IBM 7WL 0.18 um SiGe BiCMOS" (sections 2.1 to 2.3 and 3), whose HBTs reach 60 GHz and which runs from 3.3 V. The table lists what was changed to fit SKY130 CMOS at 1.8 V and why. The practice of emitter followers between stages and of supply choice against breakdown is that of B. Goll and H. Zimmermann, "A 10 Gb/s 0.25 um SiGe modulator driver for photonic-integration" (sections 2.1 and 2.4).

| Item | SiGe original | This receiver | Reason |
|---|---|---|---|
| Process and supply | 0.18 um SiGe BiCMOS, 60 GHz HBTs, 3.3 V | SKY130 CMOS, nfet_01v8 and pfet_01v8, 1.8 V | The kit on hand, and 1.8 V devices |
| Rate | 25 Gb/s, 17 GHz bandwidth | 500 Mb/s, 350 MHz required | MOS devices of 150 nm at tens of uA reach far lower transit frequencies than the HBTs |
| Headroom | 3.3 V stacks a cascode, a load and emitter followers | 1.8 V at 1.62 V worst, thresholds 70 to 130 mV higher at ss_cold | Each stack was budgeted at ss_cold. The TIA's load was cut to 2.97 kOhm to lift its output, and the LA tails keep 86 mV above V_DSAT at worst |
| Interstage coupling | Emitter followers shift the level between stages and drive the next one | Direct coupling, no followers inside the chain | A source follower at 1.8 V costs one V_GS of about 0.5 V of headroom, which the Cherry-Hooper stages can't spare. Only the output buffer is a follower |
| Cherry-Hooper load | A transistor with a base resistor as an active inductor load (section 2.2) | Poly resistor loads and resistive feedback from each output to its X node | An active inductor costs a V_GS of headroom, and at 500 Mb/s the bandwidth needs no peaking |
| Negative Miller capacitors | MOS capacitors in an N-well | cap_mim_m3_1, 1.5 um square | A MIM is linear and has no threshold at 1.8 V. The size was cut from 3 um so that the local loop keeps its return difference at the fast, high-MIM, cold crossing |
| Equaliser | Degenerated stage with peaking | None | At 500 Mb/s the chain has 1 GHz of bandwidth without peaking |
| Output buffer | fT doubler into 50 Ohm, 20 mA tail | NMOS source followers into 100 fF, 0.6 mA each | The load is an on-chip stage, not a 50 Ohm instrument |
| Offset and average photocurrent | Not treated | 6-bit trim DAC into the dummy input, set by a start-up search | A pseudo-differential input must cancel the average photocurrent at DC |
| Power | 132 mW | «POWER» mW at tt | Rate and load |

## 8. Known limitations

The figures below miss their limits or are not covered, and stand in signoff/pending with their best figure and the attempts recorded in doc/notes/.

«LIMITATIONS»
