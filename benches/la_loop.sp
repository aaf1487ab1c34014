la_loop: Cherry-Hooper local loop margins, differential Tian probe
* ============================================================================
* la_loop.sp              Local loop margin of each Cherry-Hooper stage
* ============================================================================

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
ipd   vpd  pd   dc 7u
cpd   vpd  pd   300f
rpd   pd   in   50
vlow  low  0    0
vhigh high 0    {vdd}
xdac  vdd 0 vq pb 0 low low high high high low low ind trim_dac
xtia  vdd 0 nb 0 in ind inp inn vpd tia
cwtp  inp  0    5f
cwtn  inn  0    5f

* ----------------------------------------------------------------------------
* Stages, strapped through the probes
* ----------------------------------------------------------------------------
xstage1 vdd 0 nb inp  inn  midp midn x1p x1n g1p g1n ch_stage
xstage2 vdd 0 nb midp midn outp outn x2p x2n g2p g2n ch_stage

* Wire estimates, as in limiting_amp
cwx1p  x1p  0 3f
cwx1n  x1n  0 3f
cwx2p  x2p  0 3f
cwx2n  x2n  0 3f
cwmidp midp 0 10f
cwmidn midn 0 10f

* Next stage: buffer into 100 fF and the stopped comparator
xbuf   vdd 0 nb outp outn bufp bufn 0 output_buffer
cbufp  bufp 0 100f
cbufn  bufn 0 100f
xcomp  vdd 0 low low outp outn comp comparator

* SR latch away from its metastable operating point
.nodeset v(xcomp.q)=0 v(xcomp.q_b)={vdd}
cwlap  outp 0 8f
cwlan  outn 0 8f

