# VPD far from its level at the first decision after power-up

## Failure

With the filter alone (5.2 kOhm, 30 pF), VPD was 359 mV below its final level at 215 ns at tt, 326 mV at ss_cold and 359 mV at ss_hot (tia_startup deck run to 600 ns with IBIAS at power-up, schematic). The filter's time constant is about 156 ns at tt and the MOS capacitors charge from zero, so by estimate the photodiode's 300 fF and the replica's MIM still carry about 0.7 uA each at the MSB decision, and their mismatch (up to 43 fF) about 0.1 uA.

## Fix

MPB, a PMOS of 8 um, bypasses the resistor while the start-up hold ST is high, which covers the supply ramp, a late IBIAS and power-down. VPD then starts from VDD and only has to fall by the light's drop. At 215 ns VPD was 34 mV above its level at tt and 61 mV at ss_cold (same runs). In power-down VPD sits at VDD, so after PD falls it starts 64 to 89 mV above its level and has about 300 ns until the MSB decision. In operation MPB is off and the filter's drop and corner are unchanged (vpd_drop 64.2 to 89.4 mV at 15 uA, tia_ac, five corners).
