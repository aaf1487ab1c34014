# Benches that cannot run on the extracted LA

## Failure

With ch_stage and limiting_amp given their layout keys in signoff/receiver.toml, three benches fail at tt.

| Bench | Symptom |
|---|---|
| la_ac | ngspice stops at the limiting_amp instance: "Mismatch: 0 formal but 1 actual params" |
| la_loop | the same error at both ch_stage instances |
| ac | the operating point fails ("singular matrix: check node xdut.xla.xstage1.tail1"), ngspice falls back to a transient operating point and was still running after 15 CPU minutes |

## Cause

la_ac and la_loop pass cn_scale to limiting_amp and ch_stage, and the extracted subcircuits carry no parameters. ac probes v(xdut.xla.xstage1.tail1) and its three siblings, which are xdut.xla.xstage1_tail1 and so on in the flat extraction, and its behavioural source then ties a new floating node.

## Fix

Not made here, because the benches are not part of the layout. The instances need no cn_scale when the layout is used (the C_N sweep can keep it with `--schematic`), and the tail probes take the extracted names xstage1_tail1, xstage1_tail2, xstage2_tail1 and xstage2_tail2. Copies with exactly these changes, kept in build/ and not committed, run at all five corners, and their figures are in section 5 of doc/notes/layout-drawing.md.
