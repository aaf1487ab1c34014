# Eye and offset benches on the cells with the PD pin

## 1. Failure

`signoff sim signoff/receiver.toml eye --corner tt` (limiting_amp extracted, every other block schematic) stops at 5.98 ns with "Timestep too small ... trouble with node bpb#branch" on commit 62cacbf, which added the PD pin to the receiver, the bias block and the TIA. No figure is measured. The same run with the PD input of offset_cal and the pwrdn node in the benches stops at 7.50 ns with the same message.

The offset bench at tt did not finish its first sample in 5 CPU minutes on commit 62cacbf (`signoff sim -j 1 signoff/receiver.toml offset --corner tt --samples 2`), nor in 12 CPU minutes with the PD input of offset_cal (the same command with its 8 samples), where the cells of 7a20f8c take about 42 s a sample. Both runs were stopped.

## 2. Cause

Not found. Bpb is the bench's copy of PB for the DAC monitor, so the solver fails while PB moves during the supply ramp. The previous commit (7a20f8c), whose cells have no PD pin, runs to the end.

## 3. Status

Open. The change of offset_cal was checked on the cells of 7a20f8c instead. The eye bench at tt gave the same figures before and after it (eye_mv 698.77, final_code 28, power_mw 13.491, dac_msb_share 1.0002), and so did the offset bench at tt with two samples (offset_ua 0.015 and 0.0617, final codes 19 to 35).
