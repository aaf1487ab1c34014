bias_startup: IBIAS late and IBIAS absent
* ============================================================================
* bias_startup.sp       Bias start-up with IBIAS late or absent
* ============================================================================

.include cells/pw_dnw_junction.spice
.include cells/bias.spice
.include cells/trim_dac.spice

* ----------------------------------------------------------------------------
* Supplies, ramped from zero in 20 ns
* ----------------------------------------------------------------------------
* Each bias copy has its own supply so that its current is read alone. The
* IBIAS generators sit on the bench supply.
vddl    vddl  0  pwl(0 0 20n {vdd})
vdda    vdda  0  pwl(0 0 20n {vdd})
vddb    vddb  0  pwl(0 0 20n {vdd})

* ----------------------------------------------------------------------------
* IBIAS generators
* ----------------------------------------------------------------------------
* A 1:1 PMOS mirror on the bench supply stands for the reference, so the pin
* sees a real output impedance and capacitance. The late reference rises
* from 520 ns to 540 ns, 500 ns after the supply ramp. The absent one stays
* at zero.
iref    refl  0  pwl(0 0 520n 0 540n 20u)
xmrl    refl refl vddb vddb sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmol    ibiasl refl vddb vddb sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

xmra    refa refa vddb vddb sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmoa    ibiasa refa vddb vddb sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* ----------------------------------------------------------------------------
* Bias copies
* ----------------------------------------------------------------------------
xlate   vddl 0 ibiasl 0 nbl pbl vql bias
xabsent vdda 0 ibiasa 0 nba pba vqa bias

* ----------------------------------------------------------------------------
* Gate loads, as in bias_settle
* ----------------------------------------------------------------------------
vsink   sink  0  0.6
xnbl    sink nbl 0 0 sky130_fd_pr__nfet_01v8 w=850 l=0.5 nf=100 ad=123 as=123 pd=1758 ps=1758
xnba    sink nba 0 0 sky130_fd_pr__nfet_01v8 w=850 l=0.5 nf=100 ad=123 as=123 pd=1758 ps=1758

* PB: the trim DAC at code 28, its units on the bias copy's VQ and its
* inverters on the bench supply, output at the dummy input's level
vcode   hi    0  pwl(0 0 20n {vdd})
vdac    dac   0  0.65
xdacl   vddb 0 vql pbl 0 0 0 hi hi hi 0 0 dac trim_dac
xdaca   vddb 0 vqa pba 0 0 0 hi hi hi 0 0 dac trim_dac

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
.control
set num_threads=1

* KLU gave the same figures as the default solver in about 20% less time
option klu

save v(nbl) v(pbl) v(vql) i(vddl) i(vdda) v(vddl) v(ibiasl)
tran 0.1n 1000n 0 0.1n

* Supply current while IBIAS is missing, from the end of the ramp
meas tran iwait avg i(vddl) from=20n to=520n
meas tran iabsent avg i(vdda) from=20n to=1000n
meas tran iabsent_end avg i(vdda) from=900n to=1000n
meas tran iabsent_peak min i(vdda) from=20n to=1000n

* Settling after the IBIAS edge starts at 520 ns. PB is read against VQ, with
* a band of 0.1% of its own level, as in bias_settle.
let nb_final = v(nbl)[length(v(nbl))-1]
let pb_final = v(pbl)[length(v(pbl))-1]
let nb_err = abs(v(nbl) - nb_final)/nb_final
let vsg = v(vql) - v(pbl)
let vsg_final = vsg[length(vsg)-1]
let pb_err = abs(vsg - vsg_final)/pb_final
meas tran t_nb when nb_err=1e-3 cross=last
meas tran t_pb when pb_err=1e-3 cross=last
meas tran vdd_end find v(vddl) at=999n
meas tran vib_end find v(ibiasl) at=999n

let idd_wait_ua = abs(iwait)*1e6
let idd_absent_ua = abs(iabsent)*1e6
let idd_absent_end_ua = abs(iabsent_end)*1e6
let idd_absent_peak_ma = -iabsent_peak*1e3
let nb_late_settle_ns = t_nb*1e9 - 520
let pb_late_settle_ns = t_pb*1e9 - 520
let ibias_late_headroom_mv = (vdd_end - vib_end)*1e3
print idd_wait_ua idd_absent_ua idd_absent_end_ua idd_absent_peak_ma nb_late_settle_ns pb_late_settle_ns ibias_late_headroom_mv
.endc
.end
