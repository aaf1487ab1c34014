bias_settle: NB and PB settling from power-up
* ============================================================================
* bias_settle.sp        Bias lines settling from a supply ramp
* ============================================================================

.include cells/pw_dnw_junction.spice
.include cells/bias.spice
.include cells/trim_dac.spice

* ----------------------------------------------------------------------------
* Supplies, ramped from zero in t_ramp
* ----------------------------------------------------------------------------
* The rows read the 20 ns ramp. `make ramp-settle` sets t_ramp and t_after
* for the slower ramps of the hold after power-up.
.param t_ramp  = 20n
.param t_after = 380n
.csparam ramp_end = {t_ramp}
.csparam after    = {t_after}

vdd     vdd   0  pwl(0 0 {t_ramp} {vdd})
vddg    vddg  0  pwl(0 0 {t_ramp} {vdd})
vddb    vddb  0  pwl(0 0 {t_ramp} {vdd})

* Ideal 20 uA source standing in for the IBIAS generator, on its own supply
* so that the block's current is read alone.
ibias   vddb  ibias  pwl(0 0 {t_ramp} 20u)
ibiasg  vddb  ibiasg pwl(0 0 {t_ramp} 20u)

xbias   vdd 0 ibias 0 nb pb vq bias

* Second copy for DAC units of up to 1.5 times the present gate area
xbiasg  vddg 0 ibiasg 0 nbg pbg vqg bias

* ----------------------------------------------------------------------------
* Gate loads
* ----------------------------------------------------------------------------
* NB: every sink of the receiver as one dummy, 850 um of nfet at L = 0.5 um
* with its drain held in saturation by a bench source.
vsink   sink  0  0.6
xnbload sink nb 0 0 sky130_fd_pr__nfet_01v8 w=850 l=0.5 nf=100 ad=123 as=123 pd=1758 ps=1758
xnbg    sink nbg 0 0 sky130_fd_pr__nfet_01v8 w=850 l=0.5 nf=100 ad=123 as=123 pd=1758 ps=1758

* PB: the trim DAC itself at code 28 with DONE low. Its units draw from the
* bias block's VQ, so the block's current includes them, and its inverters
* sit on a supply of their own. Its output is held at the dummy input's level.
vddd    vddd  0  pwl(0 0 {t_ramp} {vdd})
vcode   hi    0  pwl(0 0 {t_ramp} {vdd})
vdac    dac   0  0.65
xdac    vddd 0 vq pb 0 0 0 hi hi hi 0 0 dac trim_dac

* The grown copy: a second DAC and half its unit gate area again as a dummy
xdacg   vddd 0 vqg pbg 0 0 0 hi hi hi 0 0 dac trim_dac
xpbg    dac pbg vqg vqg sky130_fd_pr__pfet_01v8 w=24 l=15 nf=32 ad=7 as=7 pd=66 ps=66

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
.control
set num_threads=1

* KLU gave the same figures as the default solver in about 20% less time
option klu

save v(nb) v(pb) v(pbg) v(vq) v(vqg) v(vdd) v(ibias) i(vdd)
let stop = ramp_end + after
tran 0.1n $&stop 0 0.1n
let late = stop - 1n
let tail = stop - 50n

* PB is read against VQ, the rail of the units' sources, because VQ's own
* drop settles with the filter's time constant and moves PB with it without
* moving the units' current. The band stays 0.1% of PB's own level.
let nb_final = v(nb)[length(v(nb))-1]
let pb_final = v(pb)[length(v(pb))-1]
let vsg = v(vq) - v(pb)
let vsg_final = vsg[length(vsg)-1]
let nb_err = abs(v(nb) - nb_final)/nb_final
let pb_err = abs(vsg - vsg_final)/pb_final
meas tran t_nb when nb_err=1e-3 cross=last
meas tran t_pb when pb_err=1e-3 cross=last
let pb_dev = abs(vsg - vsg_final)
meas tran t_pb1 when pb_dev=1e-3 cross=last
let pb_abs_err = abs(v(pb) - pb_final)/pb_final
meas tran t_pba when pb_abs_err=1e-3 cross=last
let vq_final = v(vq)[length(v(vq))-1]
let vq_dev = abs(v(vq) - vq_final)
meas tran t_vq when vq_dev=1e-3 cross=last
let pbg_final = v(pbg)[length(v(pbg))-1]
let vsgg = v(vqg) - v(pbg)
let vsgg_final = vsgg[length(vsgg)-1]
let pbg_err = abs(vsgg - vsgg_final)/pbg_final
meas tran t_pbg when pbg_err=1e-3 cross=last
meas tran vdd_end find v(vdd) at=$&late
meas tran vib_end find v(ibias) at=$&late
meas tran idd_end avg i(vdd) from=$&tail to=$&stop

let nb_settle_ns = t_nb*1e9
let pb_settle_ns = t_pb*1e9
let pb_after_ramp_ns = (t_pb - ramp_end)*1e9
let pb_settle_1mv_ns = t_pb1*1e9
let pb_settle_grown_ns = t_pbg*1e9
let pb_abs_settle_ns = t_pba*1e9
let vq_settle_1mv_ns = t_vq*1e9
let vq_drop_mv = (vdd_end - vq_final)*1e3
let ibias_headroom_mv = (vdd_end - vib_end)*1e3
let bias_current_ma = -idd_end*1e3
print nb_settle_ns pb_settle_ns pb_after_ramp_ns pb_settle_1mv_ns pb_settle_grown_ns pb_abs_settle_ns vq_settle_1mv_ns vq_drop_mv ibias_headroom_mv bias_current_ma
.endc
.end
