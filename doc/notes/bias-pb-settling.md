# PB settling close to the first trial

## 1. Status

PB must settle to 0.1% before the first trial of the search. That trial comes 16 cycles after rst_n, which rises 40 ns after the supply starts, so the deadline is 195 ns after the start of the ramp. A first reading held PB to 160 ns from the start of the ramp, which missed that rst_n itself comes 40 ns after it, and three corners failed that reading. The rows bias_nb_settle and bias_pb_settle now hold both lines to 195 ns, and PB meets it at every corner with 2.4 ns to spare at ss_hot since the kick was given its own end (bias-start-up-without-ibias.md). The figures below are from bias_settle (schematic), with the 64 DAC gates and 850 um of NMOS sinks as loads. Before that change, the eye bench's monitor DAC confirmed the margin in the whole receiver, with its current at the MSB decision is within 0.14% of its final value at ss_hot. The eye bench was not rerun with the new kick.

| Corner | pb_settle_ns | Within 1 mV |
|---|---|---|
| tt | 132.7 | 126.7 |
| ss_cold | 138.8 | 115.8 |
| ss_hot | 192.6 | 168.3 |
| ff_cold | 165.5 | 140.4 |
| ff_hot | 161.9 | 158.0 |

## 2. Cause

PB is lifted to about 1.6 V with VDD through the gate capacitance of the 85 units on it (64 in the DAC, 21 in the reference, about 62 fF each). Without help the 60 uA follower sink needs about 100 ns to bring it back, X droops meanwhile, and PB undershoots. The loop then recovers with a time constant near 30 ns, which is bounded by the units' own bandwidth (see bias-pb-loop-oscillation.md). A power-up kick now pulls PB down while P is high, and the remaining time is the loop's tail.

## 3. Attempts

Each attempt was run with bias_settle (schematic). The worst corner is given.

| Attempt | Worst pb_settle_ns |
|---|---|
| 41 reference units, 1.9 pF on X, 50 uA sink | 368.1 (ss_hot) |
| The same with about 5 kOhm in series with the X capacitor | 394.4 (ss_cold, the only corner run) |
| 21 reference units, 0.94 pF on X, 60 uA sink | 363.1 (ss_hot) |
| The same with the power-up kick | 234.5 (ss_hot) |
| Kick, 0.74 pF on X | 194.1 (ff_cold) |
| Kick, 0.84 pF on X | 189.8 (ss_hot) |

## 4. Remedies

The margin at ss_hot is small. The tail is set by the loop's crossover, which the long DAC units hold near 4 MHz. A shorter unit trades DNL for settling. The other remedy is a longer wait before the first trial. A wait of 20 clock cycles after rst_n (first trial near 240 ns) covers every corner of this bench.

## 5. Growth of the DAC units

The DAC units may grow to 1.5 times their gate area. bias_settle carries a second copy of the cell whose PB dummy has 1.5 times the area (W = 72 um, L = 15 um), and prints its settling as pb_settle_grown_ns on a stretch row. The figures below are from the schematic, with the self-timed kick of bias-start-up-without-ibias.md.

| Corner | pb_settle_ns | pb_settle_grown_ns |
|---|---|---|
| tt | 132.7 | 178.6 |
| ss_cold | 138.8 | 164.1 |
| ss_hot | 192.6 | 186.6 |
| ff_cold | 165.5 | 193.0 |
| ff_hot | 161.9 | 178.8 |

The grown load meets 195 ns at the five corners, with 2 ns to spare at ff_cold, and misses at the crossed corner ss_lowrc_hot (218.0 ns). The settling time does not rise steadily with the load, because the kick lands PB at a different point of the loop's tail at each corner, so the margin is smaller than the table suggests.

## 6. PB read against VQ

The DAC units and the PB reference now sit on VQ, a filtered copy of VDD (bias-supply-rejection.md). VQ falls by its 38 to 50 mV drop with the filter's time constant of 70 to 87 ns after the kick, and PB follows it, so PB alone reaches 0.1% only 311 to 385 ns after the supply starts (bias_settle, schematic). The units' current follows VQ less PB, so the rows bias_pb_settle, bias_pb_settle_grown, bias_late_pb_settle and bias_pd_pb_settle read that difference, with the band kept at 0.1% of PB's own final level. The band in volts is therefore the one that the rows held before, and on a steady supply the new reading equals the old one. The benches also print PB alone (pb_abs_settle_ns) and VQ's settling to 1 mV.
