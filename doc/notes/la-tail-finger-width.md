# LA tails carried more than their ratio

## Failure

The first tails were drawn as 10 um fingers (W = 100 and 200 um at L = 0.5 um). At the same bias, such a device carries 20.7 uA/um where the NB diode's 1 um units carry 16.5 uA/um (single-device runs, schematic, tt), so the tails ran about 25% above their ratio of 10 uA/um.

## Cause

A 1 um finger conducts less than a wide one at the same gate voltage, and the NB diode is made of 1 um units.

## Fix

Each tail is drawn as 1 um fingers (nf = W), the diode's own unit, so the ratio holds at every corner. The LA draws 5.53 to 5.73 mA over the five corners, slightly below 6 mA because the tails sit at a lower V_DS than the diode.
