# Well diode series resistance spoils KCL at IN

## Failure

At tt the sink carried 121.7 uA and M1 113.4 uA, so 1.3 uA into IN was not accounted for with 7 uA from the photodiode (tia_ac, schematic). Putting a 0 V source in series with the well diode moved the outputs by 5 mV, and the untrimmed input offset over 30 mismatch samples read 2.46 uA sigma where the sinks (0.20%) and the loads explained about 0.8 uA.

## Cause

The kit's sky130_fd_pr__diode_pw2nd_05v5 carries a series resistance of 981 pOhm (the rs_int parameter). Its branch of about 1e9 S leaves current errors of microamps at normal voltage tolerances.

## Fix

The instance sets rs_int = 0, as the kit's own ESD diode wrapper does. KCL at IN now closes (121.1 uA in the sink, 114.1 uA in M1), and the untrimmed offset is 0.78 uA sigma at tt and 0.80 uA at ff_hot over 30 samples.
