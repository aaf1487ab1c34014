# baffle-lumen optical receiver front end

## 1. Description

baffle-lumen is an inductorless 500 Mb/s optical receiver front end on SKY130 at 1.8 V. It converts the current of a photodiode into a limited differential voltage of about 0.8 V peak to peak and drives a 100 fF next-stage load. A pseudo-differential regulated-cascode (RGC) TIA is followed by a two-stage Cherry-Hooper limiting amplifier (LA) whose X nodes are relieved by cross-coupled negative Miller MIM capacitors, and by a source-follower buffer. The TIA's dummy half carries a replica of the photodiode and the output of a 6-bit trim DAC. At start-up a successive-approximation search (offset_cal, SystemVerilog) reads a comparator at the LA output (a first stage ahead of a StrongARM latch) and sets the DAC, which cancels the average photocurrent and the chain's offset together. Every current is mirrored from one 20 uA reference, and a PD pin cuts them all, after which the search runs again. The photodiode's cathode and its replica return to VPD, a filtered copy of VDD made on chip, and the DAC and its bias reference hang from a second filtered rail, VQ, so that supply ripple reaches the input much more weakly.

```
 photodiode                                                      100 fF
   IN ---> tia (signal half) --TIAP--> limiting_amp --LAP--> output_buffer --> OUTP
  IND ---> tia (dummy half)  --TIAN--> 2 x ch_stage --LAN--> output_buffer --> OUTN
   ^                                          |
 trim_dac <-- CODE[5:0], DONE -- offset_cal <-- COMP -- comparator <-- CLK, EN
 bias: IBIAS 20 uA -> NB, PB, VQ      PD -> bias, tia, trim_dac, output_buffer, offset_cal
 tia: VDD -> VPD (photodiode cathode, replica)
```

The figures in this datasheet come from `signoff run signoff/receiver.toml` in `.ci/run` on commit 5ed203a (2026-12-20, 8 cores) (the sign-off run), unless a figure names another run. The LA is simulated from the capacitance extraction of its drawn layout in every bench of the chain. Every other block is its schematic with estimated wire loads. Figures marked "model" come from the Verilog-A model of section 4.3.

## 2. Pins

The macro `receiver` has the pins below. The logic `offset_cal` is a separate block that drives CLK-timed CODE, EN and DONE.

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| IN | input | photodiode anode, photocurrent flows in, cathode at VPD |
| VPD | output | filtered supply for the photodiode's cathode, also the replica's return (section 2.1) |
| IBIAS | input | 20 uA reference current, sunk |
| CLK | input | calibration clock, 100 MHz, 0 to VDD |
| EN | input | comparator enable, high while searching |
| DONE | input | high once the code is held, adds the half-LSB source |
| PD | input | power-down, high cuts every current of the receiver (section 6) |
| CODE0 to CODE5 | input | trim code, CODE5 is the MSB, 0.25 uA a step into the dummy input |
| COMP | output | comparator decision, 1 when the LA output is positive |
| OUTP, OUTN | output | buffer outputs, V(OUTP) - V(OUTN) rises with the photocurrent less the DAC current, held at VSS in power-down |

### 2.1 Application circuit

The photodiode is connected between IN (anode) and VPD (cathode), and VPD is not loaded otherwise. VPD is VDD through 5.2 kOhm of poly (res_high_po) with 30 pF of MOS capacitance to VSS, a corner near 1 MHz, so the photodiode and its on-chip replica, which differ by up to 43 fF over the corners, see the same quiet node. The photocurrent flows through the filter, and VPD stands 64 to 89 mV (ff_cold to ss_hot) below VDD at 15 uA of light. A PMOS switch shorts the filter while the TIA's start-up hold is on (supply ramp, late IBIAS, power-down), so VPD starts each search near its level. The DAC's rail VQ (2.1 kOhm and 37 pF, about 21 uA, 38 to 50 mV below VDD) is internal.

### 2.2 Logic block

The logic block has the ports below.

| Port | Direction | Description |
|---|---|---|
| clk | input | 100 MHz |
| rst_n | input | asynchronous reset, active low, held low after power-up for the time of section 5 |
| pd | input | power-down, high holds the reset state and stops the clock |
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

