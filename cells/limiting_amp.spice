* ============================================================================
* limiting_amp.spice      Two-stage Cherry-Hooper limiting amplifier
* ============================================================================

.subckt limiting_amp VDD VSS NB INP INN OUTP OUTN cn_scale=1

* ----------------------------------------------------------------------------
* Stages
* ----------------------------------------------------------------------------
xstage1 VDD VSS NB INP  INN  MIDP MIDN X1P X1N X1P X1N ch_stage cn_scale={cn_scale}
xstage2 VDD VSS NB MIDP MIDN OUTP OUTN X2P X2N X2P X2N ch_stage cn_scale={cn_scale}

* ----------------------------------------------------------------------------
* Wire estimates
* ----------------------------------------------------------------------------
* X to G straps, short metal inside the stage outline
cwx1p X1P  VSS 3f
cwx1n X1N  VSS 3f
cwx2p X2P  VSS 3f
cwx2n X2N  VSS 3f

* Interstage nets, one stage pitch of routing
cwmidp MIDP VSS 10f
cwmidn MIDN VSS 10f

.ends limiting_amp
