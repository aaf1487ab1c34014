# LA first tail at the edge of saturation in the chain

## Failure

In the receiver at ss_hot the TIA's output common mode is 1.128 V, which left the first stage's TAIL1 at V_DS 0.201 V against a V_DSAT of 0.213 V. At ss_cold the same tail sat at 0.174 V against 0.141 V. la_ac drove the LA from a fixed 1.35 V, so no row saw it (operating points of the LA at the TIA's common mode, schematic).

## Cause

The input pair runs at 39 uA/um for low input capacitance, so its V_GS with body effect takes most of the TIA's output level. A wider tail cannot lower V_DSAT without leaving the 1 um by 0.5 um finger that the NB mirror ratio needs.

## Attempts

The first input pair as nfet_01v8_lvt at the same size lifted TAIL1 by about 80 mV, but the LA's input offset sigma rose from 2.7 mV to 4.5 mV (30 samples at tt, an operating-point bench of the LA at the TIA's common mode, schematic), and the untrimmed offset sigma of the receiver from about 2.0 uA to 2.6 uA (offset, 8 samples, tt). At 3 sigma that is past the DAC's 7 uA below code 28, so it was dropped.

## Fix

R_D is 2.97 kOhm instead of 3.96 kOhm, so the TIA's outputs sit about 100 mV higher. The least V_DS above V_DSAT of the four tails was then 71 mV at ss_hot and 105 mV at fs_hot, the worst crossing (ac, schematic). With the drawn LA extracted and its tails at 96 and 192 fingers it is 86 mV at ss_hot in the sign-off run of README.md, held by the row la_tail_margin at 50 mV. The transimpedance falls by 2.5 dB to 92.2 dBOhm at ff_hot, still 4 dB above the limit. la_ac now takes its source common mode from the TIA's own outputs at each corner.
