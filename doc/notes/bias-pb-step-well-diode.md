# pb_step stopped by the TIA's well diode

## 1. Failure

pb_step no longer runs. At ss_cold the transient stops within 3 ps with a time step too small ("trouble with node vhigh#branch"), and at tt ngspice had not finished after 30 minutes (`signoff sim signoff/receiver.toml pb_step --corner CORNER`, schematic). The bias block's power-down switches are not the cause: the bias cell of the previous commit fails in the same way at ss_cold.

## 2. Cause

The run completes once the TIA's well diode XDW (sky130_fd_pr__model__parasitic__diode_pw2dn, IN to VDD) is removed from a copy of tia.spice outside the project. The bias cell of the previous commit then gives a 0.92 mV dip, 1.4% overshoot and 93.5 ns settling for the 1 uA PB step at ss_cold. The kit's subcircuit for this diode carries rs = 900e-12 in its model and exposes no parameter to remove it. A second engine option (gear integration) and a 50 ps step limit in the bench did not help.

The same diode, placed on PB as the junction of an isolated p-well for the PB follower (bias-supply-rejection.md), stopped bias_settle within the first 5 ns of the supply ramp at tt, and bias_startup and pb_loop ran.

## 3. Fix

Every deck that holds the TIA now sets the well diode's series resistance to zero with altermod (doc/notes/tia-well-diode-series-resistance.md). pb_step then runs at every corner, with overshoots of 1.34 to 5.56% after the PB step and 0 to 5.66% after the X step, the worst at ff_cold (`signoff sim signoff/receiver.toml pb_step`, schematic, five corners). The follower's own isolated p-well is now in the cell (bias-supply-rejection.md), with its deep n-well on VQ, and every deck that holds the bias block sets its series resistance to zero in the same way (`altermod <instance>.xcore.xdf:diodeint rs=0`). Without that line an operating point of the bias block and the DAC at tt showed 1.45 uA of KCL error at X (supply current 304.35 uA against 302.90 uA).
