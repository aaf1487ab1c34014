# Whole-receiver transients slow on the extracted LA

## Failure

In the first whole sign-off with the drawn limiting amplifier in the chain, each offset sample took about 4 minutes of CPU against about 1 minute on the schematic, so the offset row alone needed close to 3 CPU hours (signoff run in a fresh clone, Magic's extraction).

## Cause

Magic extracts each 1 um tail finger as a device of its own. The LA's flat extraction holds 680 transistors, 576 of them tail fingers and 40 shorted dummies, against about 20 in the schematic, and the transient's time goes into evaluating them.

## Fix

tools/merge_fingers.py writes the fingers that share a model, size, gate, bulk and pair of source-drain nets on the NB line as one device with m copies, and drops devices whose drain, gate and source are one net. The parasitic capacitors and every signal device are kept as Magic extracted them. signoff/receiver.toml simulates this netlist through the cell's `extracted` key, and `make extract` builds it from `signoff extract` after `make layout`. The LA then holds 68 transistors. ac at tt gives the same transimpedance (97.995 dBOhm) and bandwidth (1302.6 against 1302.7 MHz) on both netlists, and an offset sample took about half the CPU time of Magic's netlist under the same load. The m copies share one mismatch draw, so the spread of the tail currents is overstated, which moves the LA's gain and not its offset. signoff/ch_stage.toml and signoff/limiting_amp.toml still judge Magic's own extraction.
