# Weak latch regeneration at ss_cold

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
