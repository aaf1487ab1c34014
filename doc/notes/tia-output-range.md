# TIA output level outside 1.1 to 1.6 V

## Failure

With 7 uA into IN and IND, the first cut put both outputs at 1.623 V at ff_cold and 1.601 V at ff_hot (tia_ac, schematic).

## Cause

V(OUT) is VDD less R_D times the sink current less 7 uA. The poly load is 0.837 of its tt value at ff_cold and 1.165 at ss_hot, and VDD moves by 0.36 V, so a fixed current cannot meet both ends. The 1.1 V floor at ss_hot needs R_D times the current to be at most 0.446 V at tt, and the 1.6 V ceiling at ff_cold needs at least 0.454 V.

## Fix

The sinks were widened from 43.8 um to 46.25 um. The NB copy that sets the local gate line keeps its V_DS from VDD less a PMOS V_SG (0.28 V at ss_cold, 0.81 V at ff_hot), so the sink current rises with VDD and opens the room a little. The outputs now sit at 1.106 V (ss_hot) to 1.596 V (ff_cold), with 1.348 V at tt (tia_ac, schematic).

## Status

The margins to the range are 8 mV at ss_hot (1.108 V) and 5 mV at ff_cold (1.595 V) with the final reference. Mismatch spreads the output common mode by 23 mV sigma at tt, so the range holds at the corners only (tia-common-mode-spread.md).
