tia_ac bench
* ============================================================================
* tia_ac.sp             TIA transimpedance, bandwidth and operating point
* ============================================================================

.include cells/pw_dnw_junction.spice
.include cells/tia.spice

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------
Vdd     vdd    0      {vdd}

* Stand-in for the bias block: 200 uA into 20 unit NMOS diodes makes NB
Ibias   vdd    nb     200u
XB1     nb nb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB2     nb nb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB3     nb nb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB4     nb nb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB5     nb nb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB6     nb nb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB7     nb nb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB8     nb nb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB9     nb nb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB10    nb nb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB11    nb nb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB12    nb nb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB13    nb nb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB14    nb nb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB15    nb nb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB16    nb nb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB17    nb nb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB18    nb nb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB19    nb nb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB20    nb nb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* TIA on its own supply branch
* ----------------------------------------------------------------------------
Vitia   vdd    vdd_tia 0
Xdut    vdd_tia 0 nb 0 in ind outp outn vpd tia

* ----------------------------------------------------------------------------
* Sources and loads
* ----------------------------------------------------------------------------
* Photodiode at IN, 7 uA average, cathode side on VPD
Ipd     vpd    in     dc 7u ac 1
XRpd    in pd         sky130_fd_pr__res_generic_po w=2 l=2.02
XCpd    pd vpd        sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1

* Trim DAC at code 28 (7 uA) into IND
Idac    vdd    ind    dc 7u

* LA input estimate, and a test current at OUTP for the output pole
Cla_p   outp   0      25f
Cla_n   outn   0      25f
Iout    0      outp   dc 0 ac 0

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Operating point
* ----------------------------------------------------------------------------
op
let outp_v = v(outp)
let outn_v = v(outn)
let itia_ua = i(vitia) * 1e6
let sink_sig = @m.xdut.xsig.xms.msky130_fd_pr__nfet_01v8[id]
let sink_dum = @m.xdut.xdum.xms.msky130_fd_pr__nfet_01v8[id]
let sink_mismatch_pct = (sink_sig - sink_dum) / sink_dum * 100
echo "outp_v = $&outp_v"
echo "outn_v = $&outn_v"
echo "itia_ua = $&itia_ua"
echo "sink_mismatch_pct = $&sink_mismatch_pct"

* KCL at IN over its devices: light in, M1's channel in, the sink, the
* start-up hold and the well junction out
let in_from_m1 = @m.xdut.xsig.xm1.msky130_fd_pr__nfet_01v8[id]
let in_to_sink = @m.xdut.xsig.xms.msky130_fd_pr__nfet_01v8[id]
let in_to_hold = @m.xdut.xsig.xmh.msky130_fd_pr__nfet_01v8[id]
let in_to_well = @d.xdut.xsig.xdw.d1[id]
let in_kcl = 7e-6 + in_from_m1 - in_to_sink - in_to_hold - in_to_well
let in_kcl_error_na = abs(in_kcl) * 1e9
echo "in_kcl_error_na = $&in_kcl_error_na"

* ----------------------------------------------------------------------------
* Transimpedance from IN to OUTP
* ----------------------------------------------------------------------------
ac dec 40 1e6 2e10
let zt = vdb(outp)
meas ac zt_low find zt at=1e6
meas ac zt_peak max zt
let level = zt_low - 3
meas ac bw when zt=level fall=1
meas ac zt_beyond max zt from=$&bw to=2e10
let zt_ohm = 10^(zt_low / 20)
let bw_mhz = bw / 1e6
if zt_beyond > level + 0.01
  echo "note: the response returns above the -3 dB level after its first crossing"
  let bw_mhz = 0
end
let peaking_db = zt_peak - zt_low
let tia_offset_ua = (op1.v(outp) - op1.v(outn)) / zt_ohm * 1e6
echo "zt_ohm = $&zt_ohm"
echo "bw_mhz = $&bw_mhz"
echo "peaking_db = $&peaking_db"
echo "tia_offset_ua = $&tia_offset_ua"

* ----------------------------------------------------------------------------
* Output pole, current into OUTP with the input quiet
* ----------------------------------------------------------------------------
alter @ipd[acmag] = 0
alter @iout[acmag] = 1
ac dec 40 1e6 2e10
let zo = vdb(outp)
meas ac zo_low find zo at=1e6
let level = zo_low - 3
meas ac fo when zo=level fall=1
let fout_mhz = fo / 1e6
echo "fout_mhz = $&fout_mhz"

* ----------------------------------------------------------------------------
* Input-referred noise, 1 to 500 MHz, differential output
* ----------------------------------------------------------------------------
alter @iout[acmag] = 0
alter @ipd[acmag] = 1
noise v(outp,outn) ipd dec 20 1e6 500e6
let irn_ua = onoise_total / ac1.zt_ohm * 1e6
echo "irn_ua = $&irn_ua"

* ----------------------------------------------------------------------------
* VPD drop at the highest light, 15 uA
* ----------------------------------------------------------------------------
alter @ipd[dc] = 15e-6
op
let vpd_drop_mv = (v(vdd) - v(vpd)) * 1000
echo "vpd_drop_mv = $&vpd_drop_mv"
.endc
.end
