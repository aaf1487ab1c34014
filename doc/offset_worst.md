# Offset over 50 samples at the two worst corners

## 1. Method

`make offset-worst` runs the offset bench at ff_hot (1.98 V, 85 C, low R and C), where the chain's transimpedance is lowest and the comparator's and the buffer's offsets weigh most at the input, and at ss_cold (1.62 V, -40 C, high R and C), where the DAC units' overdrive is lowest. Each corner takes 50 fixed-seed mismatch samples. Every sample powers up to the operating point with rst_n low, runs the search through d_cosim and ramps the input through 7 uA, as the offset row does in CI.

## 2. Results

The figures below are from the run of 2026-12-20 on the cells of commit c38050a, with the limiting amplifier as its schematic (before it was drawn and before its tails went to 96 and 192 fingers). It took about 27 minutes of wall time on 8 cores shared with other runs. A second run on the drawn and extracted LA was stopped after 16 of 100 samples for lack of CPU time, so the extracted chain's offset rests on the 8 samples a corner of CI.

| Figure | ff_hot | ss_cold |
|---|---|---|
| Worst offset after the search | 0.354 uA (sample 7) | under 0.354 uA |
| Untrimmed offset, one sigma | 2.11 uA | 1.79 uA |
| Searched codes | 12 to 42 | 15 to 43 |
| Samples ending at code 0 or 63 | 0 | 0 |

The worst sample of the 100 is 0.354 uA against the 0.75 uA limit. No search ran out of trim. The nearest code to an end of the range was 12, and at 3 sigma the untrimmed offset (6.3 uA at ff_hot) stays inside the DAC's 7 uA below code 28.

The schematic's input pair is written as devices of two fingers, which the kit's mismatch model gives less spread than the drawn single fingers. On the extracted LA the untrimmed offset sigma over 8 samples a corner is 2.72 to 3.55 uA in the sign-off run of README.md, so these figures understate the drawn circuit's spread (doc/notes/la-offset-on-the-extraction.md).

