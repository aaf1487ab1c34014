# LA output level at the low-resistance crossings

## 1. Failure

At the crossed corners the LA's output common mode sits 0.224 V below VDD at ss_lowrc_cold and 0.245 V at ss_lowrc_hot, against the row's 0.25 to 0.35 V (la_ac, LA extracted, doc/crossed_corners.md). The highest is 0.338 V at ff_highrc_cold.

## 2. Cause

The level is the load current times the poly load resistance. The currents are mirrored from the fixed IBIAS and hardly move, while the poly resistance spans its low and high corners, so the level spreads by a factor of 1.51 over the crossings. The row's window spans only 0.35 / 0.25 = 1.40. No single scale of the load resistor or of the tail current can fit the spread into it: the low end needs a scale of at least 1.116 and the high end allows at most 1.036.

## 3. Attempts

Each attempt scaled the load resistors in the schematic and the drawing alike, rebuilt the extraction, and ran la_ac at the two extreme crossings (`signoff sim corners/crossed.toml la_ac`, LA extracted, scratch copies of the project).

| Attempt | Load resistor length | ss_lowrc_cold | ff_highrc_cold |
|---|---|---|---|
| Present design | 1.50 um | 0.224 V | 0.338 V |
| 1 | 1.56 um (+4%) | 0.228 V | 0.345 V |
| 2 | 1.59 um (+6%) | 0.231 V | 0.348 V |
| 3 | 1.62 um (+8%) | 0.233 V | 0.352 V |

## 4. Status

Out of reach with a load current that does not follow the poly resistance. A tail current referred to a poly replica, or a load that clamps the level, would change the gain and bandwidth at every corner and was not tried. The design keeps 1.5 um. A low level only lifts the LA outputs, which adds headroom to the buffer and the comparator, and the eye holds 303 mV at ss_lowrc_cold. The row stays on signoff/pending.
