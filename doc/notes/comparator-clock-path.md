# Comparator clock path too long

## 1. Symptom

The decision took 0.94 ns at ss_hot (comparator bench, schematic), close to the 1 ns limit.

## 2. Cause

CLK passed five gates (two inverters, a NOR and two buffers) before it reached the tail.

## 3. Fix and result

The gate is now an inverter on CLK, a NAND with the buffered EN and one inverter, three gates in all. The decision fell to 0.79 ns at ss_hot.
