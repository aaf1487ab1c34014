la_offset: limiting amplifier input offset under mismatch
* ============================================================================
* la_offset.sp          Limiting amplifier input offset from operating points
* ============================================================================
* Run with --samples; the TIA sets the input common mode at this corner.
.include cells/ch_stage.spice
.include cells/limiting_amp.spice
vdd   vdd    0      {vdd}
ibias vdd ibias 20u
xbias vdd 0 ibias 0 nb pb bias
ipd   vdd  pd   dc 7u
cpd   vdd  pd   300f
rpd   pd   in   50
vlow  low  0    0
vhigh high 0    {vdd}
xdac  vdd 0 pb low low high high high low low ind trim_dac
xtia  vdd 0 nb 0 in ind tiap tian tia
bcm   cm 0 v = (v(tiap) + v(tian))/2
vinp  inp cm dc 0
einn  inn cm inp cm -1
xla vdd 0 nb inp inn outp outn limiting_amp
xbuf   vdd 0 nb outp outn bufp bufn output_buffer
cbufp  bufp 0 100f
cbufn  bufn 0 100f
xcomp  vdd 0 low low outp outn comp comparator
.control
set num_threads=1

* Well diodes without the kit's series resistance (cells/tia.spice)
altermod xtia.xsig.xdw:diodeint rs=0
altermod xtia.xdum.xdw:diodeint rs=0

op
let vod0 = v(outp) - v(outn)
alter vinp dc = 0.002
op
let vod1 = v(outp) - v(outn)
let gain = (vod1 - op1.vod0)/0.004
let la_offset_mv = op1.vod0/gain*1e3
print gain la_offset_mv
.endc
.end