* ----------------------------------------------------------------------------
* Differential Tian probes
* ----------------------------------------------------------------------------
* Voltage injection from X to G, current injection into X. Each analysis
* turns on one pair, in antiphase for the differential loop and in phase for
* the common-mode loop, and leaves the rest shorted or open. The loop gain
* combines the voltage ratio of the first run with the current split of the
* second (Tian's double injection, half-circuit quantities).
vi1p g1p x1p dc 0 ac 0
vi1n g1n x1n dc 0 ac 0 180
ii1p 0   x1p dc 0 ac 0
ii1n 0   x1n dc 0 ac 0 180
vi2p g2p x2p dc 0 ac 0
vi2n g2n x2n dc 0 ac 0 180
ii2p 0   x2p dc 0 ac 0
ii2n 0   x2n dc 0 ac 0 180

.control
set num_threads=1

save x1p x1n g1p g1n x2p x2n g2p g2n midp midn outp outn vi1p#branch vi1n#branch vi2p#branch vi2n#branch
op

* A loop that stays below 0 dB has no crossing, and is printed as 180 deg.
* The least |1 + T| over frequency still bounds it, and the phase at the
* loop's peak shows how near the peak comes to -180 deg.

* ----------------------------------------------------------------------------
* Stage 1, differential
* ----------------------------------------------------------------------------
alter @vi1p[acmag] = 1
alter @vi1n[acmag] = 1
ac dec 50 1e6 1e11
let tv = -(v(x1p) - v(x1n))/(v(g1p) - v(g1n))
alter @vi1p[acmag] = 0
alter @vi1n[acmag] = 0
alter @ii1p[acmag] = 1
alter @ii1n[acmag] = 1
ac dec 50 1e6 1e11
let iv = (i(vi1p) - i(vi1n))/2
let loop = (ac1.tv*(1 + iv) + iv)/(1 - iv - ac1.tv*iv)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
let return_mag = mag(1 + loop)
meas ac loop_dc_db find loop_db at=1e6
meas ac loop_max_db max loop_db
meas ac return_min min return_mag
let k = 0
let peak = 0
while k < length(loop_db)
  if loop_db[k] > loop_db[peak]
    let peak = k
  end
  let k = k + 1
end
let peak_phase_deg = loop_deg[peak]
if loop_max_db > 0
  meas ac cross_hz when loop_db=0 fall=last
  meas ac cross_deg find loop_deg at=cross_hz
  let pm_deg = 180 + cross_deg
else
  let pm_deg = 180
end
print pm_deg peak_phase_deg

* Net X capacitance with the strap closed, and the gain from X to the
* opposite output that sets the cancellation
let vx = (v(x1p) - v(x1n))/2
let cx = imag(1/vx)/(2*pi*frequency)*1e15
let gx = real((v(midp) - v(midn))/(v(x1p) - v(x1n)))
meas ac x_net_ff find cx at=1e8
meas ac x_gain find gx at=1e8
alter @ii1p[acmag] = 0
alter @ii1n[acmag] = 0

* ----------------------------------------------------------------------------
* Stage 1, common mode
* ----------------------------------------------------------------------------
alter @vi1n[acphase] = 0
alter @ii1n[acphase] = 0
alter @vi1p[acmag] = 1
alter @vi1n[acmag] = 1
ac dec 50 1e6 1e11
let tv = -(v(x1p) + v(x1n))/(v(g1p) + v(g1n))
alter @vi1p[acmag] = 0
alter @vi1n[acmag] = 0
alter @ii1p[acmag] = 1
alter @ii1n[acmag] = 1
ac dec 50 1e6 1e11
let iv = (i(vi1p) + i(vi1n))/2
let loop = (ac3.tv*(1 + iv) + iv)/(1 - iv - ac3.tv*iv)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
let return_mag = mag(1 + loop)
meas ac cm_loop_dc_db find loop_db at=1e6
meas ac cm_loop_max_db max loop_db
meas ac cm_return_min min return_mag
let k = 0
let peak = 0
while k < length(loop_db)
  if loop_db[k] > loop_db[peak]
    let peak = k
  end
  let k = k + 1
end
let cm_peak_phase_deg = loop_deg[peak]
if cm_loop_max_db > 0
  meas ac cross_hz when loop_db=0 fall=last
  meas ac cross_deg find loop_deg at=cross_hz
  let cm_pm_deg = 180 + cross_deg
else
  let cm_pm_deg = 180
end
print cm_pm_deg cm_peak_phase_deg
alter @ii1p[acmag] = 0
alter @ii1n[acmag] = 0

* ----------------------------------------------------------------------------
* Stage 2, differential
* ----------------------------------------------------------------------------
alter @vi2p[acmag] = 1
alter @vi2n[acmag] = 1
ac dec 50 1e6 1e11
let tv = -(v(x2p) - v(x2n))/(v(g2p) - v(g2n))
alter @vi2p[acmag] = 0
alter @vi2n[acmag] = 0
alter @ii2p[acmag] = 1
alter @ii2n[acmag] = 1
ac dec 50 1e6 1e11
let iv = (i(vi2p) - i(vi2n))/2
let loop = (ac5.tv*(1 + iv) + iv)/(1 - iv - ac5.tv*iv)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
let return_mag = mag(1 + loop)
meas ac loop_dc_db find loop_db at=1e6
meas ac loop_max_db max loop_db
meas ac return_min min return_mag
let k = 0
let peak = 0
while k < length(loop_db)
  if loop_db[k] > loop_db[peak]
    let peak = k
  end
  let k = k + 1
end
let peak_phase_deg = loop_deg[peak]
if loop_max_db > 0
  meas ac cross_hz when loop_db=0 fall=last
  meas ac cross_deg find loop_deg at=cross_hz
  let pm_deg = 180 + cross_deg
else
  let pm_deg = 180
end
print pm_deg peak_phase_deg

* Net X capacitance with the strap closed, and the gain from X to the
* opposite output that sets the cancellation
let vx = (v(x2p) - v(x2n))/2
let cx = imag(1/vx)/(2*pi*frequency)*1e15
let gx = real((v(outp) - v(outn))/(v(x2p) - v(x2n)))
meas ac x_net_ff find cx at=1e8
meas ac x_gain find gx at=1e8
alter @ii2p[acmag] = 0
alter @ii2n[acmag] = 0

* ----------------------------------------------------------------------------
* Stage 2, common mode
* ----------------------------------------------------------------------------
alter @vi2n[acphase] = 0
alter @ii2n[acphase] = 0
alter @vi2p[acmag] = 1
alter @vi2n[acmag] = 1
ac dec 50 1e6 1e11
let tv = -(v(x2p) + v(x2n))/(v(g2p) + v(g2n))
alter @vi2p[acmag] = 0
alter @vi2n[acmag] = 0
alter @ii2p[acmag] = 1
alter @ii2n[acmag] = 1
ac dec 50 1e6 1e11
let iv = (i(vi2p) + i(vi2n))/2
let loop = (ac7.tv*(1 + iv) + iv)/(1 - iv - ac7.tv*iv)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
let return_mag = mag(1 + loop)
meas ac cm_loop_dc_db find loop_db at=1e6
meas ac cm_loop_max_db max loop_db
meas ac cm_return_min min return_mag
let k = 0
let peak = 0
while k < length(loop_db)
  if loop_db[k] > loop_db[peak]
    let peak = k
  end
  let k = k + 1
end
let cm_peak_phase_deg = loop_deg[peak]
if cm_loop_max_db > 0
  meas ac cross_hz when loop_db=0 fall=last
  meas ac cross_deg find loop_deg at=cross_hz
  let cm_pm_deg = 180 + cross_deg
else
  let cm_pm_deg = 180
end
print cm_pm_deg cm_peak_phase_deg
alter @ii2p[acmag] = 0
alter @ii2n[acmag] = 0
.endc

.end
