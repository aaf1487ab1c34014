# PMOS mirror gate slow after power-up

## 1. Symptom

With the NB mirror built from PMOS units of W = 24 um, L = 2 um (20 uA reference, 1 to 10), the mirror gate PG took about 130 ns to fall from 1.56 V to 0.33 V in bias_settle at ss_cold (schematic), and NB followed it.

## 2. Cause

PG is pulled up with VDD through the gate capacitance of eleven 48 um2 devices, and only the 20 uA reference pulls it back down.

## 3. Fix and result

The mirror was rebuilt from 21 units of W = 4 um, L = 0.5 um on a 10 uA reference (1 to 20). NB now settles to 0.1% in 48.4 ns at ss_cold and 45.4 to 48.9 ns over the five corners (bias_settle, schematic).
