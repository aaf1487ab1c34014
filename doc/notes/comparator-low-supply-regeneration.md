# Weak latch regeneration at ss_cold, and a shorter clock path

## 1. Symptom

The decision took 1.34 ns at ss_cold against 0.97 ns at ss_hot (comparator bench, schematic).

## 2. Cause

After integration da and db were at 0 V and xa and xb hung between 0.75 and 0.88 V for about 0.7 ns. At 1.62 V and -40 C this left the PMOS pair (L = 0.3 um) with about 0.8 V of V_SG, below its threshold, so only the NMOS pair regenerated.

## 3. Fix and result

The PMOS pair moved to L = 0.15 um, where its threshold is lower. The table gives the final decision times (comparator bench, schematic).

| Corner | decision_ns |
|---|---|
| tt | 0.55 |
| ss_cold | 1.04 |
| ss_hot | 0.81 |
| ff_cold | 0.39 |
| ff_hot | 0.43 |

The ss_cold figure is 0.04 ns over the 1 ns that is set at ss_hot.

## 4. Further attempts at ss_cold

The comparator row in the receiver's configuration holds the decision under 1 ns at every corner, and ss_cold misses it. Three changes were tried on the comparator bench (schematic, ss_cold, tt and ss_hot) and none reached 1 ns at ss_cold.

| Attempt | decision_ns at ss_cold |
|---|---|
| Tail at 12 um instead of 8 um | 1.053 |
| PMOS latch pair at 3 um instead of 2 um | 1.036 |
| PMOS latch pair at 3 um, clock gate and evaluate inverter at twice the width | 1.040 |

These three attempts all worked on the latch, and the cell was kept (1.038 ns at ss_cold in the whole sign-off run).

## 5. Fix in the clock path

Power-down needs CLK gated by EN at its first gate, so that nothing in the comparator toggles while EN is low. The clock inverter, the NAND with EN and the evaluate inverter, three stages from CLK to the tail, became one NOR of CLK and the inverted EN driving the tail and the precharge devices, with 8 um PMOS in its series stack and en_n's PMOS at VDD. This removes two gate delays from the decision (comparator bench, schematic).

| Corner | decision_ns |
|---|---|
| tt | 0.483 |
| ss_cold | 0.946 |
| ss_hot | 0.713 |
| ff_cold | 0.336 |
| ff_hot | 0.373 |

The input capacitance in reset is 12.0 to 13.5 fF as before, and the row is met at every corner.
