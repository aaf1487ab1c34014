power_down bench
* ============================================================================
* power_down.sp         Power-down entered from operation and left
* ============================================================================

.include cells/limiting_amp.spice
.include cells/receiver.spice

Vdd     vdd    0      {vdd}

* The host's IBIAS comes from its own source. The light is drawn from VPD
* through Vcathode, which measures it, so that it can be taken out of i(vdd).
Vsrc    vlight 0      {vdd}
Ibias   vlight ibias  20u
Vcathode vpd   cathode 0
Ipd     cathode pda   7u
Cpd     vpd    pda    300f
Rpd     pda    in     50

* In operation from the operating point, PD from 20 ns to 620 ns. VPD's
* filter (about 160 ns) recovers the charge that IN and IND hand it as they
* fall, so the current is read at the end of the power-down, where the rest
* of that recovery (under 3%) still counts against the figure.
Vpd     pwrdn  0      pwl(0 0 20n 0 20.05n {vdd} 620n {vdd} 620.05n 0)

* Clock, 100 MHz, running throughout, through the driver's 50 Ohm. rst_n
* rises at 5 ns, so the logic holds code 28 and waits.
Vclk    clksrc 0      pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
Rclk    clksrc clk    50
Vrst    rstsrc 0      pwl(0 0 5n 0 5.05n {vdd})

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

* Every node is kept, because the range below reads them all
set wr_singlescale
set wr_vecnames
tran 5p 820n 0 1n

* Every node over the record, for tools/node_range.py, before any measure
* adds its own vectors to the plot
wrdata nodes.txt all

* ----------------------------------------------------------------------------
* Power-down current, 560 to 619 ns
* ----------------------------------------------------------------------------
* CLK running, IBIAS and light from their own source
meas tran idd_pd avg i(vdd) from=560n to=619n
meas tran ilight_pd avg i(vcathode) from=560n to=619n
let pd_current_ua = (-idd_pd - ilight_pd) * 1e6
echo "pd_current_ua = $&pd_current_ua"

meas tran vdd_pd find v(vdd) at=600n
meas tran in_pd max v(in) from=25n to=619n
let pd_in_margin_mv = (vdd_pd - in_pd) * 1000
echo "pd_in_margin_mv = $&pd_in_margin_mv"
.endc
.end
