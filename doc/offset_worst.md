# Offset over 50 samples at the two worst corners

## 1. Method

`make offset-worst` runs the offset bench at ff_hot (1.98 V, 85 C, low R and C), where the chain's transimpedance is lowest and the comparator's and the buffer's offsets weigh most at the input, and at ss_cold (1.62 V, -40 C, high R and C), where the DAC units' overdrive is lowest. Each corner takes 50 fixed-seed mismatch samples. Every sample starts from the operating point with rst_n low, runs the search through d_cosim and ramps the input through 7 uA, as the offset row does in CI.

## 2. Present design

`make offset-worst` has not been run on the present design. The offset bench took more than 10 CPU minutes a sample at tt and ff_hot on this design, so the 100 samples come to well over 1000 CPU minutes, against about 125 when the target was set (doc/notes/tia-well-diode-numerics.md). The worst sample after the search, the share of searches within 4 codes of an end and the transient untrimmed spread at these two corners are therefore not known for this design.

The untrimmed offset was instead taken from operating points of the whole receiver at code 28, with the buffer output nulled by a loop in the bench (benches/offset_chain.sp and benches/offset_groups.py, 40 samples a corner, LA extracted, the well diode isolated as that note describes). Its figures at the two corners are given below.

| Figure | ff_hot | ss_cold |
|---|---|---|
| Untrimmed offset, one sigma | 1.892 uA | 1.523 uA |
| Untrimmed offset, 3 sigma | 5.68 uA | 4.57 uA |
| Untrimmed offset, mean | -0.61 uA | -0.76 uA |
| Largest sample from the mean | 4.61 uA | 3.78 uA |

## 3. Earlier run

The run of 2026-12-20 on the cells of commit c38050a, with the limiting amplifier as its schematic, is given below. It took about 27 minutes of wall time on 8 cores shared with other runs.

| Figure | ff_hot | ss_cold |
|---|---|---|
| Worst offset after the search | 0.354 uA (sample 7) | under 0.354 uA |
| Untrimmed offset, one sigma | 2.11 uA | 1.79 uA |
| Searched codes | 12 to 42 | 15 to 43 |
| Samples ending at code 0 or 63 | 0 | 0 |

The schematic's input pair was written as devices of two fingers, which the kit's mismatch model gives less spread than the drawn single fingers, so these figures understate the drawn circuit's spread (doc/notes/la-offset-on-the-extraction.md).
