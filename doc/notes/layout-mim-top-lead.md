# C_N top plates open in the first drawing

## Failure

The first LVS of ch_stage found the top plates of both C_N on nets of their own, and XP and XN each lacked one cap_mim_m3_1 top plate (`signoff extract signoff/ch_stage.toml`, no simulation).

## Cause

The metal4 lead of each top plate started at the MIM's edge, while the metal4 that the capacitor contact (mimcc) carries stops 0.2 um inside it, so the lead never touched the plate.

## Fix

The lead starts over the contact. Both capacitors extract as 1.5 um by 1.5 um from XP to OUTP and from XN to OUTN, top plate first.
