buffer_ac: output buffer gain, bandwidth and operating point
* ============================================================================
* buffer_ac.sp        Output buffer small-signal response into 100 fF
* ============================================================================

.include cells/pw_dnw_junction.spice
.include cells/bias.spice
.include cells/output_buffer.spice

.param vcm = {vdd - 0.3}

vdd     vdd   0  {vdd}

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
ibias   vdd   ibias  20u
xbias   vdd 0 ibias 0 nb pb vq bias

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------
* Differential AC drive at the LA output level, through 1 kOhm standing in
* for the LA load resistors
vinp    inps  0  dc {vcm} ac 0.5
vinn    inns  0  dc {vcm} ac 0.5 180
xrp     inps  inp  0  sky130_fd_pr__res_high_po w=1 l=2
xrn     inns  inn  0  sky130_fd_pr__res_high_po w=1 l=2

vsup    vdd   vbuf  0
xbuf    vbuf 0 nb inp inn outp outn 0 output_buffer

* next-stage load
cloadp  outp  0  100f
cloadn  outn  0  100f

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
.control
set num_threads=1

op
let buf_out_cm_v = (v(outp) + v(outn))/2
let buf_current_ma = i(vsup)*1e3
print buf_out_cm_v buf_current_ma

ac dec 40 1e6 1e11
let gain = abs((v(outp) - v(outn))/(v(inp) - v(inn)))
let gain_db = db(gain)
meas ac buf_gain find gain at=1e6
let g3 = db(buf_gain) - 3
meas ac f3 when gain_db=$&g3 fall=1
let buf_bw_mhz = f3/1e6
let iin = imag(i(vinp))
meas ac yin find iin at=1e8
let buf_cin_ff = abs(yin)/0.5/(2*pi*1e8)*1e15
print buf_gain buf_bw_mhz buf_cin_ff
.endc
.end
