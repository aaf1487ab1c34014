# Buffer followers outside the specification's device set

## Failure

The output buffer's followers were nfet_01v8_lvt, which the specification does not allow (nfet_01v8 and pfet_01v8 only). With nfet_01v8 at the same 100 um and 0.6 mA, the eye bench at ss_hot gave a buffer sink margin of 37 mV (eye 778 mV), where the low-VT devices had kept 139 mV.

## Cause

The standard device's higher threshold, lifted further by body effect with the source near 0.5 V, raises V_GS by about 0.1 V, so the low output of a limited bit comes down towards the sinks' V_DSAT.

## Fix

Wider followers at less current lower V_GS. Each variant was run with `signoff sim signoff/receiver.toml eye --corner ss_hot` (schematic buffer, extracted LA).

| Followers | Sink current | Sink margin | Eye | Power |
|---|---|---|---|---|
| 100 um | 0.6 mA | 37.0 mV | 778 mV | 11.24 mW |
| 160 um | 0.6 mA | 67.4 mV | 782 mV | 11.25 mW |
| 160 um | 0.4 mA | 91.1 mV | 785 mV | 10.67 mW |
| 200 um | 0.5 mA | 91.6 mV | 785 mV | 10.96 mW |

The buffer uses 160 um followers and four sink rows (0.4 mA) a side. buffer_ac gives a gain of 0.839 to 0.858, 4026 MHz or more into 100 fF, 0.83 mA at most and 128 to 139 fF of input capacitance, and buffer_offset a sigma of 1.05 to 1.08 mV over 30 samples at each corner (schematic, five corners).
