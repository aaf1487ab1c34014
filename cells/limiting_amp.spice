* ============================================================================
* limiting_amp.spice      Two-stage Cherry-Hooper limiting amplifier
* ============================================================================

.subckt limiting_amp VDD VSS NB INP INN OUTP OUTN

* ----------------------------------------------------------------------------
* Stages
* ----------------------------------------------------------------------------
xstage1 VDD VSS NB INP  INN  MIDP MIDN X1P X1N X1P X1N ch_stage
xstage2 VDD VSS NB MIDP MIDN OUTP OUTN X2P X2N X2P X2N ch_stage

.ends limiting_amp
