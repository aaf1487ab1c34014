# Input deep n-wells on VPD stalled the power-up

## 1. Failure

With the deep n-wells of both M1 on VPD, the eye bench, which powers up from zero with the light ramping in with the supply, did not finish at ss_cold and ff_cold in the closing `.ci/run` (30 minutes, then the time-out), and a scratch copy with Gear integration stopped at 13 to 17 ns with "timestep too small, trouble with node vpd" (eye bench, schematic). The decks that start from an operating point and tia_startup ran.

## 2. Cause

The bench's photodiode draws its current from VPD into IN. While the supply ramps, VPD lags VDD behind its filter until the bypass switch turns on, and IN, pushed up by the light, rises above it, so the well junction from M1's p-well (IN) to its deep n-well (VPD) conducts. The light then circulates from VPD through the photodiode and back through the junction, which has no series resistance, and the step size collapses.

## 3. Fix

The deep n-wells go back to VDD. On VPD they had bought nothing measurable: the TIA's share of the supply row with everything else on an ideal source went from 2.68 to 2.66 uA/V at tt, 23.98 to 25.38 uA/V at ss_cold and 10.31 to 10.36 uA/V at ff_hot (doc/notes/tia-supply-rejection.md, step 1).
