# Comparator offset against speed and input capacitance

## 1. Symptom

The first cuts missed the 3 mV offset sigma. The runs below are comparator_offset at tt (schematic, fixed seeds).

| Input pair | Latch (NMOS, PMOS) | Source | Samples | Offset sigma |
|---|---|---|---|---|
| 8 / 0.6 | 2 / 0.3, 2 / 0.3 | res_high_po 1 / 5 | 12 | 4.43 mV |
| 8 / 0.6 | 4 / 0.5, 4 / 0.5 | res_high_po 1 / 5 | 12 | 3.99 mV |
| 8 / 0.6 | 4 / 0.5, 4 / 0.5 | ideal 2 kOhm | 12 | 3.04 mV |
| 14 / 0.5 | 2 / 0.3, 2 / 0.3 | res_high_po 2 / 10 | 30 | 5.18 mV |
| 10 / 0.5 | 2 / 0.3, 2 / 0.3 | ideal 2 kOhm | 30 | 3.76 mV |
| 10 / 0.5 | 2 / 0.15, 2 / 0.15 | ideal 2 kOhm | 30 | 4.71 mV |
| 10 / 0.5 | 2 / 0.3, 2 / 0.15 | ideal 2 kOhm | 30 | 3.44 mV |
| 10 / 0.5 | 3 / 0.3, 2 / 0.15 | ideal 2 kOhm | 30 | 2.94 mV |
| 10 / 0.5 | 3 / 0.3, 2 / 0.15 | res_high_po 2 / 10 | 30 | 3.98 mV |

Sizes are W / L in um.

## 2. Cause

Three terms compete. The input pair needs area, but its gate capacitance must stay under 15 fF. The latch pairs add their own mismatch, and longer latch devices that match better slow the decision (1.66 ns at ss_hot with the NMOS latch at 4 / 0.5). The kickback from each decision flows through the source resistance, so a mismatch between the two source resistors adds offset that grows with the input width.

## 3. First fix and result

The input pair is 10 / 0.5, the NMOS latch 3 / 0.3 and the PMOS latch 2 / 0.15. With matched 2 kOhm sources the offset sigma is 2.94 mV. The comparator_offset bench uses matched sources, because the LA's own load mismatch belongs to the chain's offset run, where it will show. With poly sources of the LA's kind the figure is 3.98 mV, which the offset row of the receiver must absorb.

The input capacitance is 12.0 to 13.5 fF over the corners in reset, which is the state held while EN is low. While the comparator evaluates, the input devices are in strong inversion and the load on the LA output is higher. That case was not measured.

## 4. The corner of least overdrive

The row first ran at tt alone. With the clock gated at a NOR (doc/notes/comparator-low-supply-regeneration.md), 30 samples gave 2.91 mV at ss_cold and 3.14 mV at ff_cold, where the input pair's overdrive is lowest, so the row runs at tt and ff_cold. The sign-off run then gave 3.41 mV at tt (30 samples), where the cell with its clock path of three stages had given 2.94 mV.

Eleven changes of the single StrongARM were then tried. Five ran at ff_cold only, three at tt and ff_cold, and three were stopped before an offset figure, so tt has three figures. Offsets come from `signoff sim signoff/receiver.toml comparator_offset --corner CORNER --samples 30` (schematic), input capacitance and decision from the comparator bench (schematic, the larger of ss_cold and ss_hot for the capacitance, ss_cold for the decision).

| Attempt | Change | tt | ff_cold | Input capacitance | Decision at ss_cold |
|---|---|---|---|---|---|
| Cell | input pair 10 / 0.5, NOR PMOS 8 um | 3.41 mV | 3.14 mV | 13.45 fF | 0.946 ns |
| 1 | input pair 10 / 0.7 | | 2.85 mV | 16.70 fF | 0.958 ns |
| 2 | input pair 14 / 0.5 | | 2.73 mV | 17.64 fF | 0.918 ns |
| 3 | input pair 12 / 0.6 | | 2.62 mV | 17.51 fF | 0.935 ns |
| 4 | NMOS latch 4.5 / 0.45 | | 3.26 mV | 13.45 fF | 1.339 ns |
| 5 | PMOS latch 4 / 0.15 | | 3.34 mV | 13.45 fF | 0.962 ns |
| 6 | NOR PMOS 4 um | 3.28 mV | 2.95 mV | 13.38 fF | 0.996 ns |
| 7 | NOR PMOS 3 um | 3.23 mV | 2.90 mV | 13.38 fF | 1.026 ns |
| 8 | NOR PMOS 2 um | 3.02 mV | 3.81 mV | 13.38 fF | 1.087 ns |
| 9 | tail held at VDD in reset, pair 10 / 0.5 | | | 13.36 fF | 0.999 ns |
| 10 | the same, pair 16 / 0.5 | | | 19.65 fF | 0.975 ns |
| 11 | the same, pair 14 / 0.6 | | | 19.71 fF | 0.995 ns |

