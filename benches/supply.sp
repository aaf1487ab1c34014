supply: input-referred supply sensitivity of the whole receiver
* ============================================================================
* supply.sp             VDD to output, referred to the input
* ============================================================================

.include cells/limiting_amp.spice
.include cells/receiver.spice

* ----------------------------------------------------------------------------
* Supplies, bias and photodiode, as in the ac bench
* ----------------------------------------------------------------------------
Vdd     vdd    0      dc {vdd} ac 0
Ibias   vdd    ibias  20u

Ipd     vpd    pd     dc 7u ac 0
Cpd     vpd    pd     300f
Rpd     pd     in     50

* Code 28, comparator stopped, half-LSB off, power-down low. The deck
* moves to code 60 for its second pass.
Vcode0  code0  0      0
Vcode1  code1  0      0
Vcode2  code2  0      {vdd}
Vcode3  code3  0      {vdd}
Vcode4  code4  0      {vdd}
Vcode5  code5  0      0
Vdone   done   0      0
Ven     en     0      0
Vclk    clk    0      0
Vpd     pdn    0      0

Xdut vdd 0 in ibias clk en done pdn code0 code1 code2 code3 code4 code5 comp outp outn vpd receiver

* SR latch away from its metastable operating point
.nodeset v(xdut.xcomp.q)=0 v(xdut.xcomp.q_b)={vdd}

* Next-stage load
Cloadp  outp   0      100f
Cloadn  outn   0      100f

* ----------------------------------------------------------------------------
* Supply sensitivity
* ----------------------------------------------------------------------------
* The code lines and the bench's IBIAS source sit on ideal sources, so the
* ripple reaches the receiver through its VDD pin and the photodiode's cathode
* alone.
.control
set num_threads=1

save outp outn vdd

* Each pass: VDD to the differential output, then the photodiode current to
* it, and their ratio, largest from 1 MHz to 500 MHz

* Code 28 with 7 uA of light
op
alter @vdd[acmag] = 1
ac dec 40 1e6 500e6
alter @vdd[acmag] = 0
alter @ipd[acmag] = 1
ac dec 40 1e6 500e6
alter @ipd[acmag] = 0

let psr = mag(ac1.v(outp) - ac1.v(outn)) / mag(v(outp) - v(outn)) * 1e6
meas ac psr_10m find psr at=10e6
let psr_ua_per_v = vecmax(psr)
let freq = real(frequency)
let psr_peak_mhz = 0
let index = 0
while index < length(psr)
  if psr[index] >= psr_ua_per_v
    let psr_peak_mhz = freq[index] / 1e6
  end
  let index = index + 1
end
let psr_10mhz_ua_per_v = psr_10m
print psr_ua_per_v psr_peak_mhz psr_10mhz_ua_per_v

* Code 60 with 15 uA of light, because the DAC's paths grow with its code
let vcode_high = op1.v(vdd)
alter @vcode5[dc] = $&vcode_high
alter @ipd[dc] = 15e-6
op
alter @vdd[acmag] = 1
ac dec 40 1e6 500e6
alter @vdd[acmag] = 0
alter @ipd[acmag] = 1
ac dec 40 1e6 500e6
alter @ipd[acmag] = 0

let psr = mag(ac3.v(outp) - ac3.v(outn)) / mag(v(outp) - v(outn)) * 1e6
meas ac psr60_10m find psr at=10e6
let psr60_ua_per_v = vecmax(psr)
let freq = real(frequency)
let psr60_peak_mhz = 0
let index = 0
while index < length(psr)
  if psr[index] >= psr60_ua_per_v
    let psr60_peak_mhz = freq[index] / 1e6
  end
  let index = index + 1
end
let psr60_10mhz_ua_per_v = psr60_10m
print psr60_ua_per_v psr60_peak_mhz psr60_10mhz_ua_per_v
.endc
.end
