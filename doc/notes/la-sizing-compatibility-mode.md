# LA sizing runs without the kit's compatibility mode

## Failure

Hand sizing runs of the stage disagreed with `signoff sim` on the same netlist: 6.03 mA and 30.3 dB against 5.21 mA and 23.5 dB (la_ac deck, schematic, tt). In the hand runs a W = 6 um, nf = 2 input device carried 6.8 uA/um where nf = 1 carried 50 uA/um at the same bias.

## Cause

signoff runs ngspice with `set ngbehavior=hsa`, which the SKY130 models need. The hand runs had no .spiceinit, so ngspice read the models in its default mode and some device geometries were evaluated wrongly.

## Fix

Hand runs use a .spiceinit with `set ngbehavior=hsa` through SPICE_USERINIT_DIR, and every figure in the cell comments comes from `signoff sim`. With the mode set, the W = 6 um, nf = 2 device carries 44 uA/um.
