# Well diode series resistance spoils KCL at IN

## Failure

At tt the sink carried 121.7 uA and M1 113.4 uA, so 1.3 uA into IN was not accounted for with 7 uA from the photodiode (tia_ac, schematic). Putting a 0 V source in series with the well diode moved the outputs by 5 mV, and the untrimmed input offset over 30 mismatch samples read 2.46 uA sigma where the sinks (0.20%) and the loads explained about 0.8 uA.

The junction was then modelled as the N+ to p-well diode (sky130_fd_pr__diode_pw2nd_05v5, 50.6 fF at 0.62 V) where the isolated p-well's junction to its deep n-well is the kit's sky130_fd_pr__model__parasitic__diode_pw2dn (23.3 fF at the same area). With the pw2dn model in place, a scratch operating-point deck of the receiver read 1.9 uA of KCL error at IN at tt and 1.8 uA at ff_hot (sink current against M1 and the photocurrent, schematic with the LA extracted), the same op with the LA schematic did not converge, and tia_startup stopped at its first time point at tt and ss_hot, because at power-up the photocurrent forward-biases the junction.

## Cause

Both kit diodes carry a series resistance of 900 to 981 pOhm um2, about 1.6e-11 Ohm at 56 um2. Its branch of about 6e10 S turns rounding errors of 1e-16 V into microamps. A forward bias sweep of the pw2dn junction alone gave currents in steps of 2^-17 A, and ngspice's operating point with 7 uA forced into the junction failed gmin and source stepping. The pw2nd diode took rs_int = 0, but the pw2dn subcircuit has no such parameter.

## Fix

The junction is now the project's own subcircuit pw_dnw_junction in cells/tia.spice. It holds a D element with a model of its own name, copied from the kit's sky130_fd_pr__model__parasitic__diode_pw2dn (combined models, continuous/models_diodes.spice) with every parameter unchanged, including the corner's sw_pw_dnw_cj in cj, cjsw and bv, except rs, which is 0. The sign-off command passes it through, because the line names no kit model. No deck needs an altermod line for the TIA any more.

tia_ac prints the sum of the device currents into IN at the operating point (in_kcl_error_na, row tia_in_kcl, at most 10 nA). With the own junction it gave 2.2e-5 to 1.1e-3 nA over the five corners (tia_ac, schematic). A copy of the tt run with XDW back on the kit's subcircuit and no altermod gave 1348.7 nA, so the row fails without the fix.

Before this change each deck set the kit's rs to zero with `altermod <instance>:diodeint rs=0`. With rs = 0 the same scratch deck closes KCL at IN to within 1.3e-11 A at tt, ss_cold and ff_hot, tia_startup powers up at every corner (in_recover_ns 0.87 to 8.2 ns, in_settle_ns up to 12.8 ns at tt, ss_cold and ff_hot), and rgc_loop gives 58.7 to 64.0 deg (schematic TIA, extracted LA, `signoff sim signoff/receiver.toml rgc_loop`, five corners).
