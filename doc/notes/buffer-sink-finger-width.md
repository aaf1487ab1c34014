# Buffer sinks drew too much current

## 1. Symptom

The two 1 mA sinks (W = 100 um, L = 0.5 um from NB) drew 2.47 mA at tt (buffer_ac, schematic).

## 2. Cause

They were drawn as ten fingers of 10 um. The NB diode is made of 1 um fingers, and at L = 0.5 um the current per um of width depends on the finger width.

## 3. Fix and result

The sinks use nf = 100, fingers of 1 um. The buffer draws 1.81 to 1.93 mA over the corners (buffer_ac, schematic).
