# False DAC settling time from integration ringing

## 1. Symptom

dac_step gave settle_31_32_ns = 9.87 ns at ff_cold (schematic) although every internal node had settled within 1 ns. The measured output current alternated between 8.34 and 8.56 uA every 0.5 ns.

## 2. Cause

The current is read through a 0 V source into the 300 fF replica and the 150 Ohm stand-in. Trapezoidal integration rings on the capacitor current, and 1 uV of numerical error on OUT gives tens of nA.

## 3. Fix and result

The bench runs with Gear integration. The 31 to 32 step now settles in 0.22 to 0.99 ns over the corners (schematic).
