la_offset: limiting amplifier input offset under mismatch
* ============================================================================
* la_offset.sp          Limiting amplifier input offset by nulling its output
* ============================================================================

.include cells/ch_stage.spice
.include cells/limiting_amp.spice

* Supply, bias and the TIA that sets the input common mode
vdd   vdd    0      {vdd}
ibias vdd ibias 20u
xbias vdd 0 ibias 0 nb pb vq bias
ipd   vpd  pd   dc 7u
cpd   vpd  pd   300f
rpd   pd   in   50
vlow  low  0    0
vhigh high 0    {vdd}
xdac  vdd 0 vq pb 0 low low high high high low low ind trim_dac
xtia  vdd 0 nb 0 in ind tiap tian vpd tia

* Differential input about the TIA's own common mode. The bench closes a
* loop of gain 10^4 from the LA output back to its input, so the operating
* point holds the input at which the output is nulled.
bcm   cm 0 v = (v(tiap) + v(tian))/2
enull inp cm outn outp 1e4
einn  inn cm inp cm -1

* LA with its real loads
xla   vdd 0 nb inp inn outp outn limiting_amp
xbuf  vdd 0 nb outp outn bufp bufn 0 output_buffer
cbufp bufp 0 100f
cbufn bufn 0 100f
xcomp vdd 0 low low outp outn comp comparator

* SR latch away from its metastable operating point
.nodeset v(xcomp.q)=0 v(xcomp.q_b)={vdd}

* ----------------------------------------------------------------------------
* Measurement
* ----------------------------------------------------------------------------
* A gain taken at zero input reads large offsets high, because the LA
* compresses within a few mV, so the null is found instead.
.control
set num_threads=1

op
let la_offset_mv = v(inp, inn) * 1000
let la_residual_mv = (v(outp) - v(outn)) * 1000
let la_offset_abs_mv = abs(la_offset_mv)
echo "la_offset_mv = $&la_offset_mv"
echo "la_offset_abs_mv = $&la_offset_abs_mv"
echo "la_residual_mv = $&la_residual_mv"
.endc
.end
