# Comparator device voltage above the supply

## 1. Symptom

The comparator_device_voltage row holds the largest voltage across any two terminals of one comparator device, taken at each time point over the comparator bench at 1.98 V, at 1.98 V or less at every corner. On the cell before the first stage, a copy of the comparator bench with the same measurement gave 2.24 V at ff_cold (schematic). da rose 0.26 V above VDD on the evaluate edge, so the input pair's V_DS reached about 2.08 V.

## 2. Cause

Every node that is precharged and then left floating takes charge from the edges around it. The evaluate edge rises in about 80 ps at ff_cold. It reached da and db through the precharge devices' gates while the tail node, which floats near VDD less a threshold in reset, was lifted through the tail device. The first stage adds two nodes of high resistance (23 kOhm), and the StrongARM pair's gate charge kicks them up when da, db and the tail rise at reset. The NAND SR latch, the output gate and the NOR have series stacks whose middle nodes are driven below VSS when the lower device's gate falls, and every CMOS output is lifted above VDD for a moment by its input edge through the Miller capacitance.

## 3. Attempts

The runs below are the comparator bench at ff_cold (1.98 V, schematic) on copies of the cell (build/scratch), with the first stage at 6 / 1 and loads of 70 um unless stated. The decision is at ss_cold.

| Attempt | Change | Largest voltage | Where | Decision |
|---|---|---|---|---|
| Cell before the first stage | | 2.24 V | da to VSS | 0.946 ns |
| 1 | first stage 10 / 0.5 with 45 um loads, StrongARM pair 3 / 0.3 | 2.22 V | xb to VSS, first-stage outputs 2.17 V | |
| 2 | StrongARM pair 3 / 0.3 | 2.23 V | first-stage outputs 2.09 V | |
| 3 | StrongARM pair 3 / 0.3, gate capacitors 4 / 1 on the first-stage outputs | 2.24 V | xa to VSS, first-stage outputs 2.02 V | |
| 4 | StrongARM pair 5 / 0.5, gate capacitors 2 / 1 | 2.34 V | first-stage outputs 2.06 V | 0.777 ns |
| 5 | as 4, NOR PMOS 4 um instead of 8 um | 2.25 V | da to VSS | 0.826 ns |
| 6 | as 4, da and db not precharged | 2.21 V | q to qa_m (NAND stack) | 0.759 ns |

The cell is attempt 6. The gate capacitors keep the first-stage outputs within 0.06 V of VDD, and da and db, which now reset through the NMOS latch to a threshold below VDD, no longer rise above it. A slower evaluate edge helped xa and xb but lifted da and db further.

## 4. Result

The committed cell gives the figures below (comparator bench at 1.98 V, schematic, `signoff sim signoff/receiver.toml comparator`).

| Corner | Largest voltage | Where |
|---|---|---|
| tt | 2.184 V | OUT to out_m |
| ss_cold | 2.192 V | q to qa_m |
| ss_hot | 2.163 V | eval to gate_m |
| ff_cold | 2.212 V | q to qa_m |
| ff_hot | 2.194 V | OUT to out_m |

The row stays missed by about 0.2 V. What is left is the middle nodes of the series stacks (qa_m, qb_m, out_m, dum_m and the NOR's gate_m), which go about 0.23 V below VSS, the NOR's output eval, which rises about 0.15 V above VDD on the reset edge, and the Miller bumps of 10 to 50 mV on the gate outputs. The stacks were not changed.
