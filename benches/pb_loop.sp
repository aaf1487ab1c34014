pb_loop: PB line loop gain by double injection at the follower gate
* ============================================================================
* pb_loop.sp            PB replica loop gain inside the receiver
* ============================================================================

.include cells/pw_dnw_junction.spice
.include cells/bias.spice
.include cells/tia.spice
.include cells/limiting_amp.spice

* ----------------------------------------------------------------------------
* Supply and bias, loop opened between X and the follower gate
* ----------------------------------------------------------------------------
Vdd     vdd    0      {vdd}
Ibias   vdd    ibias  20u
Xbias   vdd 0 ibias 0 nb pb vq x fg bias_core

* Tian probe: series voltage and shunt current injection at the break
Vpr     fg     x      dc 0 ac 0
Ipr     0      fg     dc 0 ac 0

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
* Loop gain
* ----------------------------------------------------------------------------
.control
set num_threads=1

op
let pb_v = v(pb)
let x_v = v(x)
echo "pb_v = $&pb_v"
echo "x_v = $&x_v"

* The return ratio is (Tv Ti - 1) / (Tv + Ti + 2), with Tv from the voltage
* run and Ti from the current run.
alter @vpr[acmag] = 1
ac dec 40 1e4 1e10
alter @vpr[acmag] = 0
alter @ipr[acmag] = 1
ac dec 40 1e4 1e10
let tv = -ac1.v(x) / ac1.v(fg)
let ti = i(vpr) / (1 - i(vpr))
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_mag = mag(loop)
let loop_db = db(loop)
let loop_phase = cph(loop) * 180 / pi
meas ac loop_low find loop_db at=1e4
meas ac fc when loop_mag=1 fall=1
meas ac phase_fc find loop_phase at=fc
meas ac f180 when loop_phase=-180 cross=1
meas ac loop_f180 find loop_db at=f180

let loop_dc_db = loop_low
let fc_mhz = fc/1e6
let pm_deg = 180 + phase_fc
let gm_db = -loop_f180
echo "loop_dc_db = $&loop_dc_db"
echo "fc_mhz = $&fc_mhz"
echo "pm_deg = $&pm_deg"
echo "gm_db = $&gm_db"
.endc
.end
