# Booster header leakage in power-down

## Failure

The booster header MPH (40 um, L 0.15) leaked 2.5 uA at ff_hot in power-down with 1.97 V across it, most of the receiver's 3.17 uA there (power-down deck, as given in the design review).

## Fix

MPH is now the booster's current source (24 um, L 1, a mirror of the sink line's PMOS diode, doc/notes/tia-supply-rejection.md), and in power-down its gate line PG is pulled to VDD by MPG. A tia_ac copy with PD high and no bias current gave 5.5 pA through each MPH at ff_hot and 6.9 fA at tt, and the whole TIA drew 0.042 uA at ff_hot besides the 7 uA of light. MPH is no longer a switch, so its drop is set by its headroom instead (137 mV at ss_cold, rgc_loop vheader_v). The power-down deck was not run.
