# Offset and eye benches over their CPU ceilings

## Failure

The first offset bench limited its time step to 20 ps over the whole run and took 158 CPU seconds a sample at tt (schematic), against the ceiling of 75 s. With 8 samples at five corners the bench alone came to 105 CPU minutes. The eye bench, with the same limit, took over 4 minutes a corner.

## Cause

The 20 ps limit held the step small through 500 ns of data and ramps, where the waveforms move slowly. Without any limit the run took 372 s and lost the search's final code, because ngspice's default maximum step of 10 ns let the digital events and the chain drift apart.

## Fix

Both benches limit the step to 100 ps. The clock and code edges still force breakpoints. One offset run at tt (schematic, no mismatch) gave the same final code (27) and the same offset (0.0543 uA) at maximum steps of 20, 50, 100 and 200 ps, with LA settling figures between 0.0019 and 0.0027 LSB. At 100 ps it took 54 CPU seconds. The whole sign-off run then took 66.8 CPU minutes.
