wake bench
* ============================================================================
* wake.sp               Wake-up, search, and data with and without ripple
* ============================================================================

.include cells/limiting_amp.spice
.include cells/receiver.spice
.include $ROOT/build/stim/wake_prbs7.spice

* Full supply from the operating point. 50 mVpp at 10 MHz rides on VDD from
* the second data record on.
.param t_ripple = 946n
Vdd     vdd    0      dc {vdd} sin({vdd} 25m 10meg {t_ripple})

* The host's IBIAS comes from its own source, the light from VPD
Vsrc    vlight 0      {vdd}
Ibias   vlight ibias  20u
Vcathode vpd   cathode 0

* Photodiode: steady 7 uA from the start until after DONE, data from 660 ns
Cpd     vpd    pda    300f
Rpd     pda    in     50

* Power-down from the operating point, released at 60 ns
Vpd     pwrdn  0      pwl(0 {vdd} 60n {vdd} 60.05n 0)

* Clock, 100 MHz, running through power-down, through the driver's 50 Ohm
Vclk    clksrc 0      pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
Rclk    clksrc clk    50
Vrst    rstsrc 0      {vdd}

Xdut vdd 0 in ibias clk en done pwrdn code0 code1 code2 code3 code4 code5 comp outp outn vpd receiver

* SR latch away from its metastable operating point
.nodeset v(xdut.xcomp.q)=0 v(xdut.xcomp.q_b)={vdd}

* Next-stage load
Cloadp  outp   0      100f
Cloadn  outn   0      100f

* Search logic and DAC monitor
Vddmon  vddmon 0      {vdd}
.include benches/search.spice

.control
set num_threads=1

* KLU gave the same figures as the default solver in about 20% less time
option klu

set wr_singlescale
set wr_vecnames
save v(outp) v(outn) i(vmon) v(vdd) v(xdut.pb) v(xdut.vq) v(len) v(ldone) v(lcode0) v(lcode1) v(lcode2) v(lcode3) v(lcode4) v(lcode5)
tran 5p 1210n 0 100p

meas tran vdd_pd find v(vdd) at=50n

* ----------------------------------------------------------------------------
* Wake-up and search
* ----------------------------------------------------------------------------
let half = vdd_pd / 2
meas tran t_en when v(len)=$&half rise=1 from=60n
meas tran t_done when v(ldone)=$&half rise=1 from=60n
let pd_done_ns = (t_done - 60.025e-9) * 1e9
echo "pd_done_ns = $&pd_done_ns"

* MSB decision on the second falling CLK edge after EN rises, which follows
* a rising edge by the logic's 1.5 ns
let t_msb = t_en - 1.5e-9 + 14.9e-9
meas tran mon_msb find i(vmon) at=$&t_msb
meas tran mon_end find i(vmon) at=650n
let pd_dac_msb_share = mon_msb / mon_end
echo "pd_dac_msb_share = $&pd_dac_msb_share"

* The DAC units' V_SG (VQ less PB) within 0.1% of PB's level before the
* data, against the MSB decision. PB itself follows VQ's slower settling,
* which moves the units' sources with it. Each code change kicks PB for a
* few hundred ps, so only the time up to the MSB decision counts. Where the
* band is not reached by the decision, the time it first is counts, and the
* margin is negative.
meas tran pb_final avg v(xdut.pb) from=630n to=650n
let vsg = v(xdut.vq) - v(xdut.pb)
meas tran vsg_final avg vsg from=630n to=650n
let pb_err = abs(vsg - vsg_final) / pb_final
meas tran pb_err_msb find pb_err at=$&t_msb
if pb_err_msb < 1e-3
  meas tran t_pb when pb_err=1e-3 fall=last from=60n to=$&t_msb
else
  meas tran t_pb when pb_err=1e-3 fall=1 from=$&t_msb
end
let pb_pd_settle_ns = (t_pb - 60.025e-9) * 1e9
let pb_pd_margin_ns = (t_msb - t_pb) * 1e9
echo "pb_pd_settle_ns = $&pb_pd_settle_ns"
echo "pb_pd_margin_ns = $&pb_pd_margin_ns"

meas tran b0 find v(lcode0) at=650n
meas tran b1 find v(lcode1) at=650n
meas tran b2 find v(lcode2) at=650n
meas tran b3 find v(lcode3) at=650n
meas tran b4 find v(lcode4) at=650n
meas tran b5 find v(lcode5) at=650n
let final_code = (b0 gt half) + 2 * (b1 gt half) + 4 * (b2 gt half) + 8 * (b3 gt half) + 16 * (b4 gt half) + 32 * (b5 gt half)
echo "final_code = $&final_code"

* ----------------------------------------------------------------------------
* Data records for the eyes
* ----------------------------------------------------------------------------
* The first from 692 ns after the wake-up, the second from 946 ns with the
* ripple on VDD
wrdata wake.txt v(outp) v(outn)
.endc
.end