| Parameter | Conditions | Min | Typ | Max | Unit | Limit |
|---|---|---|---|---|---|---|
| Differential transimpedance | IN to OUTP - OUTN, 1 MHz | 95.3 (ff_hot) | 101.0 | 106.1 (ss_cold) | dBOhm | at least 88 |
| -3 dB bandwidth | | 842 (ss_hot) | 970 | 1097 (ff_cold) | MHz | at least 350 |
| Input-referred noise current | 1 to 500 MHz, estimate from .noise | 0.160 | 0.169 | 0.187 (ss_hot) | uA rms | at most 0.8 |
| RGC local loop phase margin | both halves | 64.4 (tt) | 64.4 | 69.8 | deg | at least 50 |
| Vertical eye | PRBS7 at 500 Mb/s after the search, noiseless | 534 (ff_hot) | 836 | 924 (ss_hot) | mV | at least 150 |
| Duty-cycle distortion | the same record | 0.5 | 10.8 | 10.8 (tt) | ps | at most 40 |
| Supply power | while receiving data | | 12.7 | | mW | at most 25 at tt |
| Offset after the search | magnitude, 8 samples a corner | | | 0.147 | uA | at most 0.75 |
| Offset before the trim | one sigma of 8 samples (transient bench) | | | 2.32 | uA | none |
| Offset before the trim, mean and 3 sigma | 40 samples a corner (operating-point bench) | | | 6.07 | uA | within 7 |
| Searched code from the nearer end of the range | 8 samples a corner | 14 | | | codes | at least 1 |

### 4.2 Blocks

The blocks' own figures come from their benches in the same run. Where only one figure is given it is the worst corner's, which the run's report holds; the LA rows with three figures are unchanged blocks whose corner spread was tabled from the earlier run on commit afe84e6 and agrees with this run's worst figures.

| Block | Parameter | Min | Typ | Max | Unit | Limit |
|---|---|---|---|---|---|---|
| LA | Low-frequency gain | | 29.5 | | dB | at least 26 at tt |
| LA | -3 dB bandwidth, loaded by buffer and comparator | 1085 (ss_hot) | | | MHz | at least 1000 |
| LA | Input capacitance a side | 20.8 | 21.4 | 21.8 (ff_hot) | fF | at most 25 |
| LA | Limited output, 300 mV differential input | 921 (ff_cold) | 1044 | 1154 | mVpp | at least 300 |
| LA | Supply current | 4.87 | 5.45 | 5.92 (ff_hot) | mA | at most 6 |
| LA | Output common mode below VDD | 0.260 (ff_cold) | 0.292 | 0.314 | V | 0.25 to 0.35 |
| Comparator | Decision after the falling CLK edge, 1 mV | 0.296 | 0.429 | 0.757 (ss_cold) | ns | at most 1 |
| Comparator | Input offset, one sigma of 30 samples, tt and ff_cold | | 2.39 (tt) | 2.30 (ff_cold) | mV | at most 3 |
| Comparator | Input capacitance in reset (EN low) | 11.4 | 12.1 | 12.9 (ss_cold) | fF | at most 15 |
| Comparator | Largest voltage across two terminals of a device, bench at 1.98 V | 2.163 | 2.184 | 2.212 (ff_cold) | V | at most 1.98, missed |
| Comparator | Idle current, EN low, CLK running | 0.09 | 0.13 | 0.58 (ff_hot) | uA | |
| TIA | VPD below VDD at 15 uA of light | 64 | 77 | 89 (ss_hot) | mV | at most 100 |
| TIA | Sum of the currents into IN at the operating point | | 0.0004 | 0.0092 (ff_hot) | nA | at most 10 |
| LA | Input offset from its nulled output, one sigma of 30 samples, tt and ff_cold | | | 7.44 | mV | at most 9 |
| Buffer | Gain, pin to pin | 0.838 (ss_hot) | | | | at least 0.75 |
| Buffer | -3 dB bandwidth into 100 fF | 4016 (ss_hot) | | | MHz | at least 2500 |
| Buffer | Input offset, one sigma of 30 samples, tt and ff_cold | | | 0.94 | mV | at most 2 |
| Buffer | Supply current | 0.70 | 0.77 | 0.83 (ff_hot) | mA | at most 2 |
| Buffer | Lowest output during data above the sinks' V_DSAT | 61 (ss_hot) | | | mV | at least 0 |
| Trim DAC | Current at code 28 | 6.76 | | | uA | 6.65 to 7.35 |
| Trim DAC | DNL at the 31 to 32 carry, 3 sigma of 30 samples | | | 0.155 | LSB | within 0.25 |
| Bias | Supply current, with the DAC and PB's reference on VQ | 0.263 | 0.283 | 0.298 (ff_hot) | mA | at most 0.3 |
| Bias | VQ below VDD | 38 | 44 | 50 (ss_hot) | mV | at most 60 |

