# Power-down current read during VPD's recovery

## 1. Failure

The power-down deck that enters PD from operation first read the current 80 to 119 ns after PD rose and gave 1.86 uA at tt (power_down, schematic), against 0.03 uA on the earlier deck that started in power-down.

## 2. Cause

When PD rises, IN and IND fall by about 0.55 V, and the photodiode's and the replica's 300 fF each hand that charge to VPD, whose filter (5.2 kOhm, 30 pF) then recovers it from VDD with a time constant of about 160 ns. The current in the window was that recovery, not a static path.

## 3. Fix

The deck holds PD for 600 ns and reads the current from 560 to 619 ns. Under 3% of the recovery is left there and still counts against the figure: 0.13 uA at tt before the bias block's changes, and 0.05 uA at tt on the merged cells. Reading 900 to 1019 ns gave 0.05 uA before those changes, at 40% more CPU time.
