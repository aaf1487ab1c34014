# Power-up with light stops the eye bench at ss_cold

## Failure

The eye bench at ss_cold stopped at 45.6 ns with "Timestep too small" on node IN (signoff sim, schematic), once RB had been lowered to 3.5 kOhm. The waveform showed IN at 1.72 V against a 1.62 V supply, NB still rising and NS at 0.39 V. With RB at 5 kOhm the same run went through, but IN peaked at 1.79 V, so the start-up was wrong in both.

## Cause

Until NS is up the two sinks are off, and nothing but the well diode to VDD carries the photocurrent out of IN. The booster, whose gate is IN, then holds M1's gate at VSS, so M1 cannot help. The time that NS needs depends on IBIAS, so with IBIAS late IN would stay above VDD for as long as IBIAS is absent.

## Fix

Each half has a start-up hold (MH, 1 um by 1 um) from IN to VSS, gated by a line ST that a weak PMOS and a MIM to VDD keep high until NS pulls it down. While ST is high, MH stands in for the sink, so the RGC loop holds IN near its normal level with the photocurrent flowing. Once NS is up, ST falls to VSS and MH is off, on both halves alike. The bench tia_startup powers the receiver up with 7 uA of light and IBIAS with the supply or 300 ns late. In the sign-off run of README.md IN is back 0.5 V below VDD within 9.2 ns of the end of the supply ramp at every corner, and within 5 mV of its final level 28.5 ns after IBIAS arrives at worst (ss_hot, schematic TIA, extracted LA). Before VDD passes the thresholds IN still rides a diode above it, because the bench's photodiode is an ideal current source.
