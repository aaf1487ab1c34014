# Output common-mode spread from the local reference

## Failure

With one NB unit copy feeding a 1 to 1 PMOS mirror (W = 4 um, L = 1 um), the output common mode spread by 35 mV sigma over 30 mismatch samples at tt (tia_ac, schematic), against margins of a few millivolts to the 1.1 to 1.6 V range at the corners.

## Cause

The NS line sets both sink currents, so any error in it moves both outputs together by R_D times the sink current. A single W = 1 um, L = 0.5 um copy and a small PMOS pair carry most of that error.

## Fix

Four separate unit copies feed a PMOS diode of W = 16 um into a W = 4 um mirror. Over 20 samples the spread fell from 32 mV to 22 mV sigma, and over 30 samples it is 23 mV at tt, 27 mV at ss_cold and 20 mV at ff_hot. The reference now draws 48 uA, and the whole TIA 456 uA at tt. The untrimmed differential offset is unchanged at 0.7 to 1.0 uA sigma, because both halves share NS.
