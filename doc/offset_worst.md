# Offset over 50 samples at the two worst corners

## 1. Method

`make offset-worst` runs the offset bench at ff_hot (1.98 V, 85 C, low R and C), where the chain's transimpedance is lowest and the comparator's and the buffer's offsets weigh most at the input, and at ss_cold (1.62 V, -40 C, high R and C), where the DAC units' overdrive is lowest. Each corner takes 50 fixed-seed mismatch samples. Every sample starts from the operating point with rst_n low, runs the search through d_cosim and ramps the input through 7 uA, as the offset row does in CI.

## 2. Present design

`signoff sim signoff/receiver.toml offset --corner ff_hot,ss_cold --samples 50`, the command of `make offset-worst`, ran on the cells of commit 5ed203a on 2026-12-20, in the closing `.ci/run`'s clone after that run (LA extracted with mult on its merged copies, every other block its schematic, the wells with the project's junction). It took 74.7 CPU minutes and 10 minutes of wall time on 8 cores. Its figures are given below.

| Figure | ff_hot | ss_cold |
|---|---|---|
| Offset after the search, worst sample | 0.148 uA (sample 6) | 0.125 uA (sample 31) |
| Offset after the search, mean magnitude | 0.059 uA | 0.058 uA |
| Untrimmed offset, one sigma | 2.104 uA | 1.685 uA |
| Untrimmed offset, mean less and plus 3 sigma | -6.67 to 5.96 uA | -5.66 to 4.45 uA |
| Searched code, least distance to an end of the range | 14 codes (sample 7) | 16 codes (sample 3) |
| Searches ending within 4 codes of an end | 0 of 50 | 0 of 50 |

Every sample meets the offset row (0.75 uA), and the untrimmed 3 sigma stays within the DAC's 7 uA below code 28 at both corners. The untrimmed sigma is larger than in the run below, because the merged LA tails now carry their own spread (mult) and the TIA, bias and DAC cells changed.

## 3. Run on the cells of commit 26b7ca7

`signoff sim signoff/receiver.toml offset --corner ff_hot,ss_cold --samples 50`, the command of `make offset-worst`, ran on the cells of commit 26b7ca7 on 2026-12-20 (LA extracted, every other block its schematic, the well diode's series resistance set to zero in the deck). Its figures are given below.

| Figure | ff_hot | ss_cold |
|---|---|---|
| Offset after the search, worst sample | 0.362 uA (sample 25) | 0.155 uA |
| Offset after the search, mean magnitude | 0.118 uA | 0.067 uA |
| Untrimmed offset, one sigma | 1.518 uA | 1.165 uA |
| Untrimmed offset, mean less and plus 3 sigma | -4.18 to 4.92 uA | -3.50 to 3.49 uA |
| Searched code, least distance to an end of the range | 7 codes (sample 18) | 12 codes |
| Searches ending within 4 codes of an end | 0 of 50 | 0 of 50 |

Every sample meets the offset row (0.75 uA) and the untrimmed 3 sigma stays within the DAC's 7 uA below code 28 at both corners.

The operating-point method of doc/notes/la-offset-on-the-extraction.md (benches/offset_chain.sp and benches/offset_groups.py, 40 samples a corner, the well diode isolated by a series source) gave a sigma of 1.892 uA at ff_hot and 1.523 uA at ss_cold on the same cells. Its seeds draw the devices in another order than the offset bench's, so the samples do not pair up.

## 4. Earlier run

The run of 2026-12-20 on the cells of commit c38050a, with the limiting amplifier as its schematic, is given below. It took about 27 minutes of wall time on 8 cores shared with other runs.

| Figure | ff_hot | ss_cold |
|---|---|---|
| Worst offset after the search | 0.354 uA (sample 7) | under 0.354 uA |
| Untrimmed offset, one sigma | 2.11 uA | 1.79 uA |
| Searched codes | 12 to 42 | 15 to 43 |
| Samples ending at code 0 or 63 | 0 | 0 |

The schematic's input pair was written as devices of two fingers, which the kit's mismatch model gives less spread than the drawn single fingers, so these figures understate the drawn circuit's spread (doc/notes/la-offset-on-the-extraction.md).
