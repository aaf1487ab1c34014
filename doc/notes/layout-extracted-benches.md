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

la_ac and la_loop pass no cn_scale, so the stage's own default of 1 holds. scripts/cn_sweep.py runs each scale in a copy of the project whose ch_stage schematic defaults cn_scale to that scale, with `--schematic`. ac probes the tails by their extracted names xstage1_tail1, xstage1_tail2, xstage2_tail1 and xstage2_tail2.
