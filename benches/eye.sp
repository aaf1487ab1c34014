eye bench
* ============================================================================
* eye.sp                Power-up, offset search, then PRBS7 at 500 Mb/s
* ============================================================================

.include cells/limiting_amp.spice
.include cells/receiver.spice
.include $ROOT/build/stim/eye_prbs7.spice

* Power-up from zero in 20 ns
Vdd     vdd    0      pwl(0 0 20n {vdd})
Ibias   vdd    ibias  pwl(0 0 20n 20u)

* Photodiode: steady 7 uA through the search, then data from 330 ns at
* 2 and 12 uA
.param i_average = 7u
.param i_swing   = 10u
Cpd     vpd    pd     300f
Rpd     pd     in     50

* Clock, 100 MHz from 25 ns, through the driver's 50 Ohm
Vclk    clksrc 0      pulse(0 {vdd} 25n 50p 50p 4.95n 10n)
Rclk    clksrc clk    50
Vrst    rstsrc 0      pwl(0 0 40n 0 40.05n {vdd})
Vpd     pwrdn  0      0

Xdut vdd 0 in ibias clk en done pwrdn code0 code1 code2 code3 code4 code5 comp outp outn vpd receiver

* Next-stage load
Cloadp  outp   0      100f
Cloadn  outn   0      100f

* V_DSAT probe of the buffer sinks
* The sinks are 1 um by 0.5 um fingers on NB, so one finger on a copy of NB
* gives their V_DSAT. It only probes, and loads nothing in the receiver.
Bnb     nbcopy 0      v = v(xdut.nb)
Xdsat   nbcopy nbcopy 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Search logic and DAC monitor
Vddmon  vddmon 0      pwl(0 0 20n {vdd})
.include benches/search.spice

.control
set num_threads=1

* KLU gave the same figures as the default solver in about 20% less time
option klu

set wr_singlescale
set wr_vecnames
save @m.xdsat.msky130_fd_pr__nfet_01v8[vdsat] v(outp) v(outn) i(vdd) i(vmon) v(ibias) v(vdd) v(ldone) v(lcode0) v(lcode1) v(lcode2) v(lcode3) v(lcode4) v(lcode5)
tran 5p 630n 0 100p

* Bias at the MSB decision (second falling edge after 195 ns)
meas tran mon_msb find i(vmon) at=209.9n
meas tran mon_end find i(vmon) at=629n
let dac_msb_share = mon_msb / mon_end
echo "dac_msb_share = $&dac_msb_share"

* Final code
meas tran b0 find v(lcode0) at=629n
meas tran b1 find v(lcode1) at=629n
meas tran b2 find v(lcode2) at=629n
meas tran b3 find v(lcode3) at=629n
meas tran b4 find v(lcode4) at=629n
meas tran b5 find v(lcode5) at=629n
meas tran done_end find v(ldone) at=629n
let final_code = (b0 gt 0.9) + 2 * (b1 gt 0.9) + 4 * (b2 gt 0.9) + 8 * (b3 gt 0.9) + 16 * (b4 gt 0.9) + 32 * (b5 gt 0.9)
echo "final_code = $&final_code"
echo "done_v = $&done_end"

* Power over the data
meas tran supply_avg avg i(vdd) from=362n to=616n
meas tran vdd_end find v(vdd) at=616n
let power_mw = -supply_avg * vdd_end * 1000
echo "power_mw = $&power_mw"

meas tran ibias_pin max v(ibias) from=300n to=630n
let ibias_headroom_mv = (vdd_end - ibias_pin) * 1000
echo "ibias_headroom_mv = $&ibias_headroom_mv"

* Buffer sinks above V_DSAT through the data
let outlow = (v(outp) lt v(outn)) * v(outp) + (v(outp) ge v(outn)) * v(outn)
meas tran out_min min outlow from=362n to=616n
meas tran sink_vdsat find @m.xdsat.msky130_fd_pr__nfet_01v8[vdsat] at=616n
let buf_sink_margin_mv = (out_min - sink_vdsat) * 1000
echo "buf_sink_margin_mv = $&buf_sink_margin_mv"

* Record for the eye
wrdata eye.txt v(outp) v(outn)
.endc
.end
