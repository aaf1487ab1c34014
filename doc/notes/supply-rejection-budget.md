# Supply sensitivity as a sum of paths

## 1. Budget

The row supply_sensitivity holds the input-referred VDD sensitivity to 5 uA/V from 1 MHz to 500 MHz at every corner, at code 28 with 7 uA of light and at code 60 with 15 uA. The largest figure lies at the top of the band, and the DAC's paths grow with the code, so the budget is written for ff_hot, code 60, 500 MHz. It was set before the filters and the bias changes were sized, from the path figures of doc/design_review.rst (J2, K1) and doc/notes/bias-supply-rejection.md. Each path's share is an allocation, and the measured shares stand beside it in section 2 as they come in.

| Path | Mechanism | Allocation |
|---|---|---|
| VPD | The photodiode and the replica MIM differ by up to 43 fF over the corners. VPD's ripple above its corner is VDD's times f_c / f, so the path adds 43 fF x 2 pi x f_c, flat above f_c. A corner of 1.0 MHz gives 0.27 uA/V. | 0.3 uA/V |
| Bias residue | Ripple on the DAC units' V_SG through X's compensation and the follower's body, below about 20 MHz, and what the quiet node leaves of it | 1.0 uA/V |
| DAC residue | The units' drain junctions (about 17.5 fF) reach IND through the switches, about 47 uA/V at 500 MHz at code 28 on VDD and roughly twice that at code 60. An RC node of 2 kOhm and 35 pF (corner 2.3 MHz) divides it by about 220 at 500 MHz. | 0.7 uA/V |
| Boosters' residue | IN and IND carry 11 to 21% of VDD's ripple at 500 MHz through RB, which the inputs' capacitance mismatch turns into about 20 uA/V. It must fall by a factor of 10 in the circuit. | 2.0 uA/V |
| Sum | | 4.0 uA/V |

The copy with the cathode, the DAC, PB's reference, the boosters' feed and the deep n-wells all on an ideal quiet node still gave 4.69 uA/V at ff_hot (largest, code 28). That floor is not one of the four paths above. It is set by the paths that the two halves share (the R_D loads, M1, the LA and the buffer on VDD), which the unequal input networks of the two halves turn into a differential current. With it, the sum at ff_hot is about 8.7 uA/V, so the row can be met at the top of the band only if that floor is found and closed as well. The budget is therefore a target for each path and not a proof that the row is reachable.

## 2. Shares as built

Measured with the supply bench on the schematic. A share is the difference between the receiver as built and a copy in which that path alone is put on an ideal quiet node.

| Path | ff_hot, code 60, largest |
|---|---|
| VPD | |
| Bias residue | |
| DAC residue | |
| Boosters' residue | |
| Whole receiver | |