The LA figures are of its extraction, the others of schematics. Referred to the input through the LA's gain (29.5 dB at tt) and the TIA's 4398 Ohm (tia_ac at tt), the comparator's offset of 2.39 mV sigma is 0.018 uA, which the search trims with the rest. The comparator is a first stage (a 6/1 um NMOS pair in moderate inversion with 23 kOhm loads, gain 4.4 at tt, powered only while EN is high) ahead of the StrongARM latch.

### 4.3 Model

The Verilog-A model in model/ (tia.va, ch_stage.va and output_buffer.va, compiled by OpenVAF) has three parts. The TIA is an input admittance (the RGC's low-frequency input resistance, its rise towards a high-frequency value above the booster's pole, and the input capacitance) and a transimpedance with one output pole. Each Cherry-Hooper stage is a gain with a tanh limit at the LA's measured limiting level, followed by a pole pair given by its natural frequency and Q. The buffer is a gain with an output resistance into the 100 fF load. The photodiode (300 fF behind 50 Ohm) and the loads are elements of the model's deck, as in the transistor benches.

The model bench fits these parameters at each corner from block simulations of the TIA, the extracted LA and the buffer, each driven and loaded by its real neighbours, and compares the model's transimpedance with that of the transistor receiver at the same corner from 1 MHz up to the receiver's -3 dB frequency. It then runs a PRBS15 record (32767 bits at 500 Mb/s, 2 and 12 uA), which is too long for the transistors.

In the sign-off run the model agrees with the transistors within 0.249 dB at every corner, its transimpedance is 95.3 dBOhm at worst (ff_hot) and its PRBS15 eye 506 mV at worst. The figures at each corner below, with some of the fitted parameters, are from the earlier sign-off run on commit afe84e6, before this TIA's changes, and were not tabled again. The transistor receiver's own bandwidth is beside the model's.

| Corner | Gain error | Model transimpedance | Model bandwidth | Receiver bandwidth | PRBS15 eye | TIA transimpedance | Stage gains | Stage limit |
|---|---|---|---|---|---|---|---|---|
| tt | 0.07 dB | 101.0 dBOhm | 978 MHz | 969 MHz | 756 mV | 4421 Ohm | 5.48, 5.45 | 529 mV |
| ss_cold | 0.23 dB | 106.1 dBOhm | 910 MHz | 903 MHz | 868 mV | 4855 Ohm | 7.03, 7.02 | 528 mV |
| ss_hot | 0.14 dB | 102.8 dBOhm | 849 MHz | 842 MHz | 862 mV | 5149 Ohm | 5.66, 5.64 | 584 mV |
| ff_cold | 0.03 dB | 100.1 dBOhm | 1102 MHz | 1098 MHz | 678 mV | 3701 Ohm | 5.66, 5.63 | 466 mV |
| ff_hot | 0.02 dB | 95.3 dBOhm | 992 MHz | 988 MHz | 505 mV | 3923 Ohm | 4.18, 4.15 | 510 mV |

The gain error is at most 1 dB (model_agreement), and the PRBS15 eye is a stretch row of at least 150 mV. The PRBS15 eye is noiseless, as the transistor eye is.

### 4.4 Curves

The curves are drawn by tools/datasheet_plots.py (`make plots`) from the sign-off run's folders.

Transimpedance against frequency at the five corners (sign-off run, LA extracted):

![Transimpedance](plots/transimpedance.png)

Eye of PRBS7 at 500 Mb/s after the start-up search, at tt and at the corner with the smallest eye (sign-off run, LA extracted, noiseless transient):

![Eye](plots/eye_prbs7.png)

Input-referred noise current density (sign-off run, .noise):

![Input noise](plots/input_noise.png)

Input-referred offset of the eight mismatch samples at each corner, before the trim (the untrimmed figure) and after the search (sign-off run, LA extracted):

![Offset](plots/offset.png)

## 5. Start-up and calibration

