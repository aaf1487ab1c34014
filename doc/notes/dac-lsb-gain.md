# DAC full-scale error from the PB reference sink

## 1. Symptom

With 40 reference units on a 10 uA sink (W = 4 um, L = 1 um, mirrored from the W = 8 um, L = 2 um IBIAS diode), code 28 gave 7.11 to 7.39 uA over the corners against 7 uA (dac_step, schematic).

## 2. Cause

The sink differed from the diode in finger shape and worked at a V_DS of 1.0 to 1.5 V against 0.7 V on the diode, so it carried 10.2 to 10.5 uA.

## 3. Fix and result

The sink is now one finger of the diode's own shape (W = 4 um, L = 2 um, 5 uA), feeding 21 reference units. Code 28 gives the currents below (dac_step, schematic).

| Corner | i_code28_ua |
|---|---|
| tt | 6.91 |
| ss_cold | 6.72 |
| ss_hot | 6.78 |
| ff_cold | 7.09 |
| ff_hot | 7.07 |

## 4. Units on VQ

With the DAC and the PB reference moved to VQ and the follower's body on its source, X sits about 90 mV lower at ss_cold, so the reference units work at a V_SD of 0.70 V against about 0.46 V on the DAC's units. Code 28 fell to 6.64 uA at ss_cold, against 6.65 uA (dac_step, schematic). The sink xmn_pbs is now 4.06 um wide, 1.5% above a quarter of the IBIAS diode, which centres code 28 again. The figures of the final cell are in bias-supply-rejection.md, section 5.
