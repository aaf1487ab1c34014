# Output buffer sinks out of saturation on low bits

## Failure

With the LA limited, the low buffer output sat at 0.093 V at ss_cold against a sink V_DSAT of 0.137 V, 45 mV below saturation, and lower still at ss_hot (operating point of the receiver with 12 uA at the input, schematic). The eye records showed 0.078 V at ss_cold. buffer_ac sees only small signal, so no row held it.

## Cause

The LA's low output is about 1.0 V at 1.62 V supply, and standard followers at 25 uA/um took 0.9 V of V_GS at ss_cold.

## Attempts

The table below gives the low output less the sink's V_DSAT for the sizes tried (same operating point, schematic).

| Followers | Sinks | ss_cold | ss_hot |
|---|---|---|---|
| nfet_01v8, 40 um | 1 mA | -45 mV | |
| nfet_01v8_lvt, 40 um | 1 mA | 33 mV | -50 mV |
| nfet_01v8, 80 um | 1 mA | -3 mV | -68 mV |
| nfet_01v8_lvt, 80 um | 1 mA | 91 mV | 15 mV |
| nfet_01v8_lvt, 80 um | 0.6 mA | 125 mV | 58 mV |

## Fix

The followers are nfet_01v8_lvt at 80 um and L = 0.5 um, and the sinks carry 0.6 mA each. In the sign-off run of README.md the buffer draws 1.19 mA at most, keeps a gain of 0.86 and 4.90 GHz into 100 fF at ss_hot (buffer_ac), its offset sigma is 1.60 mV over 30 samples at tt (buffer_offset), and the lowest output stays 119 mV above the sinks' V_DSAT at ss_hot (schematic buffer, extracted LA). The row buffer_sink_saturation holds the lowest output during data above the sinks' V_DSAT in the eye record.
