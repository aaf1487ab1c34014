# Unequal rise and fall decision times

## 1. Symptom

With a larger input pair, the rising decision took 1.10 ns and the falling one 0.87 ns at ss_hot (comparator bench, schematic).

## 2. Cause

OUT was an inverter on q_b. A rising OUT needed both NAND gates of the latch to switch, a falling OUT only one.

## 3. Fix and result

OUT is now NAND(sa, q_b), which equals q and rises one gate after sa. A dummy NAND on sb and q keeps the loads equal. The two times became 0.85 and 0.97 ns at ss_hot.
