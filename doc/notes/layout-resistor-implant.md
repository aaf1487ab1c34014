# limiting_amp LVS saw generic poly resistors

## Failure

The first LVS of limiting_amp found all 12 load and feedback resistors as res_generic_po where the schematic has res_high_po, while ch_stage alone matched (`signoff extract signoff/limiting_amp.toml`, no simulation).

## Cause

The drawing script wrote ch_stage.gds and then limiting_amp.gds in one Magic session. The second write left the precision resistor implant (RPM, 86/20) out of the ch_stage cell inside limiting_amp.gds, and written in the other order ch_stage.gds lost it instead. Without RPM the poly reads as a generic resistor.

## Fix

Each Magic run writes one cell, named by LAYOUT_CELL, and `make layout` runs the script once for each GDS. Both files now hold 86/20 in ch_stage, and both cells pass LVS.
