# C_N too large for the worst-case cancellation

## Failure

With C_N at 3.2 um by 3.2 um, the net X capacitance of stage 2 at ss_cold fell to 35.5 fF at cn_scale 1.25 against a device capacitance of 122.3 fF, a share of 0.29 where 0.30 is the floor (la_loop, schematic, ss_cold).

## Cause

The second pair was widened for headroom, which raised the gain from X to the opposite output to 3.7 at ss_cold, and the cancellation C_N (A2 - 1) grew with it.

## Fix

C_N was then 3 um by 3 um (19.8 fF at tt), with a share of 0.37 at ss_cold and cn_scale 1.25. It is now 1.5 um square for the loop's return difference (la-return-difference.md).