The supply and IBIAS rise together, or IBIAS may arrive later. A start-up hold in each TIA half sinks IN until the TIA's sink line is up, and a kick in the bias block ends by itself, so the receiver reaches its operating point with or without IBIAS present. rst_n must be held low until the bias lines have settled. After a supply ramp of up to 10 us, with IBIAS rising with the supply, rst_n must be held low for at least 450 ns after VDD reaches its final value. PB has then settled on the schematic after ramps of 100 ns, 1 us and 10 us at the five corners (`make ramp-settle`, doc/ramp_settle.md). rst_n released 40 ns after the end of a 1 us ramp fails the offset limit at ss_cold, because the first trials of the search are taken while the DAC's current still moves. After a late IBIAS, PB takes up to 210 ns to settle (section 10). A wake-up from power-down needs no such wait (section 6).

While rst_n is low the code is 28, the nominal average photocurrent of 7 uA, and EN and DONE are low. After rst_n rises the logic waits 16 cycles and raises EN. Each of the six trials takes two cycles. The code changes on a rising clock edge, the comparator decides on the falling edge, and the first decision after a change is discarded, so the DAC and the chain have 13.5 ns to settle. The second decision keeps the trial bit when COMP is 1 and clears it when COMP is 0. After the sixth trial EN falls, DONE rises at the 28th clock edge after rst_n and adds a half-LSB source, and the code is held until the next reset. The DAC spans 0 to 15.75 uA, so the search cancels an average photocurrent plus offset from -7 to +8.75 uA about the nominal code.

The logic bench checks the search in Icarus around a behavioural DAC, chain and comparator at 201 thresholds from below code 0 to above code 63, each with a settled comparator, one that settles after the discarded decision and one that disagrees on it, a reset at every point of a search, and the code held after DONE. It also raises PD at every edge of a search, releases PD and rst_n together and in either order, and checks the 30-cycle wait after PD exactly, 41,845 checks in all. The kit's functional model of the clock gate is simulated with the RTL. The reset test fails on any unknown output after rst_n or PD alone is released.

The logic's figures from the same run are given below. The flow's figures are of the routed block on sky130_fd_sc_hd, timed with OpenRCX parasitics at ss_n40C_1v60 and ff_n40C_1v95, each alone, with a 5% derate on cells and nets and a 100 MHz clock.

| Parameter | Value | Unit | Limit |
|---|---|---|---|
| Failed checks of the logic bench | 0 | | 0 |
| Unknown outputs after reset | 0 | | 0 |
| Worst setup slack, slow and fast | 0.074 | ns | at least 0 |
| Worst hold slack, slow and fast | 0.219 | ns | at least 0 |
| Violations after detailed routing | 0 | | 0 |
| CODE clock to output, slow corner | 1.426 | ns | at most 1.5 |
| Power-down current of the logic, CLK running, tt_025C_1v80 | 1.47 | uA | none (signoff/pending) |

The eye and offset benches give the logic's d_cosim instance an output delay of 1.5 ns, which the routed clock-to-output delay stays under.

## 6. Power-down and wake-up

While PD is high every current of the receiver is cut. The bias block shorts IBIAS's gate line to VSS, so the host's 20 uA leaves through that switch, holds PG and PB at VDD and NB at VSS, clamps the kick node to VSS from the PD pin and holds VQ at VDD. The trim DAC pulls every internal node low, except the half-LSB source's midpoint, which it holds at VQ. In each TIA half a PMOS header opens the booster's load and an NMOS holds M1's gate low, while the start-up hold clamps IN, so the photocurrent has a path and IN stays well below VDD. The output buffer's header cuts its followers and OUTP and OUTN are held at VSS. The comparator's clock is gated by EN at its first gate and its first stage is off, and offset_cal stops its own clock through the kit's clock gate and holds code 28 with EN and DONE low.

When PD falls, the bias block's kick fires as it does on the supply ramp, and the TIA's start-up hold lets go once the sink line is up. The buffer's header turns on over about 20 ns, so that it does not kick the LA's outputs. offset_cal waits 36 cycles (WAKE_WAIT) instead of 16, because PB and VQ restart from VDD, and then runs the search. The host must hold steady light at the average level from PD falling until DONE, because a decision taken on data reads whatever bit is present. A search can be repeated at any time by pulsing PD or rst_n under steady light, which is how the average light is re-calibrated. A rising CLK edge that finds rst_n low ends the long wait, so a host that holds rst_n low past PD's fall must release it 20 or more cycles after PD, or together with it, for the MSB decision to come after PB has settled.

