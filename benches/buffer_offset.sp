buffer_offset: output buffer input-referred offset under mismatch
* ============================================================================
* buffer_offset.sp        Output buffer offset from two operating points
* ============================================================================

.include cells/pw_dnw_junction.spice
.include cells/bias.spice
.include cells/output_buffer.spice

.param vcm = {vdd - 0.3}

vdd     vdd   0  {vdd}

ibias   vdd   ibias  20u
xbias   vdd 0 ibias 0 nb pb vq bias

vinp    inp   0  {vcm}
vinn    inn   0  {vcm}

xbuf    vdd 0 nb inp inn outp outn 0 output_buffer
cloadp  outp  0  100f
cloadn  outn  0  100f

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
* The second operating point moves INP by 10 mV to find the gain.
.control
set num_threads=1

op
let vod0 = v(outp) - v(outn)
let vstep = v(inp) + 0.01
alter vinp dc = $&vstep
op
let vod1 = v(outp) - v(outn)
let gain_dc = (vod1 - op1.vod0)/0.01
let buf_offset_mv = op1.vod0/gain_dc*1e3
print gain_dc buf_offset_mv
.endc
.end
