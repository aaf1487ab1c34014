dac_step: trim DAC code steps into the TIA dummy input
* ============================================================================
* dac_step.sp        Trim DAC settling and code 28 current
* ============================================================================

.include cells/pw_dnw_junction.spice
.include cells/bias.spice
.include cells/trim_dac.spice
.include cells/tia.spice
.include cells/limiting_amp.spice

vdd     vdd   0  {vdd}

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
ibias   vdd   ibias  20u
xbias   vdd 0 ibias 0 nb pb vq bias

* ----------------------------------------------------------------------------
* Code sequence
* ----------------------------------------------------------------------------
* 31 to 32 at 5 ns, 0 at 15 ns, 0 to 1 at 25 ns, 28 from 35 ns, DONE at 45 ns
vcode0  code0 0  pwl(0 {vdd} 5n {vdd} 5.05n 0 25n 0 25.05n {vdd} 35n {vdd} 35.05n 0)
vcode1  code1 0  pwl(0 {vdd} 5n {vdd} 5.05n 0)
vcode2  code2 0  pwl(0 {vdd} 5n {vdd} 5.05n 0 35n 0 35.05n {vdd})
vcode3  code3 0  pwl(0 {vdd} 5n {vdd} 5.05n 0 35n 0 35.05n {vdd})
vcode4  code4 0  pwl(0 {vdd} 5n {vdd} 5.05n 0 35n 0 35.05n {vdd})
vcode5  code5 0  pwl(0 0 5n 0 5.05n {vdd} 15n {vdd} 15.05n 0)
vdone   done  0  pwl(0 0 45n 0 45.05n {vdd})

xdac    vdd 0 vq pb 0 code0 code1 code2 code3 code4 code5 done out trim_dac
vmeas   out   ind  0

* Real TIA dummy input, with the signal half at 7 uA and the LA as its load
ipd     vpd   pd   7u
cpd     vpd   pd   300f
rpd     pd    in   50
xtia    vdd 0 nb 0 in ind tiap tian vpd tia
xla     vdd 0 nb tiap tian lap lan limiting_amp

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
.control
set num_threads=1

* KLU gave the same figures as the default solver in about 20% less time
option klu

option method=gear
save i(vmeas) v(xdac.dump)
tran 5p 55n 0 5p

let iout = i(vmeas)
meas tran i32 avg iout from=13n to=14.9n
meas tran i1 avg iout from=33n to=34.9n
meas tran i28 avg iout from=43n to=44.9n
meas tran i28h avg iout from=53n to=54.9n
let err32 = abs(iout - i32)*(time gt 5e-9)*(time lt 14.9e-9)
let err1 = abs(iout - i1)*(time gt 25e-9)*(time lt 34.9e-9)
meas tran t32 when err32=25e-9 cross=last
meas tran t1 when err1=25e-9 cross=last

meas tran vdump31 find v(xdac.dump) at=4.9e-9
meas tran vdump0 find v(xdac.dump) at=24.9e-9
let settle_31_32_ns = (t32 - 5.025e-9)*1e9
let settle_0_1_ns = (t1 - 25.025e-9)*1e9
let i_code28_ua = i28*1e6
let i_half_ua = (i28h - i28)*1e6
print settle_31_32_ns settle_0_1_ns i_code28_ua i_half_ua
.endc
.end
