# Input-pair tail headroom at low input common mode

## Failure

At an input common mode of 1.1 V, the lower end of the TIA output range, the first-stage tail sits at 0.148 V at ss_cold, below the 0.2 V floor. It sits at 0.208 V at tt and 0.268 V at ff_hot (la_ac with in_cm = 1.1, schematic).

## Cause

The input pair runs at 39 uA/um for gm and low input capacitance, so its V_GS with body effect is 0.95 V at ss_cold. A lower V_GS needs a wider pair or less current, which costs the input capacitance budget or gain.

## Status

Fixed by a lower R_D in the TIA, which lifts the TIA output and so the tail by about 100 mV (la-tail-margin-in-chain.md). The row la_tail_margin now holds every tail's V_DS above V_DSAT in the chain.
