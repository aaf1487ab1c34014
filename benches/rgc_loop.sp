rgc_loop bench
* ============================================================================
* rgc_loop.sp           RGC local loop gain of both TIA halves
* ============================================================================

.include cells/pw_dnw_junction.spice
.include cells/tia.spice
.include cells/limiting_amp.spice

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------
Vdd     vdd    0      {vdd}
Ibias   vdd    ibias  20u

* ----------------------------------------------------------------------------
* The receiver's netlist with the TIA's LB-LG straps opened
* ----------------------------------------------------------------------------
* Same blocks, nets and wire estimates as receiver.spice, with the tia cell
* written out so that the probes can sit in its straps.
Xbias   vdd 0 ibias 0 nb pb vq bias

Xline   vdd 0 nb ns st pg tia_sink_line
Xsig    vdd 0 ns in  tiap lbp lgp st 0 vdd rgc_half
Xdum    vdd 0 ns ind tian lbn lgn st 0 vdd rgc_half
Cwgp    lbp    0      2f
Cwgn    lbn    0      2f
XRR     ind pdr       sky130_fd_pr__res_generic_po w=2 l=2.02
XCR     pdr vpd       sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
Xvpd    vdd 0 vpd vdd vpd_filter

Xdac    vdd 0 vq pb 0 low low high high high low low ind trim_dac
Xla     vdd 0 nb tiap tian lap lan limiting_amp
Xcomp   vdd 0 low low lap lan comp comparator
Xbuf    vdd 0 nb lap lan outp outn 0 output_buffer

Cw_nb   nb     0      40f
Cw_pb   pb     0      8f
Cw_ind  ind    0      6f
Cw_tiap tiap   0      5f
Cw_tian tian   0      5f
Cw_lap  lap    0      8f
Cw_lan  lan    0      8f
Cw_in   in     0      10f

* SR latch away from its metastable operating point
.nodeset v(xcomp.q)=0 v(xcomp.q_b)={vdd}

* Tian probes: series voltage and shunt current injection at each break
Vprp    lgp    lbp    dc 0 ac 0
Iprp    0      lgp    dc 0 ac 0
Vprn    lgn    lbn    dc 0 ac 0
Iprn    0      lgn    dc 0 ac 0

* ----------------------------------------------------------------------------
* Sources and loads
* ----------------------------------------------------------------------------
* Photodiode, 7 uA average, 300 fF behind 50 Ohm, cathode on VPD
Ipd     vpd    pd     dc 7u ac 0
Cpd     vpd    pd     300f
Rpd     pd     in     50

* Code 28, comparator stopped, half-LSB off
Vlow    low    0      0
Vhigh   high   0      {vdd}

* Next-stage load
Cloadp  outp   0      100f
Cloadn  outn   0      100f

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Operating point
* ----------------------------------------------------------------------------
op
echo "signal half"
let vin_v = v(in)
let vlg_v = v(lgp)
let vboost_load_vds_v = v(vdd) - v(lbp)
echo "vin_v = $&vin_v"
echo "vlg_v = $&vlg_v"
echo "vboost_load_vds_v = $&vboost_load_vds_v"
echo "dummy half"
let vin_v = v(ind)
let vlg_v = v(lgn)
let vboost_load_vds_v = v(vdd) - v(lbn)
echo "vin_v = $&vin_v"
echo "vlg_v = $&vlg_v"
echo "vboost_load_vds_v = $&vboost_load_vds_v"

* ----------------------------------------------------------------------------
* Loop gain by double injection
* ----------------------------------------------------------------------------
* The return ratio is (Tv Ti - 1) / (Tv + Ti + 2), with Tv from the voltage
* run and Ti from the current run. Each half gets its own pair of runs so
* that the other probe stays quiet.
echo "signal half"
alter @vprp[acmag] = 1
ac dec 40 1e5 1e11
alter @vprp[acmag] = 0
alter @iprp[acmag] = 1
ac dec 40 1e5 1e11
alter @iprp[acmag] = 0
let tv = -ac1.v(lbp) / ac1.v(lgp)
let ti = i(vprp) / (1 - i(vprp))
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_mag = mag(loop)
let loop_db = db(loop)
let loop_phase = cph(loop) * 180 / pi
meas ac loop_low find loop_db at=1e6
meas ac fc when loop_mag=1 fall=1
meas ac phase_fc find loop_phase at=fc
let loop_dc_db = loop_low
let fc_mhz = fc / 1e6
let pm_deg = 180 + phase_fc
echo "loop_dc_db = $&loop_dc_db"
echo "fc_mhz = $&fc_mhz"
echo "pm_deg = $&pm_deg"

echo "dummy half"
alter @vprn[acmag] = 1
ac dec 40 1e5 1e11
alter @vprn[acmag] = 0
alter @iprn[acmag] = 1
ac dec 40 1e5 1e11
alter @iprn[acmag] = 0
let tv = -ac3.v(lbn) / ac3.v(lgn)
let ti = i(vprn) / (1 - i(vprn))
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_mag = mag(loop)
let loop_db = db(loop)
let loop_phase = cph(loop) * 180 / pi
meas ac loop_low find loop_db at=1e6
meas ac fc when loop_mag=1 fall=1
meas ac phase_fc find loop_phase at=fc
let loop_dc_db = loop_low
let fc_mhz = fc / 1e6
let pm_deg = 180 + phase_fc
echo "loop_dc_db = $&loop_dc_db"
echo "fc_mhz = $&fc_mhz"
echo "pm_deg = $&pm_deg"

* ----------------------------------------------------------------------------
* Input resistance, signal half, loop closed
* ----------------------------------------------------------------------------
alter @ipd[acmag] = 1
ac dec 10 1e6 1e7
meas ac zin find vm(in) at=1e6
let rin_ohm = zin
echo "rin_ohm = $&rin_ohm"
.endc
.end
