dac_dnl: trim DAC differential nonlinearity at the major carries
* ============================================================================
* dac_dnl.sp        Trim DAC DNL under mismatch
* ============================================================================

.include cells/bias.spice
.include cells/trim_dac.spice

vdd     vdd   0  {vdd}

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
ibias   vdd   ibias  20u
xbias   vdd 0 ibias nb pb bias

* ----------------------------------------------------------------------------
* Code sequence, 10 ns a code
* ----------------------------------------------------------------------------
* 0, 15, 16, 31, 32, 47, 48, 63
vcode0  code0 0  pwl(0 0 10n 0 10.05n {vdd} 20n {vdd} 20.05n 0 30n 0 30.05n {vdd} 40n {vdd} 40.05n 0 50n 0 50.05n {vdd} 60n {vdd} 60.05n 0 70n 0 70.05n {vdd})
vcode1  code1 0  pwl(0 0 10n 0 10.05n {vdd} 20n {vdd} 20.05n 0 30n 0 30.05n {vdd} 40n {vdd} 40.05n 0 50n 0 50.05n {vdd} 60n {vdd} 60.05n 0 70n 0 70.05n {vdd})
vcode2  code2 0  pwl(0 0 10n 0 10.05n {vdd} 20n {vdd} 20.05n 0 30n 0 30.05n {vdd} 40n {vdd} 40.05n 0 50n 0 50.05n {vdd} 60n {vdd} 60.05n 0 70n 0 70.05n {vdd})
vcode3  code3 0  pwl(0 0 10n 0 10.05n {vdd} 20n {vdd} 20.05n 0 30n 0 30.05n {vdd} 40n {vdd} 40.05n 0 50n 0 50.05n {vdd} 60n {vdd} 60.05n 0 70n 0 70.05n {vdd})
vcode4  code4 0  pwl(0 0 20n 0 20.05n {vdd} 40n {vdd} 40.05n 0 60n 0 60.05n {vdd})
vcode5  code5 0  pwl(0 0 40n 0 40.05n {vdd})
vdone   done  0  0

xdac    vdd 0 pb code0 code1 code2 code3 code4 code5 done out trim_dac
vmeas   out   ind  0

* ----------------------------------------------------------------------------
* TIA dummy input stand-in
* ----------------------------------------------------------------------------
xrrep   ind   rep  sky130_fd_pr__res_generic_po w=1 l=1
xcrep   vdd   rep  sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
xrin    ind   rgc  sky130_fd_pr__res_generic_po w=1 l=3
vrgc    rgc   0    0.6

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
.control
set num_threads=1
option method=gear
save i(vmeas)
tran 20p 80n 0 20p

meas tran i0  avg i(vmeas) from=7e-9  to=9.9e-9
meas tran i15 avg i(vmeas) from=17e-9 to=19.9e-9
meas tran i16 avg i(vmeas) from=27e-9 to=29.9e-9
meas tran i31 avg i(vmeas) from=37e-9 to=39.9e-9
meas tran i32 avg i(vmeas) from=47e-9 to=49.9e-9
meas tran i47 avg i(vmeas) from=57e-9 to=59.9e-9
meas tran i48 avg i(vmeas) from=67e-9 to=69.9e-9
meas tran i63 avg i(vmeas) from=77e-9 to=79.9e-9

let lsb = (i63 - i0)/63
let dnl_mid_lsb = (i32 - i31)/lsb - 1
let dnl_16_lsb = (i16 - i15)/lsb - 1
let dnl_48_lsb = (i48 - i47)/lsb - 1
let lsb_ua = lsb*1e6
print lsb_ua dnl_mid_lsb dnl_16_lsb dnl_48_lsb
.endc
.end
