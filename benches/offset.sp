offset bench
* ============================================================================
* offset.sp             Offset search, then a slow input ramp through zero
* ============================================================================

.include cells/limiting_amp.spice
.include cells/receiver.spice

* Full supply from the operating point
Vdd     vdd    0      {vdd}
Ibias   vdd    ibias  20u

* Photodiode: 7 uA through the search, then 5.5 to 8.5 uA and back, 40 ns a
* leg. The chain's delay of about 1 ns cancels in the mean of the two
* crossings, and 75 nA/ns keeps each crossing's own error under 0.1 uA.
Ipd     vpd    pd     pwl(0 7u 290n 7u 300n 5.5u 340n 8.5u 380n 5.5u)
Cpd     vpd    pd     300f
Rpd     pd     in     50

* Clock, 100 MHz, through the driver's 50 Ohm
Vclk    clksrc 0      pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
Rclk    clksrc clk    50
Vrst    rstsrc 0      pwl(0 0 10n 0 10.05n {vdd})
Vpd     pwrdn  0      0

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
save v(vdd) v(outp) v(outn) v(xdut.lap) v(xdut.lan) i(vmon) v(ibias) v(ldone) v(lcode0) v(lcode1) v(lcode2) v(lcode3) v(lcode4) v(lcode5)
tran 5p 380n 0 1n
let out = v(outp) - v(outn)
let la = v(xdut.lap) - v(xdut.lan)

* Measured DAC step, from the monitor at code 32
meas tran mon_end find i(vmon) at=379n
let dac_lsb_ua = abs(mon_end) / 32 * 1e6
echo "dac_lsb_ua = $&dac_lsb_ua"

* Final code
meas tran b0 find v(lcode0) at=290n
meas tran b1 find v(lcode1) at=290n
meas tran b2 find v(lcode2) at=290n
meas tran b3 find v(lcode3) at=290n
meas tran b4 find v(lcode4) at=290n
meas tran b5 find v(lcode5) at=290n
meas tran done_end find v(ldone) at=290n
let final_code = (b0 gt 0.9) + 2 * (b1 gt 0.9) + 4 * (b2 gt 0.9) + 8 * (b3 gt 0.9) + 16 * (b4 gt 0.9) + 32 * (b5 gt 0.9)
echo "final_code = $&final_code"
echo "done_v = $&done_end"

* A search that ends at either end of the range has run out of trim
let code_from_end = min(final_code, 63 - final_code)
echo "code_from_end = $&code_from_end"

* Zero crossings for tools/offset.py, which also reads final_code from the log
meas tran t_up when out=0 rise=1 from=300n to=340n
wrdata offset.txt v(outp) v(outn)

* LA settling at each decision, against 4 ns later, in LSB at the LA output
let before = t_up - 1e-9
let after = t_up + 1e-9
meas tran la_a find la at=$&before
meas tran la_b find la at=$&after
let la_lsb_mv = abs(la_b - la_a) / 150e-9 * 0.25e-6 * 1000
meas tran d5a find la at=180n
meas tran d5b find la at=184n
meas tran d4a find la at=200n
meas tran d4b find la at=204n
meas tran d3a find la at=220n
meas tran d3b find la at=224n
meas tran d2a find la at=240n
meas tran d2b find la at=244n
meas tran d1a find la at=260n
meas tran d1b find la at=264n
meas tran d0a find la at=280n
meas tran d0b find la at=284n
let steps = vector(6)
let steps[0] = abs(d5a - d5b)
let steps[1] = abs(d4a - d4b)
let steps[2] = abs(d3a - d3b)
let steps[3] = abs(d2a - d2b)
let steps[4] = abs(d1a - d1b)
let steps[5] = abs(d0a - d0b)
let la_settle_lsb = vecmax(steps) * 1000 / la_lsb_mv
echo "la_lsb_mv = $&la_lsb_mv"
echo "la_settle_lsb = $&la_settle_lsb"

meas tran ibias_pin max v(ibias)
meas tran vdd_end find v(vdd) at=379n
let ibias_headroom_mv = (vdd_end - ibias_pin) * 1000
echo "ibias_headroom_mv = $&ibias_headroom_mv"
.endc
.end
