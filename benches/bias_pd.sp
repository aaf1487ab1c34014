bias_pd: bias block in power-down and its wake-up
* ============================================================================
* bias_pd.sp            Bias power-down current and wake-up settling
* ============================================================================

.include cells/pw_dnw_junction.spice
.include cells/bias.spice
.include cells/trim_dac.spice

* ----------------------------------------------------------------------------
* Supplies, IBIAS and PD
* ----------------------------------------------------------------------------
* The IBIAS source sits on a supply of its own, so the block's current is read
* alone and the host's 20 uA, which keeps flowing in power-down, is left out.
vdd     vdd   0  {vdd}
vddb    vddb  0  {vdd}
ibias   vddb  ibias  20u

* PD high from the operating point, falling at 100 ns with a 100 ps edge
vpd     pd    0  pwl(0 {vdd} 100n {vdd} 100.1n 0)

xbias   vdd 0 ibias pd nb pb vq bias

* ----------------------------------------------------------------------------
* Gate loads, as in bias_settle
* ----------------------------------------------------------------------------
vsink   sink  0  0.6
xnbload sink nb 0 0 sky130_fd_pr__nfet_01v8 w=850 l=0.5 nf=100 ad=123 as=123 pd=1758 ps=1758

* PB: the trim DAC at code 28 with DONE low, its units on VQ and its
* inverters on a supply of their own, output held at the dummy input's level
vddd    vddd  0  {vdd}
vdac    dac   0  0.65
xdac    vddd 0 vq pb pd 0 0 vddd vddd vddd 0 0 dac trim_dac

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
.control
set num_threads=1

* KLU gave the same figures as the default solver in about 20% less time
option klu

save v(nb) v(pb) v(vq) i(vdd)
tran 0.1n 700n 0 0.1n

* Power-down current, before PD falls
meas tran idd_pd avg i(vdd) from=10n to=100n

* Settling counted from the PD edge, PB read against VQ as in bias_settle
let nb_final = v(nb)[length(v(nb))-1]
let pb_final = v(pb)[length(v(pb))-1]
let nb_err = abs(v(nb) - nb_final)/nb_final
let vsg = v(vq) - v(pb)
let vsg_final = vsg[length(vsg)-1]
let pb_err = abs(vsg - vsg_final)/pb_final
meas tran t_nb when nb_err=1e-3 cross=last
meas tran t_pb when pb_err=1e-3 cross=last
meas tran pb_pd find v(pb) at=99n
meas tran nb_pd find v(nb) at=99n

let bias_pd_current_ua = abs(idd_pd)*1e6
let nb_pd_settle_ns = t_nb*1e9 - 100
let pb_pd_settle_ns = t_pb*1e9 - 100
print bias_pd_current_ua nb_pd_settle_ns pb_pd_settle_ns pb_pd nb_pd
.endc
.end
