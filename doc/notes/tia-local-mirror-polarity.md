# Local sink gate line carried no current

## Failure

In the first netlist of the local gate line, the operating point failed at tt (rgc_loop, schematic). Without the well diode it converged with NS at 0 V, IN and IND at 2.54 V, and both LG nodes at 6 mV.

## Cause

The NB copy was an NMOS sink whose drain went straight to the NMOS diode that sets NS, so nothing sourced current into NS and both input sinks were off. The 7 uA at IN then pulled IN above VDD, which forward-biased the p-well to deep n-well diode and stopped the solver.

## Fix

A PMOS diode and mirror (L = 1 um) turn the NB copy's current round into the NS diode. NS now sits at 0.838 V at tt against 0.835 V on NB.
