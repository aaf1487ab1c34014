# LA local loop below unity gain

## Finding

The local loop of each stage, probed between X and G, peaks 5.3 to 11.0 dB below 0 dB over the five corners and over cn_scale 0.8 to 1.25 (la_loop, schematic). It never crosses unity, so its phase margin is unbounded, and la_loop prints 180 deg by convention together with loop_max_db.

## Cause

The X loads (0.97 kOhm) carry the input pair's current and shunt the feedback path, so only a share of the second pair's gain returns to X. Without them, the input pair's whole current would flow through the feedback resistor, whose drop would then limit both the feedback resistor and the stage gain.

## Trade-off

A trial with 1.7 kOhm X loads, 1.4 kOhm feedback resistors and a 0.6 mA first-pair tail brought the loop to +2.8 dB with phase margins of 115 and 123 deg, but the LA gain fell to 14.4 dB (la_ac and la_loop, schematic, tt). The design keeps the gain and the loop below unity. A loop that stays below unity cannot encircle the critical point, so the stage is stable, and the peak of the loop is the figure to watch once the stage is extracted.
