la_chain_ac: limiting amplifier gain and bandwidth between the TIA and the buffer
* ============================================================================
* la_chain_ac.sp          Limiting amplifier response in its own chain
* ============================================================================

* Neighbours are not cells of this configuration, so the deck reads them
.include cells/pw_dnw_junction.spice
.include cells/bias.spice
.include cells/tia.spice
.include cells/trim_dac.spice
.include cells/output_buffer.spice
.include cells/comparator.spice
.include cells/ch_stage.spice
.include cells/limiting_amp.spice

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
* Amplifier, loaded by the buffer into 100 fF and the stopped comparator
* ----------------------------------------------------------------------------
xla     vdd 0 nb inp inn outp outn limiting_amp
xbuf    vdd 0 nb outp outn bufp bufn 0 output_buffer
cbufp   bufp 0 100f
cbufn   bufn 0 100f
xcomp   vdd 0 low low outp outn comp comparator

* SR latch away from its metastable operating point
.nodeset v(xcomp.q)=0 v(xcomp.q_b)={vdd}

.control
set num_threads=1

save inp inn outp outn
op

* The ratio of output to input removes the TIA's own response
ac dec 40 1e6 2e10
let gain = db(v(outp) - v(outn)) - db(v(inp) - v(inn))
meas ac la_gain_db find gain at=1e6
let gain_3db = la_gain_db - 3
meas ac bw_hz when gain=gain_3db fall=1
let la_bw_mhz = bw_hz/1e6
echo "la_bw_mhz = $&la_bw_mhz"
.endc

.end
