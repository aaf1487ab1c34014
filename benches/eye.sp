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

* Photodiode: steady 7 uA through the search, then data from 330 ns
Cpd     vdd    pd     300f
Rpd     pd     in     50

* Clock, 100 MHz from 25 ns, through the driver's 50 Ohm
Vclk    clksrc 0      pulse(0 {vdd} 25n 50p 50p 4.95n 10n)
Rclk    clksrc clk    50
Vrst    rstsrc 0      pwl(0 0 40n 0 40.05n {vdd})

Xdut vdd 0 in ibias clk en done code0 code1 code2 code3 code4 code5 comp outp outn receiver

* Next-stage load
Cloadp  outp   0      100f
Cloadn  outn   0      100f

* Offset search logic
* The output delay of 1.5 ns stands for routed sky130hd logic at the slow
* corner (clock tree, clock-to-Q and output buffer), not for the RTL.
Aclk    [clk rstsrc comp] [dclk drst dcomp] bridge_in
Asearch [dclk drst dcomp] [ddone den dcode5 dcode4 dcode3 dcode2 dcode1 dcode0] search
Aout    [ddone den dcode5 dcode4 dcode3 dcode2 dcode1 dcode0]
+       [ldone len lcode5 lcode4 lcode3 lcode2 lcode1 lcode0] bridge_out
.model bridge_in  adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p
.model search d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/offset_cal.vvp"] delay=1.5n

* Logic output drivers
Rdone   ldone  done   200
Ren     len    en     200
Rcode0  lcode0 code0  200
Rcode1  lcode1 code1  200
Rcode2  lcode2 code2  200
Rcode3  lcode3 code3  200
Rcode4  lcode4 code4  200
Rcode5  lcode5 code5  200

* Bias monitor
* A second trim_dac held at code 32 copies PB and the voltage at IND, so its
* current shows how far the DAC's bias had settled at the MSB decision.
Vddmon  vddmon 0      pwl(0 0 20n {vdd})
Bpb     pbmon  0      v = v(xdut.pb)
Bind    indmon 0      v = v(xdut.ind)
Vmon    monout indmon 0
Xmon vddmon 0 pbmon 0 0 0 0 0 vddmon 0 monout trim_dac

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) i(vdd) i(vmon) v(ibias) v(vdd) v(ldone) v(lcode0) v(lcode1) v(lcode2) v(lcode3) v(lcode4) v(lcode5)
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

* Record for the eye
wrdata eye.txt v(outp) v(outn)
.endc
.end
