# LA offset larger on the extraction than on the schematic

## Failure

The first whole sign-off with the drawn LA gave an untrimmed offset sigma of 2.72 to 3.55 uA over the five corners (offset, 8 samples a corner), where the schematic had given 1.50 uA at tt and 2.11 uA at ff_hot over 50 samples (doc/offset_worst.md). At 3 sigma that passes the DAC's 7 uA below code 28. The offset after the search still met its row, 0.192 uA at worst, and every searched code kept 13 or more codes from an end.

## Cause

An operating-point bench of the LA at the TIA's common mode gave an input offset sigma of 2.09 mV on the schematic and 3.95 mV on Magic's extraction (30 samples at tt). The merged extraction gave 3.86 mV, so the merge of the tail fingers is not the cause. Writing the schematic's input pair as eight single fingers of 3 um, as drawn, gave 5.93 mV, and splitting the second pair into single fingers gave 2.34 mV. The kit's mismatch model gives a device of two fingers less spread than two single fingers of the same total area, so the schematic's nf form understates the input pair's offset, and the extraction is the figure to trust. The TIA's R_D of 2.97 kOhm also refers the LA's offset to the input 1.33 times more strongly than the 3.96 kOhm it replaced.

## Status

Open, on signoff/pending, after three recorded attempts. A larger input pair would lower the spread but raise the LA's input capacitance past its 25 fF row (21.8 fF now on the extraction), so the remedy needs the DAC range, the input pair's area and the TIA's output pole traded together. Three attempts are recorded below. The first drew the pair as four single 6 um fingers lowered the untrimmed sigma to 2.11 to 2.71 uA but cost 2.1 dB of LA gain at ff_hot, where one search then ended 0.674 uA off, so it was reverted (doc/notes/la-input-pair-fingers.md). benches/la_offset.sp gives the LA's input offset from operating points (`signoff sim signoff/receiver.toml la_offset --corner tt --samples 30`).

## Attempts

Each attempt changed the input pair in the schematic and the drawing alike and rebuilt the extraction. The LA's input offset comes from benches/la_offset.sp (30 samples at tt, the same seeds each time, extracted LA), the rows from la_ac (extracted LA) at tt and ff_hot. Attempt 1 also ran the whole sign-off in a fresh clone. Attempts 2 and 3 ran in scratch copies of the project.

| Attempt | Input pair | LA offset sigma | Input capacitance | LA gain at ff_hot | Result |
|---|---|---|---|---|---|
| Present design | eight 3 um fingers, L 0.15 um | 8.06 mV | 21.8 fF (ff_hot) | 24.8 dB | |
| 1 | four single 6 um fingers, L 0.15 um | 6.13 mV | 21.0 fF | 22.7 dB | one search at ff_hot ended 0.674 uA off, reverted (doc/notes/la-input-pair-fingers.md) |
| 2 | eight 3 um fingers, L 0.2 um | 5.71 mV | 25.5 fF | 23.3 dB | misses the 25 fF input capacitance row, and the bandwidth falls to 1025 MHz at tt |
| 3 | eight 4 um fingers, L 0.15 um | 7.28 mV | 26.0 fF | 26.9 dB | misses the 25 fF input capacitance row |

The untrimmed sigma would have to fall by about 35%, from 3.56 uA to 2.33 uA at ff_hot, for 3 sigma to fit the DAC's 7 uA below code 28. The LA's share of it scales as one over the square root of the input pair's area, so the area would have to grow about 2.3 times, while 20% more width or length already exceeds the 25 fF of the input capacitance row. The DAC's range and step are fixed by the specification. The row stays open, out of reach with the LA's input capacitance held, and the offset row and the code-range row pass in CI.
