# Wait after power-down with the DAC on VQ

## 1. Failure

Once the DAC units and PB's reference hang from VQ, an RC rail of about 80 ns that power-down holds at VDD, the units' V_SG (VQ less PB) settles after PD falls in 146 to 191 ns at four corners and in 316 ns at ss_cold. The row pd_pb_settle read -6.5 ns at ss_cold in the first sign-off run on the merged cells, with the search's MSB decision 30 cycles after PD. The MSB share was still 0.9989.

## 2. Fix

offset_cal waits 36 cycles after PD instead of 30 (WAKE_WAIT), which moves the MSB decision 60 ns later and PD to DONE from 416.5 to 476.5 ns, against the 600 ns of row pd_to_done. The counter grows to six bits. The logic bench and the reset test were changed to the new edge counts and pass (`python3 tools/logic_sim.py DIR`: 42,589 checks and 0 failures, 0 unknown outputs), and the routed flow gave 0.091 ns of setup slack, 0.223 ns of hold slack, no violation and 1.409 ns from the clock to CODE (`flow/run.sh`, a scratch clone).