The figures below come from three decks of the sign-off run. power_down starts in operation from the operating point, with 7 uA of light, IBIAS from its own source and CLK running, enters power-down at 20 ns, reads the current from 560 to 619 ns (after VPD's filter has recovered the charge that IN and IND hand it) and leaves power-down at 620 ns. It prints the lowest voltage of any receiver node and its highest excess over VDD over the whole record. wake starts from the operating point with PD high, releases PD at 60 ns, holds the light steady through the search and then runs two PRBS7 records, the second with 50 mVpp at 10 MHz on VDD. wake_bright runs the search at 15 uA of light (code 60) and a PRBS7 record at 10 and 20 uA with the same ripple.

The table gives the least, the typical (tt) and the greatest value over the five corners.

| Parameter | Min | Typ | Max | Unit | Limit |
|---|---|---|---|---|---|
| Receiver VDD current in power-down, light and IBIAS not counted | 0.027 (ff_cold) | 0.053 | 2.24 (ff_hot) | uA | at most 1 at tt, 20 at every corner |
| VDD less the highest V(IN) in power-down | 1171 (ss_cold) | 1534 | 1791 | mV | above 0 |
| Lowest voltage of any receiver node, PD entered and left | -263 (ff_hot) | -220 | -191 | mV | at least -300 |
| Highest excess of any receiver node over VDD | 124 | 145 | 169 (ff_hot) | mV | at most 300 |
| DAC units' V_SG settled to 0.1% ahead of the MSB decision, counted from PD falling | 108 (ss_cold) | 201 | 224 | ns | at least 0 |
| Monitor DAC current at the MSB decision over its final value | 0.99918 (ss_cold) | 0.99985 | 0.99986 | | 0.995 to 1.005 |
| PD falling to DONE | 476.5 | 476.5 | 476.5 | ns | at most 600 |
| Eye after the wake-up, PRBS7 | 534 (ff_hot) | 836 | 924 | mV | at least 150 |
| Eye with 50 mVpp at 10 MHz on VDD, PRBS7, 7 uA | 528 (ff_hot) | 826 | 910 | mV | at least 150 |
| Eye with 50 mVpp at 10 MHz on VDD, PRBS7, 15 uA | 526 (ff_hot) | 825 | 910 | mV | at least 150 |
| Searched code at 15 uA | 58 | 60 | 61 | | |

OUTP and OUTN sit at VSS in power-down. The bias block alone draws at most 0.24 uA in power-down (bias_pd bench), and the DAC units' V_SG settles from PD falling within 251 ns at ss_cold with the DAC on PB.

The receiver's figure leaves out the logic, which runs in d_cosim and draws nothing from VDD in the transistor benches. The routed logic's power report gives 1.47 uA at tt and 2.36 uA at ff_100C_1v95 in power-down with CLK running, almost all of it the clock gate's own clock power, so the whole IP stays under 1 uA at tt only if the host stops CLK in power-down (section 10). The kit's smallest clock gate draws nearly as much and is too slow for CODE (doc/notes/logic-clock-gate-clock-to-output.md).

## 7. Input range, sensitivity and supply

The receiver's input range was measured outside the sign-off with `make input-range` (scripts/input_range.py), which runs the eye bench with other light levels, on the cells of commit 26b7ca7, before VPD, VQ and the comparator's first stage (doc/input_range.md, schematic blocks with the LA extracted, noiseless transients). The table sums it up.

| Figure | tt | ff_hot | Run |
|---|---|---|---|
| Smallest swing about 7 uA tested with a 150 mV eye | 1.5 uApp (167 mV) | 3 uApp (173 mV) | input range |
| Largest swing tested, 0 to 14 uA | 891 mV eye | 686 mV eye | input range |
| Average photocurrent calibrated, 4 uApp of data, part without offset | 2 to 15 uA (codes 8 to 60) | 2 to 15 uA (codes 7 to 59) | input range |
| Average light that a part at the 3 sigma untrimmed offset trims | about 6.3 to 9.4 uA | about 6.3 to 9.4 uA | sign-off run, offset_untrimmed_3sigma |
| Input noise over the chain's noise bandwidth, 1 MHz to 20 GHz | 0.340 uA rms | 0.364 uA rms | earlier sign-off run (afe84e6), noise bench |
| Sensitivity estimate for an error rate of 1e-12 | 4.8 uApp | 5.1 uApp | estimate, 14.07 times the noise above |

The DAC spans 0 to 15.75 uA, so an average photocurrent plus the part's own untrimmed offset must fall inside that span. A part without offset trims any average light from 0.25 to 15.5 uA, which the searched codes above bear out from 2 to 15 uA. A part whose untrimmed offset is at the 3 sigma limit of the sign-off run (6.07 uA, the mean plus 3 sigma of 40 samples at the worst corner) loses that much at one end, so it trims average light from about 6.3 to 9.4 uA. Above the span the code saturates at 63 and the residual becomes duty-cycle distortion (at 21 uA of average light with 10 uApp the search ends at code 63, 15.875 uA with the half-LSB source, the low level of 16 uA stands 0.125 uA above it, and the output crossed zero 83 times at tt and 62 times at ff_hot where the pattern changes 63 times, so the eye tool gives no eye and no distortion there (eye bench with i_average = 21u, schematic, outside the sign-off)). The sensitivity is an estimate: it takes the input-referred noise of the .noise analysis over the whole response as Gaussian and equal on ones and zeros, and needs a swing of 2 x 7.03 times its rms value. ngspice's devices are silent in transient, so no eye above includes noise, and the comparator's noise is not simulated.

The duty-cycle distortion at the buffer output, the distance between the mean rising and the mean falling zero crossing of V(OUTP) - V(OUTN) over the record, is 0.5 to 10.8 ps over the corners in the sign-off run (row eye_duty_cycle_distortion, at most 40 ps). A DC error after the search moves it by about 70 ps per uA.

The supply sensitivity, VDD to the differential output referred to the input through the transimpedance at each frequency, is given below from the sign-off run (supply bench, schematic). It misses its 5 uA/V at the top of the band. VPD, VQ and the bias changes took it from 70.7 to 179.2 uA/V down to the figures below, and what is left is IN and IND following VDD through the boosters' loads and through R_D and M1's gate-drain capacitance, and the LA, comparator and buffer (doc/notes/supply-rejection-budget.md, doc/notes/tia-supply-rejection.md).

The table gives the largest figure from 1 MHz to 500 MHz (always at 500 MHz) and the figure at 10 MHz, in uA/V.

| Corner | Code 28, 7 uA, largest | Code 28, 10 MHz | Code 60, 15 uA, largest | Code 60, 10 MHz |
|---|---|---|---|---|
| tt | 6.07 | 0.27 | 10.8 | 0.57 |
| ss_cold | 19.7 | 1.30 | 17.2 | 2.42 |
| ss_hot | 14.9 | 0.47 | 11.0 | 0.61 |
| ff_cold | 15.1 | 0.84 | 20.2 | 1.47 |
| ff_hot | 15.5 | 0.74 | 20.5 | 1.28 |

With 50 mVpp at 10 MHz on VDD the eye keeps 528 mV at ff_hot and 826 mV at tt with 7 uA of light, and 526 mV at ff_hot and 825 mV at tt with 15 uA (rows ripple_eye and ripple_eye_bright, at least 150 mV).

## 8. Layout

The two Cherry-Hooper stages (ch_stage) and the limiting amplifier (limiting_amp) are drawn by layout/limiting_amp.tcl with Magic's device generators of the kit. Each input pair is common-centroid (ABBA with dummies), the second pair and the tails are interdigitated, and the two negative Miller capacitors are identical and placed side by side on the stage's axis. limiting_amp places two stages and draws the X-to-G straps and the interstage wiring. Both cells pass the kit's DRC in KLayout and Magic and LVS in Netgen, in their own sign-off configurations (signoff/ch_stage.toml and signoff/limiting_amp.toml). ch_stage measures 1933 um2 and limiting_amp 3858 um2 (sign-off run). The other blocks are not drawn.

![Layout of limiting_amp](../layout/limiting_amp.png)

## 9. Changes from the SiGe BiCMOS original

The chain follows the inductorless receiver of "An inductorless fully differential optical receiver analog front end in IBM 7WL 0.18 um SiGe BiCMOS" (sections 2.1 to 2.3 and 3), whose HBTs reach 60 GHz and which runs from 3.3 V. The table lists what was changed to fit SKY130 CMOS at 1.8 V and why. The practice of emitter followers between stages and of supply choice against breakdown is that of B. Goll and H. Zimmermann, "A 10 Gb/s 0.25 um SiGe modulator driver for photonic-integration" (sections 2.1 and 2.4).

| Item | SiGe original | This receiver | Reason |
|---|---|---|---|
| Process and supply | 0.18 um SiGe BiCMOS, 60 GHz HBTs, 3.3 V | SKY130 CMOS, nfet_01v8 and pfet_01v8, 1.8 V | The kit on hand, and 1.8 V devices |
| Rate | 25 Gb/s, 17 GHz bandwidth | 500 Mb/s, 350 MHz required | MOS devices of 150 nm at tens of uA reach far lower transit frequencies than the HBTs |
| Headroom | 3.3 V stacks a cascode, a load and emitter followers | 1.8 V at 1.62 V worst, thresholds 70 to 130 mV higher at ss_cold | Each stack was budgeted at ss_cold. The TIA's load of 4.42 kOhm runs at 79 uA, so its output sits high enough for the LA, and the LA tails keep 90 mV above V_DSAT at worst |
| Interstage coupling | Emitter followers shift the level between stages and drive the next one | Direct coupling, no followers inside the chain | A source follower at 1.8 V costs one V_GS of about 0.5 V of headroom, which the Cherry-Hooper stages can't spare. Only the output buffer is a follower |
| Cherry-Hooper load | A transistor with a base resistor as an active inductor load (section 2.2) | Poly resistor loads and resistive feedback from each output to its X node | An active inductor costs a V_GS of headroom, and at 500 Mb/s the bandwidth needs no peaking |
| Negative Miller capacitors | MOS capacitors in an N-well | cap_mim_m3_1, 1.5 um square | A MIM is linear and has no threshold at 1.8 V. The size was cut from 3 um so that the local loop keeps its return difference at the fast, high-MIM, cold crossing |
| Equaliser | Degenerated stage with peaking | None | At 500 Mb/s the chain has 1 GHz of bandwidth without peaking |
| Output buffer | fT doubler into 50 Ohm, 20 mA tail | nfet_01v8 source followers of 160 um into 100 fF, 0.4 mA each | The load is an on-chip stage, not a 50 Ohm instrument |
| Offset and average photocurrent | Not treated | 6-bit trim DAC into the dummy input, set by a start-up search | A pseudo-differential input must cancel the average photocurrent at DC |
| Power | 132 mW | 12.7 mW at tt | Rate and load |

## 10. Known limitations

The figures below miss their limits or are not covered, and stand in signoff/pending with their best figure and the attempts recorded in doc/notes/.

| Item | Figure | Limit | Note |
|---|---|---|---|
| Supply sensitivity, 1 MHz to 500 MHz | 6.07 to 19.7 uA/V at code 28, 10.8 to 20.5 uA/V at code 60, under 2.5 uA/V at 10 MHz | 5 uA/V | The boosters' loads, R_D and M1's gate-drain capacitance carry VDD onto IN and IND above 100 MHz, and the LA, comparator and buffer add 2 to 4.5 uA/V. The eyes with 50 mVpp at 10 MHz keep 526 mV or more |
| PB settling after a late IBIAS | 197.2 ns at ss_cold, 208.9 ns at ss_hot, 196.1 ns at ff_hot | 195 ns | Twenty-five attempts recorded. After a late IBIAS, rst_n must be held low until PB has settled |
| Comparator device voltage at VDD = 1.98 V | 2.16 to 2.21 V | 1.98 V | Six attempts recorded. The series stacks' middle nodes and the gate outputs' Miller bumps |
| Logic's power-down current with CLK running | 1.47 uA at tt | the IP's 1 uA at tt | The kit's clock gate draws it. A host that stops CLK in power-down meets the limit |
| PB settling with 1.5 times the DAC's gate area (stretch) | 311.5 ns at ss_cold | 195 ns | The units' V_SG follows VQ's settling |
| LA output level at the low-resistance crossings (outside the sign-off corners) | 0.224 V at ss lowrc cold | 0.25 V | Three attempts recorded. The level follows the poly resistance, and a low level adds headroom downstream |
| CPU time of the whole sign-off | 164.6 CPU minutes | 150 | No row, sample or corner was dropped |

The noise of the clocked comparator is not simulated, every eye is noiseless because ngspice's devices are silent in transient, and only the limiting amplifier is drawn. The TIA, DAC, comparator, buffer and bias are simulated from their schematics with estimated wire loads. The wells of M1 and of the PB follower use the project's copy of the kit's p-well to deep n-well junction with its series resistance set to zero (cells/pw_dnw_junction.spice), because the kit's value leaves microamps of KCL error and stalls transients; an integration of this IP with the kit's junction model must do the same.