No attempt met the row at both corners with the decision and the input capacitance. The pair integrates at about 1 V of overdrive (gm/ID of 2 to 3), so its offset carries the current-factor mismatch as well as the threshold mismatch, and the area that 3 mV needs takes the input capacitance in reset to about 17 fF.

## 5. First stage ahead of the StrongARM latch

The cell now has a static first stage that is powered only while EN is high. Its NMOS pair works in moderate inversion into two poly loads, with a poly resistor as its tail and a switch on en_b, and drives the StrongARM pair. Its offset is close to the pair's threshold mismatch, and its gain divides the StrongARM's own offset. While EN is low the tail switch is open and the pair's source is held at VDD, so the stage draws no current and its input capacitance in reset is that of a cut-off pair.

Each attempt was run first in a copy of the cell (build/scratch/comparator.spice, schematic). The offsets are 30 samples of the binary-search comparator_offset bench (section 6), the decision and input capacitance come from the comparator bench. Sizes are W / L in um, and R_L is the length of each load resistor (res_high_po, 1 um wide).

| Attempt | First-stage pair, R_L | StrongARM pair | Other | tt | ff_cold | Input capacitance | Decision |
|---|---|---|---|---|---|---|---|
| 12 | 10 / 0.5, 45 um | 10 / 0.5 | | | | 12.71 fF at tt | 0.474 ns at tt |
| 13 | 10 / 0.5, 45 um | 3 / 0.3 | | 3.27 mV | | 12.71 fF at tt | 0.438 ns at tt |
| 14 | 10 / 0.5, 70 um | 3 / 0.3 | | 2.82 mV | | 12.70 fF at tt | 0.434 ns at tt |
| 15 | 10 / 0.5, 70 um | 5 / 0.5 | | 2.57 mV | | 12.70 fF at tt | 0.488 ns at tt |
| 16 | 7 / 1, 70 um | 5 / 0.5 | source held at VDD in reset | 1.95 mV | 1.92 mV | 14.87 fF at ss_cold | 0.824 ns at ss_cold |
| 17 | 6 / 1, 70 um | 5 / 0.5 | gate capacitors 2 / 1 on the outputs | 2.29 mV | 2.22 mV | 12.93 fF at ss_cold | 0.777 ns at ss_cold |
| 18 | 6 / 1, 70 um | 5 / 0.5 | da and db not precharged | 2.24 mV | 2.20 mV | 12.93 fF at ss_cold | 0.759 ns at ss_cold |

Attempt 12 was stopped before its offset, because the StrongARM pair's kickback took the first stage's outputs to 2.46 V at tt. The StrongARM pair was then made smaller and the loads longer, which raised the first stage's gain (4.39 at tt in the cell). At L = 0.5 the first-stage pair left 2.6 mV. At L = 1 the same input capacitance holds more gate area, and its offset fell to about 2 mV. Attempt 16 left only 0.13 fF for wiring at ss_cold, so the pair went to 6 / 1. Attempts 17 and 18 belong to the device voltage (doc/notes/comparator-device-voltage.md).

## 6. Result

The cell is attempt 18. The table gives its figures from the committed cell and benches (schematic, `signoff sim signoff/receiver.toml comparator` at every corner, and comparator_offset with 30 samples at tt and ff_cold).

| Corner | Offset sigma | Decision | Input capacitance in reset | First-stage current | First-stage gain |
|---|---|---|---|---|---|
| tt | 2.39 mV | 0.429 ns | 12.13 fF | 32.1 uA | 4.39 |
| ss_cold | | 0.757 ns | 12.93 fF | 21.4 uA | 4.16 |
| ss_hot | | 0.636 ns | 12.77 fF | 21.9 uA | 3.42 |
| ff_cold | 2.30 mV | 0.296 ns | 11.55 fF | 46.2 uA | 5.64 |
| ff_hot | | 0.338 ns | 11.43 fF | 45.7 uA | 4.36 |

The offsets of attempt 18 differ between the copy and the cell (2.24 and 2.39 mV at tt). The devices appear in another order in the cell than in the copy, so each sample draws other values, and the difference is within what 30 samples resolve.

comparator_offset finds each sample's threshold by a binary search in one transient. The differential input starts at 0 and moves once a cycle by a step that halves from 16 mV, up after a 0 and down after a 1, so twelve decisions cover +-32 mV and end within 8 uV of the threshold. The former ramp of 0.5 mV a cycle over +-20 mV took about 21 s a sample at tt against about 4.2 s for the search (8.4 s of CPU for two samples at tt, 9.4 s at ss_cold), and its quantization added about 0.005 mV to a 2 mV sigma, while the search adds under 0.001 mV. Both benches gave the same thresholds to within the ramp's step on four samples of attempt 13 at tt (9.72 and 9.75 mV, 2.31 and 2.75 mV, -3.59 and -3.25 mV, 2.76 and 3.25 mV, search first).
