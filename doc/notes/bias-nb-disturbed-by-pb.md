# NB settling spoiled by the PB loop

## 1. Symptom

NB reached its final value within a few mV by 50 ns after the ramp, yet nb_settle_ns was 248.9 ns at ss_cold (bias_settle, schematic).

## 2. Cause

The PB follower's sink had its gate on IBIAS. While PB slewed by more than 1 V, the sink's gate-drain capacitance moved IBIAS by 1 to 2 mV, and the NB mirror carried that into NB, outside the 0.1% band (0.87 mV).

## 3. Fix and result

The sink gate was moved to NB, which is driven by a 200 uA diode and does not move. nb_settle_ns fell to 49.5 ns at ss_cold.
