# Long-L sink on NB drifts with the corner

## Failure

An L = 4 um sink (W = 40 um) driven straight from NB carried 109.6 uA at tt, 132.8 uA at ss_cold, 112.0 uA at ss_hot, 111.5 uA at ff_cold and 95.5 uA at ff_hot, at a V_DS of 0.6 V (sizing deck beside the NB stand-in of 20 unit diodes, schematic). With the final sizes but the sinks on NB, the TIA outputs sit at 1.041 V at ss_cold, 1.092 V at ss_hot, 1.607 V at ff_cold and 1.633 V at ff_hot, against 1.358 V at tt (tia_ac, schematic), outside the 1.1 to 1.6 V range at four corners.

## Cause

NB is the gate voltage of an L = 0.5 um diode at 10 uA/um. A device of another length at the same V_GS follows its own threshold, mobility and velocity-saturation trends over process and temperature, so the ratio is only fixed at the corner where the width was set.

## Fix

The sinks hang on a local gate line NS made inside the tia cell. Four copies of the NB unit (W = 1 um, L = 0.5 um) set 38.6 uA, a 4 to 1 PMOS mirror turns 9.6 uA of it round, and an L = 4 um diode of W = 3.65 um sets NS. The two sinks are L = 4 um devices mirrored from that diode, so the ratio holds at every corner, and the reference's own error is common to both halves. The cost is 48 uA.
