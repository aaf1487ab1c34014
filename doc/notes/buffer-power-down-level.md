# Output buffer level in power-down

## 1. Failure

In power-down the LA's tails are off and its loads lift LAP and LAN to VDD, so the buffer's followers stay on with their sinks off, and OUTP and OUTN float at whatever level the followers' leakage sets (1.27 to 1.65 V on the earlier power-down deck). A pull-down alone cannot fix the level, because the followers, with their gates at VDD, would drive it.

## 2. Fix and a second failure

A PMOS header of 40 um cuts the followers' shared drain in power-down and two small NMOS devices hold OUTP and OUTN at VSS. The header drops 13 mV at the buffer's 0.8 mA, against about 0.7 V of V_DS margin on the followers. buffer_ac gave the same gain (0.838 at ss_hot) and 4016 MHz against 4026 MHz before.

The power-down deck then showed LAN 0.65 V above VDD at ff_hot and 0.54 V at tt, 0.4 ns after PD fell (power_down, node range). The header turned on in under a nanosecond, the followers' drains went from VSS to VDD, and their gate-drain capacitance kicked the LA's outputs, which have only their load resistors to return them.

## 3. Fix

The header's gate now falls through a minimum switch in series with a long device whose gate sits on VDD, so the header turns on over about 20 ns. A first version with the long device switched by PD coupled PD's edge into the header's gate and lifted it 0.23 V above VDD. At ff_hot the highest node then stands 0.17 V above VDD (a DAC code line at start-up) and the lowest at -0.26 V (the bias block's ARM node), inside the 0.3 V bound (power_down at ff_hot).
