dac_dnl: trim DAC differential nonlinearity at the major carries
* ============================================================================
* dac_dnl.sp        Trim DAC DNL under mismatch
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
* DAC
* ----------------------------------------------------------------------------
* Each code bit is a DC level that the control section sets before every
* operating point.
vcode0  code0 0  0
vcode1  code1 0  0
vcode2  code2 0  0
vcode3  code3 0  0
vcode4  code4 0  0
vcode5  code5 0  0
vdone   done  0  0

xdac    vdd 0 vq pb 0 code0 code1 code2 code3 code4 code5 done out trim_dac
vmeas   out   ind  0

* ----------------------------------------------------------------------------
* TIA and its load
* ----------------------------------------------------------------------------
ipd     vpd   pd   7u
rpd     pd    in   50
xtia    vdd 0 nb 0 in ind tiap tian vpd tia
xla     vdd 0 nb tiap tian lap lan limiting_amp

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
* Each code is a separate operating point of the same sample, so the unit
* currents carry no settling error.
.control
set num_threads=1

* KLU gave the same figures as the default solver in about 20% less time
option klu

save vmeas#branch vdd

* Results are kept in shell variables, because each op starts a new plot.
op
let high = v(vdd)
set high = "$&high"

foreach code 0 15 16 31 32 47 48 63
  let level0 = $high*($code % 2)
  let level1 = $high*(floor($code/2) % 2)
  let level2 = $high*(floor($code/4) % 2)
  let level3 = $high*(floor($code/8) % 2)
  let level4 = $high*(floor($code/16) % 2)
  let level5 = $high*(floor($code/32) % 2)
  alter vcode0 dc = $&level0
  alter vcode1 dc = $&level1
  alter vcode2 dc = $&level2
  alter vcode3 dc = $&level3
  alter vcode4 dc = $&level4
  alter vcode5 dc = $&level5
  op
  let current = vmeas#branch
  set i$code = "$&current"
end

let i0 = $i0
let i15 = $i15
let i16 = $i16
let i31 = $i31
let i32 = $i32
let i47 = $i47
let i48 = $i48
let i63 = $i63

let lsb = (i63 - i0)/63
let dnl_mid_lsb = (i32 - i31)/lsb - 1
let dnl_16_lsb = (i16 - i15)/lsb - 1
let dnl_48_lsb = (i48 - i47)/lsb - 1
let lsb_ua = lsb*1e6
print lsb_ua dnl_mid_lsb dnl_16_lsb dnl_48_lsb
.endc
.end
