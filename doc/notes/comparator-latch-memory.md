# Comparator decision stuck by the SR latch load

## 1. Symptom

With the NAND SR latch driven straight from the StrongARM outputs, xa fell in every cycle at tt, for -10 mV as well as for +1 mV (comparator bench, schematic).

## 2. Cause

In each state one NAND has its series NMOS source held at VSS and the other has it floating, so xa and xb carry unequal gate capacitance. The lighter side falls first and confirms the stored state.

## 3. Fix and result

Two inverters between each StrongARM output and the latch isolate it. The comparator then followed the input and decided in 0.63 ns at tt.
