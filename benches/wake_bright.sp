wake_bright bench
* ============================================================================
* wake_bright.sp        Search and data at 15 uA of light with ripple
* ============================================================================

.include cells/limiting_amp.spice
.include cells/receiver.spice
.include $ROOT/build/stim/bright_prbs7.spice

* Full supply from the operating point, 50 mVpp at 10 MHz on VDD from the
* first data bit on
Vdd     vdd    0      dc {vdd} sin({vdd} 25m 10meg 310n)
Ibias   vdd    ibias  20u

* Photodiode: steady 15 uA through the search (code 60), then 10 and 20 uA
* from 310 ns
Cpd     vpd    pd     300f
Rpd     pd     in     50

* Clock, 100 MHz, through the driver's 50 Ohm, and a search from rst_n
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
save v(outp) v(outn) v(vdd) v(ldone) v(lcode0) v(lcode1) v(lcode2) v(lcode3) v(lcode4) v(lcode5)
tran 5p 610n 0 100p

* Searched code, held from DONE
meas tran vdd_start find v(vdd) at=5n
let half = vdd_start / 2
meas tran t_done when v(ldone)=$&half rise=1
meas tran b0 find v(lcode0) at=305n
meas tran b1 find v(lcode1) at=305n
meas tran b2 find v(lcode2) at=305n
meas tran b3 find v(lcode3) at=305n
meas tran b4 find v(lcode4) at=305n
meas tran b5 find v(lcode5) at=305n
let bright_code = (b0 gt half) + 2 * (b1 gt half) + 4 * (b2 gt half) + 8 * (b3 gt half) + 16 * (b4 gt half) + 32 * (b5 gt half)
let bright_done_ns = t_done * 1e9
echo "bright_code = $&bright_code"
echo "bright_done_ns = $&bright_done_ns"

* Data record with ripple, pattern from 342 ns
wrdata bright.txt v(outp) v(outn)
.endc
.end
