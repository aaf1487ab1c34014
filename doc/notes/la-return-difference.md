# Cherry-Hooper loop return difference with 3 um C_N

## Failure

The local loops never cross 0 dB, so la_loop printed 180 deg. The least |1 + T| over frequency, which still bounds the loop, was 0.66 at tt and 0.56 at ss_cold with C_N at 3 um by 3 um (la_loop, schematic), against 0.765, the value that a 45 deg margin gives at a unity crossing.

## Cause

The negative Miller path from X to the in-phase output is positive feedback. Above the X pole the loop turns from negative to positive feedback with about a third of its low-frequency magnitude, so T comes near -0.4 and |1 + T| near 0.6.

## Attempts

The table below lists the C_N sizes tried (la_loop and la_ac, schematic). The last column is the LA bandwidth at ss_hot.

| C_N | Least |1 + T|, ss_cold | Least |1 + T|, ff with high MIM at -40 C | LA bandwidth, ss_hot |
|---|---|---|---|
| 3 um square | 0.56 | | 1467 MHz |
| 2 um square | 0.76 | | 1160 MHz |
| 1.8 um square | 0.79 | | 1124 MHz |
| 1.6 um square | 0.82 | 0.75 | 1095 MHz |
| 1.5 um square | 0.84 | 0.83 | 1082 MHz |
| 1.4 um square | | 0.85 | 1070 MHz |

## Fix

C_N is 1.5 um square. The least |1 + T| is 0.84 or more at every locked corner and 0.83 at the ff_highrc_cold crossing. The rows la_return_difference and la_cm_return_difference hold it at 0.765. The LA still meets its 1 GHz bandwidth row, and the chain keeps about 1 GHz at ss_hot, against the 350 MHz limit.
