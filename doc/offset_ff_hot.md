# Offset over 30 samples at ff_hot

## 1. Run

`make offset-ff-hot` runs the offset bench at ff_hot (1.98 V, 85 C, low R and C) over 30 fixed-seed mismatch samples of the schematic. The figures below are from its run on 2026-12-19, which took 4 min 43 s on 6 cores and 26.6 CPU minutes.

## 2. Results

The residual after the search stays well inside the specification's 0.75 uA in every sample.

| Figure | Value |
|---|---|
| Largest offset magnitude | 0.313 uA (sample 4) |
| Mean signed offset | 0.038 uA |
| Sigma of the signed offset | 0.141 uA |
| Sigma of the offset before trim | 2.20 uA |
| Final codes | 6 to 46 |
| Monitor DAC share at the MSB decision | 1.0001 to 1.0002 |
| Largest LA settling error at a counted decision | 0.011 LSB |

The offset before trim is larger than the 1.5 uA sigma that the plan's budget of 4.5 uA at 3 sigma implies. At 3 sigma (6.6 uA) it still fits the DAC's range of -7 to +8.75 uA about code 28, with little room at the low end of the code, where sample 11 ended at code 6 (5.3 uA before trim).

## 3. Samples

Each row gives the final code, the signed offset after the search and the offset before trim, in uA.

| Sample | Code | Offset | Before trim |
|---|---|---|---|
| 1 | 34 | -0.043 | -1.67 |
| 2 | 36 | 0.035 | -2.09 |
| 3 | 39 | -0.186 | -3.06 |
| 4 | 24 | 0.313 | 1.19 |
| 5 | 18 | 0.094 | 2.47 |
| 6 | 36 | 0.228 | -1.90 |
| 7 | 20 | 0.276 | 2.15 |
| 8 | 33 | 0.214 | -1.16 |
| 9 | 23 | 0.170 | 1.29 |
| 10 | 18 | -0.203 | 2.17 |
| 11 | 6 | -0.098 | 5.28 |
| 12 | 33 | -0.016 | -1.39 |
| 13 | 24 | 0.119 | 0.99 |
| 14 | 22 | 0.068 | 1.44 |
| 15 | 41 | -0.066 | -3.44 |
| 16 | 31 | 0.189 | -0.69 |
| 17 | 27 | 0.044 | 0.17 |
| 18 | 42 | -0.100 | -3.73 |
| 19 | 34 | 0.127 | -1.50 |
| 20 | 22 | 0.096 | 1.47 |
| 21 | 46 | -0.049 | -4.67 |
| 22 | 25 | -0.214 | 0.41 |
| 23 | 30 | -0.012 | -0.64 |
| 24 | 25 | 0.034 | 0.66 |
| 25 | 21 | 0.089 | 1.71 |
| 26 | 27 | 0.137 | 0.26 |
| 27 | 26 | 0.081 | 0.46 |
| 28 | 23 | 0.068 | 1.19 |
| 29 | 40 | -0.019 | -3.14 |
| 30 | 30 | -0.241 | -0.87 |
