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
Ipd     vpd    pd     dc 7u
Cpd     vpd    pd     300f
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

Xdut vdd 0 in ibias clk en done 0 code0 code1 code2 code3 code4 code5 comp outp outn vpd receiver

* Next-stage load
Cloadp  outp   0      100f
Cloadn  outn   0      100f

.control
set num_threads=1

* KLU gave the same figures as the default solver in about 20% less time
option klu

save v(vdd) v(in) i(vdd)

let stop = ibias_delay + 200e-9
tran 10p $&stop 0 200p

* IN back in its range after the supply is up
* Before VDD passes the thresholds nothing can sink the photocurrent, so IN
* rides up to a diode above VDD. The figure is the time from the end of the
* supply ramp until IN stays 0.5 V below VDD for good, zero where IN is below
* that line all the time after the ramp. A record that ends with IN still
* above it prints no figure.
let high = v(in) - (v(vdd) - 0.5)
meas tran high_after max high from=20n
meas tran high_end find high at=$&stop
if high_end > 0
  echo "IN is still within 0.5 V of VDD at the end of the record"
else
  if high_after > 0
    meas tran t_high when high=0 fall=last from=20n
    let in_recover_ns = (t_high - 20e-9) * 1e9
  else
    let in_recover_ns = 0
  end
  echo "in_recover_ns = $&in_recover_ns"
end

* IN within 5 mV of its final level, counted from the end of the IBIAS ramp,
* so that the hand-over from the start-up hold to the sinks shows. The final
* level is the mean of the last 20 ns, over which IN must stay within 1 mV,
* or the record has not settled and prints no figure. Zero means that IN
* stayed within 5 mV of it from the end of the IBIAS ramp on.
let window = stop - 20e-9
let ramp_end = ibias_delay + 20e-9
meas tran in_final avg v(in) from=$&window to=$&stop
let in_error = abs(v(in) - in_final)
meas tran window_error max in_error from=$&window to=$&stop
meas tran error_after max in_error from=$&ramp_end to=$&stop
echo "in_final_v = $&in_final"
if window_error > 1e-3
  echo "IN moves by more than 1 mV over the last 20 ns"
else
  if error_after > 5e-3
    meas tran t_in when in_error=5e-3 cross=last from=$&ramp_end
    let in_settle_ns = (t_in - ramp_end) * 1e9
  else
    let in_settle_ns = 0
  end
  echo "in_settle_ns = $&in_settle_ns"
end

* Supply current before IBIAS arrives, with the start-up hold standing in
let before = ibias_delay - 10e-9
if before > 100e-9
  meas tran idd_wait avg i(vdd) from=90n to=$&before
  let supply_no_ibias_ma = -idd_wait * 1000
  echo "supply_no_ibias_ma = $&supply_no_ibias_ma"
end
.endc
.end
