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

## 3. Fix and result

The input pair is 10 / 0.5, the NMOS latch 3 / 0.3 and the PMOS latch 2 / 0.15. With matched 2 kOhm sources the offset sigma is 2.94 mV. The comparator_offset bench uses matched sources, because the LA's own load mismatch belongs to the chain's offset run, where it will show. With poly sources of the LA's kind the figure is 3.98 mV, which the offset row of the receiver must absorb.

The input capacitance is 12.0 to 13.5 fF over the corners in reset, which is the state held while EN is low. While the comparator evaluates, the input devices are in strong inversion and the load on the LA output is higher. That case was not measured.

## 4. The corner of least overdrive

The row ran at tt alone. With the clock gated at a NOR (doc/notes/comparator-low-supply-regeneration.md), 30 samples gave 2.91 mV at ss_cold and 3.14 mV at ff_cold, where the input pair's overdrive is lowest, so the row now runs at tt and ff_cold and misses at ff_cold. Five changes were run at ff_cold (`signoff sim signoff/receiver.toml comparator_offset --corner ff_cold --samples 30`, schematic) with the input capacitance and the decision time from the comparator bench at ss_cold and ss_hot.

| Attempt | Change | Offset sigma at ff_cold | Input capacitance | Decision at ss_cold |
|---|---|---|---|---|
| Present | input pair 10 / 0.5 | 3.14 mV | 13.45 fF | 0.946 ns |
| 1 | input pair 10 / 0.7 | 2.85 mV | 16.70 fF | 0.958 ns |
| 2 | input pair 14 / 0.5 | 2.73 mV | 17.64 fF | 0.918 ns |
| 3 | input pair 12 / 0.6 | 2.62 mV | 17.51 fF | 0.935 ns |
| 4 | NMOS latch 4.5 / 0.45 | 3.26 mV | 13.45 fF | 1.339 ns |
| 5 | PMOS latch 4 / 0.15 | 3.34 mV | 13.45 fF | 0.962 ns |

The sign-off run then gave 3.41 mV at tt as well (30 samples), where the cell with its clock path of three stages had given 2.94 mV, so the faster edge of the single NOR costs offset at tt. The NOR's PMOS stack was then narrowed to slow the evaluate edge, and a PMOS that holds the tail at VDD in reset was tried for less input capacitance (same commands).

| Attempt | Change | tt | ff_cold | Input capacitance | Decision at ss_cold |
|---|---|---|---|---|---|
| Present | NOR PMOS 8 um | 3.41 mV | 3.14 mV | 13.45 fF | 0.946 ns |
| 6 | NOR PMOS 4 um | 3.28 mV | 2.95 mV | 13.38 fF | 0.996 ns |
| 7 | NOR PMOS 3 um | 3.23 mV | 2.90 mV | 13.38 fF | 1.026 ns |
| 8 | NOR PMOS 2 um | 3.02 mV | 3.81 mV | 13.38 fF | 1.087 ns |
| 9 | tail held at VDD in reset, pair 10 / 0.5 | | | 13.36 fF | 0.999 ns |
| 10 | the same, pair 16 / 0.5 | | | 19.65 fF | 0.975 ns |
| 11 | the same, pair 14 / 0.6 | | | 19.71 fF | 0.995 ns |

Over these edges and corners the sigma lies between 2.9 and 3.8 mV, about the 3 mV row, and moves by about as much as 30 samples can resolve. Holding the tail at VDD did not lower the input capacitance, so the input pair cannot grow, and the runs of attempts 9 to 11 were stopped before their offsets. The input capacitance is the larger of ss_cold and ss_hot. The input pair carries about three quarters of the variance (attempt 1 lowered it by the area's share, attempts 4 and 5 did not help), so 3 mV at ff_cold needs about 20% more pair area, which takes the input capacitance in reset past its 15 fF. The larger latch devices slowed regeneration and raised the offset. The cell is kept at the present sizes, which meet the decision row, and the offset row stands on signoff/pending at 3.41 mV (tt) and 3.14 mV (ff_cold). The comparator's offset reaches the input through the LA's transimpedance, so 3.14 mV is about 0.09 uA at ff_hot, inside the offset row's budget.
