# Booster header leakage in power-down

## Failure

The booster header MPH (40 um, L 0.15) leaked 2.5 uA at ff_hot in power-down with 1.97 V across it, most of the receiver's 3.17 uA there (power-down deck, as given in the design review).

## Fix

MPH is drawn at L = 0.35 and 96 um, so its on-resistance stays that of the 40 um device at L = 0.15 while the longer channel cuts its subthreshold leakage. The booster's load keeps 184 mV (RB and MPH) at ss_cold (rgc_loop, vboost_load_vds_v), as before. The power-down deck that enters PD from operation gives 2.23 uA at ff_hot and 0.053 uA at tt for the whole receiver (power_down, schematic), against 20 uA and 1 uA. A first fix made MPH the booster's current source, fed from the sink line's PMOS diode, which leaked 5.5 pA at ff_hot, but it went with the shared booster feed (doc/notes/tia-supply-rejection.md, section 5).
