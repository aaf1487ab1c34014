noise bench
* ============================================================================
* noise.sp              Input-referred noise of the whole receiver
* ============================================================================

.include cells/limiting_amp.spice
.include cells/receiver.spice

* Supplies and bias
Vdd     vdd    0      {vdd}
Ibias   vdd    ibias  20u

* Photodiode, 7 uA average, 300 fF behind 50 Ohm
Ipd     vpd    pd     dc 7u ac 1
Cpd     vpd    pd     300f
Rpd     pd     in     50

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

* Default sparse solver, because KLU breaks .noise
.options sparse

.control
set num_threads=1

op
let headroom = (v(vdd) - v(ibias)) * 1000
echo "ibias_headroom_mv = $&headroom"

ac lin 1 1e6 1e6
let zt_low = mag(v(outp) - v(outn))
let zt_ohm = zt_low

* A linear grid ends exactly at 500 MHz, where a log grid stops at 473 MHz
noise v(outp, outn) ipd lin 2000 1e6 500e6

* Input-referred density for the datasheet's plot
setplot noise1
set wr_singlescale
wrdata noise_density.txt inoise_spectrum

* The output density is integrated here by trapezoids. ngspice's own total
* integrates each device on a log scale, which gives NaN for a device whose
* density is exactly zero (the static power-down buffers at ss_hot).
let f = real(frequency)
let p = real(onoise_spectrum) * real(onoise_spectrum)
let n = length(p)
let slices = (p[0,n-2] + p[1,n-1]) / 2 * (f[1,n-1] - f[0,n-2])
let out_rms = sqrt(mean(slices) * (n - 1))
let irn_ua = out_rms / ac1.zt_ohm * 1e6
let noise_out_mv = out_rms * 1000
echo "irn_ua = $&irn_ua"
echo "noise_out_mv = $&noise_out_mv"

* Over the chain's own noise bandwidth, for the sensitivity estimate
noise v(outp, outn) ipd dec 20 1e6 20e9
setplot noise3
let f = real(frequency)
let p = real(onoise_spectrum) * real(onoise_spectrum)
let n = length(p)
let slices = (p[0,n-2] + p[1,n-1]) / 2 * (f[1,n-1] - f[0,n-2])
let irn_wide_ua = sqrt(mean(slices) * (n - 1)) / ac1.zt_ohm * 1e6
echo "irn_wide_ua = $&irn_wide_ua"

* Each device's share for tools/noise_check.py, on a coarse grid of its own.
* A device whose density is exactly zero integrates to NaN in this summary,
* so the figures above come from the plain runs.
noise v(outp, outn) ipd lin 5 1e6 500e6 1
setplot noise6
print all > noise_devices.txt
.endc
.end
