# PB helper loop oscillation

## 1. Symptom

While the capacitor on X was 1.25 pF or less, PB and NB rang for the whole 400 ns of bias_settle at ss_cold, tt and ff_cold (schematic, 40 reference units), so no settling time could be read.

## 2. Cause

The loop runs from X through the follower to PB and back through the reference units. The units are long (W = 0.75 um, L = 15 um, 62 fF of gate, gm/ID 5 at tt), and their transconductance lags well below the PB pole. A loop-gain run with a break at the follower gate (ss_cold, schematic) gave the phase below.

| Path | Phase at 1 MHz | Phase at 10 MHz |
|---|---|---|
| PB to X (reference stage) | -92 deg | -135 deg |
| X to PB (follower) | | -14 deg |

About 45 degrees of the reference stage's lag at 10 MHz comes from the units themselves. A resistor of about 5 to 20 kOhm in series with the capacitor made it worse, because the lag is spread rather than a single pole.

## 3. Fix and result

About 0.84 pF of MIM on X, split between VDD and VSS, gives the loop below (loop-gain run, schematic).

| Corner | Crossover | Phase margin |
|---|---|---|
| tt | 4.4 MHz | 58 deg |
| ss_cold | 4.1 MHz | 63 deg |
| ss_hot | 3.2 MHz | 63 deg |
| ff_cold | 6.3 MHz | 52 deg |
| ff_hot | 4.7 MHz | 54 deg |

With 0.74 pF the fast corners settled later (194.1 ns at ff_cold in bias_settle), so 0.84 pF was kept.
