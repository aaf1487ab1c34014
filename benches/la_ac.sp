la_ac: limiting amplifier gain, bandwidth, levels and current
* ============================================================================
* la_ac.sp                Limiting amplifier small and large signal
* ============================================================================

.include cells/ch_stage.spice
.include cells/limiting_amp.spice

.param in_cm=1.35

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------
vdd   vdd    0      {vdd}
vmeas vdd    vdd_la 0

ibias vdd ibias 20u
xbias vdd 0 ibias 0 nb pb vq bias

* ----------------------------------------------------------------------------
* TIA for the common mode
* ----------------------------------------------------------------------------
* The receiver's TIA with its photodiode and the DAC at code 28. Its outputs
* only set the source's common mode below, at this corner's own level.
ipd   vpd  pd   dc 7u
cpd   vpd  pd   300f
rpd   pd   in   50
vlow  low  0    0
vhigh high 0    {vdd}
xdac  vdd 0 vq pb 0 low low high high high low low ind trim_dac
xtia  vdd 0 nb 0 in ind tiap tian vpd tia

* ----------------------------------------------------------------------------
* Source, TIA output resistance at the TIA's common mode
* ----------------------------------------------------------------------------
vcm  cm  0  {in_cm}
vinp srp cm dc 0 ac 0.5
einn srn cm srp cm -1
rsp  srp inp 4k
rsn  srn inn 4k

* ----------------------------------------------------------------------------
* Amplifier and load
* ----------------------------------------------------------------------------
xla vdd_la 0 nb inp inn outp outn limiting_amp

* Next stage: buffer into 100 fF, the stopped comparator and the wires
xbuf   vdd 0 nb outp outn bufp bufn 0 output_buffer
cbufp  bufp 0 100f
cbufn  bufn 0 100f
xcomp  vdd 0 low low outp outn comp comparator

* SR latch away from its metastable operating point
.nodeset v(xcomp.q)=0 v(xcomp.q_b)={vdd}
cwlap  outp 0 8f
cwlan  outn 0 8f

.control
set num_threads=1

* KLU gave the same figures as the default solver in about 20% less time
option klu

save outp outn inp srp vdd_la vmeas#branch tiap tian

* Source common mode from the TIA
op
let tia_cm_v = (v(tiap) + v(tian))/2
echo "tia_cm_v = $&tia_cm_v"
alter vcm dc = $&tia_cm_v

* Operating point
op
let la_in_cm_v = v(inp)
let la_out_cm_v = (v(outp) + v(outn))/2
let la_out_drop_v = v(vdd_la) - la_out_cm_v
let la_current_ma = i(vmeas)*1000
print la_in_cm_v la_out_cm_v la_out_drop_v la_current_ma

* Small signal
ac dec 50 1e6 2e10
let gain = db(v(outp) - v(outn))
meas ac la_gain_db find gain at=1e6
meas ac gain_max max gain
let gain_3db = la_gain_db - 3
meas ac bw_hz when gain=gain_3db fall=1
meas ac gain_beyond max gain from=$&bw_hz to=2e10
let la_bw_mhz = bw_hz/1e6
if gain_beyond > gain_3db + 0.01
  echo "note: the response returns above the -3 dB level after its first crossing"
  let la_bw_mhz = 0
end
let la_peaking_db = gain_max - la_gain_db
print la_bw_mhz la_peaking_db

* Input capacitance a side, differential drive
let yin = (v(srp) - v(inp))/4e3/v(inp)
let cin = imag(yin)/(2*pi*frequency)*1e15
meas ac la_cin_ff find cin at=1e8

* Transfer and limiting level, 300 mV differential each way
dc vinp -0.15 0.15 0.005
let vout = v(outp) - v(outn)
let out_low = vout[0]
let out_high = vout[length(vout) - 1]
let la_limit_mv = (out_high - out_low)*1000
let out_90 = 0.9*out_high
meas dc in_90 when vout=out_90 rise=1
let la_in90_mv = 2*in_90*1000
print la_limit_mv la_in90_mv
.endc

.end
