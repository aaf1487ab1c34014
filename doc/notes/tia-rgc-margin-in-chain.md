# RGC loop margin in the receiver's own netlist

## Failure

With the bench built as the receiver is (the fixed 300 fF and 50 Ohm photodiode, the receiver's wire loads, and the LA, comparator and buffer as load), the RGC loop had 52.0 deg at tt and 53.3 deg at ff_cold (rgc_loop, schematic), with RB at 5.0 kOhm. The aim is 55 deg at every corner and crossing, so that the layout's parasitics cannot take it under the 50 deg limit.

## Cause

The second pole of the loop is at LB, where RB drives M1's gate. At 5 kOhm it sat close to the crossover near 1.3 GHz.

## Fix

RB is 3.5 kOhm. The booster current rises by about 40%, so the loop gain falls only 0.6 dB while the LB pole moves up, and the margin was 57.4 deg or more at every locked corner and crossing. Lowering R_D to 2.97 kOhm for the LA's tail headroom (la-tail-margin-in-chain.md) then took tt to 55.5 deg and the tt_highv_cold crossing to 54.7 deg, so RB went to 3.1 kOhm. The margin is now 56.5 deg or more at every locked corner and crossing, R_in is 82 Ohm at tt and 136 Ohm at ss_hot (rgc_loop, schematic). The booster load drops 0.147 V at the fs_cold crossing, just under the 0.15 V planned, with the loop at 63 deg there.
