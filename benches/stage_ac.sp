stage_ac: gain of one Cherry-Hooper stage between the TIA and the next stage
* ============================================================================
* stage_ac.sp             Low-frequency gain of one ch_stage
* ============================================================================

* Neighbours are not cells of this configuration, so the deck reads them
.include cells/pw_dnw_junction.spice
.include cells/bias.spice
.include cells/tia.spice
.include cells/trim_dac.spice
.include cells/output_buffer.spice
.include cells/comparator.spice
.include cells/ch_stage.spice

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------
vdd   vdd    0      {vdd}

ibias vdd ibias 20u
xbias vdd 0 ibias 0 nb pb vq bias

* ----------------------------------------------------------------------------
* Source: the TIA with its photodiode and the DAC at code 28
* ----------------------------------------------------------------------------
ipd   vpd  pd   dc 7u ac 1
cpd   vpd  pd   300f
rpd   pd   in   50
vlow  low  0    0
vhigh high 0    {vdd}
xdac  vdd 0 vq pb 0 low low high high high low low ind trim_dac
xtia  vdd 0 nb 0 in ind inp inn vpd tia

* ----------------------------------------------------------------------------
* Stage under test, loaded by the second stage and its own loads
* ----------------------------------------------------------------------------
xstage1 vdd 0 nb inp  inn  midp midn x1p x1n x1p x1n ch_stage
xstage2 vdd 0 nb midp midn outp outn x2p x2n x2p x2n ch_stage
xbuf    vdd 0 nb outp outn bufp bufn 0 output_buffer
cbufp   bufp 0 100f
cbufn   bufn 0 100f
xcomp   vdd 0 low low outp outn comp comparator

* SR latch away from its metastable operating point
.nodeset v(xcomp.q)=0 v(xcomp.q_b)={vdd}

.control
set num_threads=1

save inp inn midp midn
op
ac dec 10 1e6 1e7
let stage_gain = db(v(midp) - v(midn)) - db(v(inp) - v(inn))
meas ac stage_gain_db find stage_gain at=1e6
.endc

.end
