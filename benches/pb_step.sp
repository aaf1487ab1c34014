pb_step: PB line response to a small current step
* ============================================================================
* pb_step.sp            PB replica loop, small current step
* ============================================================================

.include cells/pw_dnw_junction.spice
.include cells/bias.spice
.include cells/tia.spice
.include cells/limiting_amp.spice

* ----------------------------------------------------------------------------
* Supply, bias and the step
* ----------------------------------------------------------------------------
Vdd     vdd    0      {vdd}
Ibias   vdd    ibias  20u
Xbias   vdd 0 ibias 0 nb pb vq x x bias_core

* 1 uA drawn from PB from 50 ns, then 20 nA drawn from X from 300 ns, each
* with a 1 ns edge. The PB step is the disturbance the DAC sees, and the X
* step shows the closed-loop response of the loop itself.
Istep   pb     0      pwl(0 0 50n 0 51n 1u)
Ixstep  x      0      pwl(0 0 300n 0 301n 20n)

* ----------------------------------------------------------------------------
* The receiver's blocks on NB and PB, as in receiver.spice
* ----------------------------------------------------------------------------
* Photodiode at IN, 7 uA average, cathode side on VPD
Ipd     vpd    in     dc 7u
XRpd    in pd         sky130_fd_pr__res_generic_po w=2 l=2.02
XCpd    pd vpd        sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1

* Trim DAC at code 28 with the comparator idle, as while the code is held
Vlow    low    0      0
Vhigh   high   0      {vdd}
Xtia    vdd 0 nb 0 in ind tiap tian vpd tia
Xdac    vdd 0 vq pb 0 low low high high high low high ind trim_dac
Xla     vdd 0 nb tiap tian lap lan limiting_amp
Xcomp   vdd 0 low low lap lan comp comparator
.nodeset v(xcomp.q)=0 v(xcomp.q_b)={vdd}
Xbuf    vdd 0 nb lap lan outp outn 0 output_buffer

* Wire estimates of receiver.spice and the buffer's next-stage load
Cw_nb   nb     0      40f
Cw_pb   pb     0      8f
Cw_vq   vq     0      8f
Cw_ind  ind    0      6f
Cw_tiap tiap   0      5f
Cw_tian tian   0      5f
Cw_lap  lap    0      8f
Cw_lan  lan    0      8f
Cw_in   in     0      10f
Cloadp  outp   0      100f
Cloadn  outn   0      100f

* ----------------------------------------------------------------------------
* Step response
* ----------------------------------------------------------------------------
.control
set num_threads=1

* KLU gave the same figures as the default solver in about 20% less time
option klu

save v(pb)
tran 0.05n 600n 0 0.5n

* PB step: the dip and the overshoot past the final value on the way back.
* An overshoot that does not occur reads zero.
meas tran pb_before avg v(pb) from=40n to=50n
meas tran pb_after avg v(pb) from=280n to=300n
meas tran pb_low min v(pb) from=50n to=300n
meas tran pb_high max v(pb) from=50n to=300n
let dip = pb_after - pb_low
let pb_step_dip_mv = dip*1e3
let rise = pb_high - pb_after
let pb_step_overshoot_pct = 50*(rise + abs(rise))/dip
let pb_dev = abs(v(pb) - pb_after)*(time lt 300e-9)
let band = 0.02*dip
meas tran t_set when pb_dev=band cross=last
let pb_step_settle_ns = t_set*1e9 - 50

* X step: PB moves down to a new level, overshoot past it
meas tran pb_x_final avg v(pb) from=580n to=600n
meas tran pb_x_low min v(pb) from=300n to=600n
let xstep = pb_after - pb_x_final
let pb_xstep_mv = xstep*1e3
let fall = pb_x_final - pb_x_low
let pb_xstep_overshoot_pct = 50*(fall + abs(fall))/xstep
let pbx_dev = abs(v(pb) - pb_x_final)*(time gt 300e-9)
let xband = 0.02*xstep
meas tran t_xset when pbx_dev=xband cross=last
let pb_xstep_settle_ns = t_xset*1e9 - 300

print pb_step_dip_mv pb_step_overshoot_pct pb_step_settle_ns pb_xstep_mv pb_xstep_overshoot_pct pb_xstep_settle_ns
.endc
.end
