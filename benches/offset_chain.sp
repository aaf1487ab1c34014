offset_chain: untrimmed input offset of the whole chain from an operating point
* ============================================================================
* offset_chain.sp       Untrimmed offset by nulling the buffer output
* ============================================================================

.include cells/limiting_amp.spice
.include cells/receiver.spice

* Supplies and bias
Vdd     vdd    0      {vdd}
Ibias   vdd    ibias  20u

* Photodiode, 7 uA average, 300 fF behind 50 Ohm
Ipd     vpd    pd     dc 7u
Cpd     vpd    pd     300f
Rpd     pd     in     50

* Null loop
* The bench adds 0.1 A/V of the buffer output to the photocurrent, so the
* operating point carries the input current at which the output is zero.
* The current is limited to 20 uA, because with a linear source the loop
* also held a state in which it drove 70 to 110 uA into IN, the signal
* half's booster pulled the shared booster feed down and both halves' M1
* turned off, so the chain had no gain.
Bnull   vdd    in     i = 20u * tanh(0.1 * (v(outn) - v(outp)) / 20u)

* Code 28, comparator stopped, half-LSB off
Vcode0  code0  0      0
Vcode1  code1  0      0
Vcode2  code2  0      {vdd}
Vcode3  code3  0      {vdd}
Vcode4  code4  0      {vdd}
Vcode5  code5  0      0
Vdone   done   0      0
Ven     en     0      0
Vclk    clk    0      0

Xdut vdd 0 in ibias clk en done 0 code0 code1 code2 code3 code4 code5 comp outp outn vpd receiver

* SR latch away from its metastable operating point
.nodeset v(xdut.xcomp.q)=0 v(xdut.xcomp.q_b)={vdd}

* Next-stage load
Cloadp  outp   0      100f
Cloadn  outn   0      100f

.control
set num_threads=1

op
let untrimmed_ua = 20 * tanh(0.1 * (v(outn) - v(outp)) / 20e-6)
let residual_mv = (v(outp) - v(outn)) * 1000
let la_null_mv = (v(xdut.tiap) - v(xdut.tian)) * 1000
echo "untrimmed_ua = $&untrimmed_ua"
echo "residual_mv = $&residual_mv"
.endc
.end
