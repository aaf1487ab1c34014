# LA first tail at the edge of saturation in the chain

## Failure

In the receiver at ss_hot the TIA's output common mode is 1.128 V, which left the first stage's TAIL1 at V_DS 0.201 V against a V_DSAT of 0.213 V. At ss_cold the same tail sat at 0.174 V against 0.141 V. la_ac drove the LA from a fixed 1.35 V, so no row saw it (operating points of the LA at the TIA's common mode, schematic).

## Cause

The input pair runs at 39 uA/um for low input capacitance, so its V_GS with body effect takes most of the TIA's output level. A wider tail cannot lower V_DSAT without leaving the 1 um by 0.5 um finger that the NB mirror ratio needs.

## Fix

The first input pair is nfet_01v8_lvt at the same size, which lifts TAIL1 by about 80 mV. The least V_DS above V_DSAT of the four tails is now 61 mV at ss_hot and 95 mV at fs_hot, the worst crossing (ac, schematic), held by the row la_tail_margin at 50 mV. la_ac takes its source common mode from the TIA's own outputs at each corner.
