# Eye and offset benches on the cells with the PD pin

## 1. Failure

`signoff sim signoff/receiver.toml eye --corner tt` (limiting_amp extracted, every other block schematic) stops at 5.98 ns with "Timestep too small ... trouble with node bpb#branch" on commit 62cacbf, which added the PD pin to the receiver, the bias block and the TIA. No figure is measured. The same run with the PD input of offset_cal and the pwrdn node in the benches stops at 7.50 ns with the same message.

The offset bench at tt did not finish its first sample in 5 CPU minutes on commit 62cacbf (`signoff sim -j 1 signoff/receiver.toml offset --corner tt --samples 2`), nor in 12 CPU minutes with the PD input of offset_cal (the same command with its 8 samples), where the cells of 7a20f8c take about 42 s a sample. Both runs were stopped.

## 2. Cause

The same commit changed the TIA's well diode to the kit's p-well to deep n-well model, whose series resistance of about 1.6e-11 Ohm ngspice cannot converge with once the junction conducts. At power-up the photocurrent forward-biases it, and in the offset bench's operating point its rounding errors left 1.9 uA of KCL error at IN (doc/notes/tia-well-diode-series-resistance.md).

## 3. Fix

Every deck that holds the TIA sets that series resistance to zero with altermod. With offset_cal's PD input merged, the eye bench at tt gives eye_mv 678 mV, final_code 28, power_mw 12.77 and dac_msb_share 1.0002, and the offset bench at tt with two samples gives offset_ua 0.0045 and 0.0414 with final codes 27 to 34 (`signoff sim signoff/receiver.toml eye --corner tt` and `... offset --corner tt --samples 2`, LA extracted, every other block schematic). The eye is lower than before because the buffer followers changed (doc/notes/buffer-follower-devices.md).
