# Offset and eye benches over their CPU ceilings

## Failure

The first offset bench limited its time step to 20 ps over the whole run and took 158 CPU seconds a sample at tt (schematic), against the ceiling of 75 s. With 8 samples at five corners the bench alone came to 105 CPU minutes. The eye bench, with the same limit, took over 4 minutes a corner.

## Cause

The 20 ps limit held the step small through 500 ns of data and ramps, where the waveforms move slowly. Without any limit the run took 372 s and lost the search's final code, because ngspice's default maximum step of 10 ns let the digital events and the chain drift apart.

## Fix

Both benches limit the step to 100 ps. The clock and code edges still force breakpoints. One offset run at tt (schematic, no mismatch) gave the same final code (27) and the same offset (0.0543 uA) at maximum steps of 20, 50, 100 and 200 ps, with LA settling figures between 0.0019 and 0.0027 LSB. At 100 ps it took 54 CPU seconds. The whole sign-off run then took 66.8 CPU minutes.

## Offset bench on the present cells

The offset bench now starts its ramp right after the search and runs 40 ns a leg, so its record is 380 ns. Two samples at ss_cold (`signoff sim signoff/receiver.toml offset --corner ss_cold --samples 2`, schematic blocks, LA extracted) gave the same final codes (24 and 42), the same offsets (0.1054 and 0.0021 uA) and the same untrimmed offsets (0.9386 and -3.3577 uA) at maximum steps of 200 ps, 500 ps and 1 ns, with LA settling figures within 0.00003 LSB of each other, because the clock and code edges and the truncation error still set the step where the chain moves. The CPU time for the two samples fell from 168 s to 135 s and 104 s. The bench runs at 1 ns.
