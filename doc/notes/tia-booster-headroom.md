# Booster load headroom at ss_cold

## Failure

The first sizing (M1 at W = 12 um, L = 0.15 um; booster at W = 40 um) left the booster load 0.120 V at ss_cold, with M1's gate at 1.500 V and IN at 0.669 V (rgc_loop, schematic, ss_cold). The floor is 0.15 V.

## Cause

The booster's V_GS sets V(IN), and it runs in weak inversion at ss_cold, so widening it lowers V(IN) by only about 20 mV per doubling. M1's V_GS at 98 uA was 0.83 V. A wider M1 lowers its V_GS but loads OUT through its drain junction and overlap, and the output pole with 25 fF was 1.20 GHz at that size.

## Fix

M1 is W = 20 um at L = 0.18 um, whose higher output resistance keeps the output pole at 1.21 GHz, and the booster is W = 64 um. At ss_cold the load keeps 0.174 V, M1's gate sits at 1.446 V and IN at 0.646 V (rgc_loop, schematic, ss_cold).

## Status

The planned gate level of about 1.35 V at ss_cold is not reached. A sweep of M1 width and length, booster width and load resistor found no size with the output pole at or above 1.2 GHz and the gate lower than in the chosen one (rgc_loop and tia_ac, schematic, all corners). The closest to 1.35 V was M1 at 28 um and L = 0.15 um with a 64 um booster, with the gate at 1.421 V and the output pole at 1.06 GHz.
