# NB current low at ss_cold

## 1. Symptom

The NB diode must carry 200 uA at every corner. In the first cut (IBIAS diode and NMOS mirror at W = 1 um, L = 0.5 um) it carried 193 uA at tt and 177 uA at ss_cold (schematic operating points).

## 2. Cause

The PMOS mirror diode needs V_SG of 1.25 V at ss_cold, so its gate PG sits only 0.37 V above VSS. The NMOS device that feeds it then works at a V_DS of about 0.37 V while the IBIAS diode sits at 0.74 V, and the short device loses its current to drain-induced threshold shift.

## 3. Fix and result

The IBIAS diode and the NMOS mirror were moved to L = 2 um (W = 8 um, nf = 2 for each 10 uA). The NB current, from the schematic operating points, is given below.

| Corner | NB current |
|---|---|
| tt | 196.6 uA |
| ss_cold | 184.6 uA |
| ff_hot | 206.2 uA |

The 7.7% shortfall at ss_cold remains open. A cascode is ruled out by the 0.37 V at PG, so a further fix needs a different mirror arrangement.
