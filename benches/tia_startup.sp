tia_startup bench
* ============================================================================
* tia_startup.sp        Power-up with light, IBIAS with the supply or late
* ============================================================================

.include cells/limiting_amp.spice
.include cells/receiver.spice

.param ibias_delay=0
.csparam ibias_delay={ibias_delay}

* Supply from zero in 20 ns, IBIAS ramped in 20 ns after its delay
Vdd     vdd    0      pwl(0 0 20n {vdd})
Ibias   vdd    ibias  pwl(0 0 {ibias_delay} 0 {ibias_delay + 20n} 20u)

* Photodiode with steady light from the start
Ipd     vdd    pd     dc 7u
Cpd     vdd    pd     300f
Rpd     pd     in     50

* Logic held in reset: code 28, comparator stopped, half-LSB off
Vcode0  code0  0      0
Vcode1  code1  0      0
Vcode2  code2  0      pwl(0 0 20n {vdd})
Vcode3  code3  0      pwl(0 0 20n {vdd})
Vcode4  code4  0      pwl(0 0 20n {vdd})
Vcode5  code5  0      0
Vdone   done   0      0
Ven     en     0      0
Vclk    clk    0      0

Xdut vdd 0 in ibias clk en done 0 code0 code1 code2 code3 code4 code5 comp outp outn receiver

* Next-stage load
Cloadp  outp   0      100f
Cloadn  outn   0      100f

.control
set num_threads=1
save v(vdd) v(in) i(vdd)
let stop = ibias_delay + 200e-9
tran 10p $&stop 0 200p

* IN back in its range after the supply is up
* Before VDD passes the thresholds nothing can sink the photocurrent, so IN
* rides up to a diode above VDD. The figure is the time from the end of the
* supply ramp until IN stays 0.5 V below VDD for good.
let high = v(in) - (v(vdd) - 0.5)
meas tran t_high when high=0 fall=last
let in_recover_ns = (t_high - 20e-9) * 1e9
if in_recover_ns < 0
  let in_recover_ns = 0
end
echo "in_recover_ns = $&in_recover_ns"

* IN within 5 mV of its final level, counted from the end of the IBIAS ramp,
* so that the hand-over from the start-up hold to the sinks shows. Zero means
* that IN had settled before IBIAS came and did not move at the hand-over.
let in_final = v(in)[length(v(in)) - 1]
let in_error = abs(v(in) - in_final)
meas tran t_in when in_error=5e-3 cross=last
let in_settle_ns = (t_in - ibias_delay - 20e-9) * 1e9
if in_settle_ns < 0
  let in_settle_ns = 0
end
echo "in_final_v = $&in_final"
echo "in_settle_ns = $&in_settle_ns"

* Supply current before IBIAS arrives, with the start-up hold standing in
let before = ibias_delay - 10e-9
if before > 100e-9
  meas tran idd_wait avg i(vdd) from=90n to=$&before
  let supply_no_ibias_ma = -idd_wait * 1000
  echo "supply_no_ibias_ma = $&supply_no_ibias_ma"
end
.endc
.end
