comparator_offset: comparator input offset under mismatch
* ============================================================================
* comparator_offset.sp        Comparator threshold from a slow input ramp
* ============================================================================

.include cells/comparator.spice

.param vcm = {vdd - 0.3}

vdd     vdd   0  {vdd}

* ----------------------------------------------------------------------------
* Clock, enable and inputs
* ----------------------------------------------------------------------------
* The differential input ramps from -20 mV to +20 mV in 800 ns, 0.5 mV a
* clock cycle. CLK falls at 5 ns and every 10 ns after.
vclk    clk   0  pulse({vdd} 0 5n 50p 50p 4.95n 10n)
ven     en    0  {vdd}
vinp    inps  0  pwl(0 {vcm-0.01} 800n {vcm+0.01})
vinn    inns  0  pwl(0 {vcm+0.01} 800n {vcm-0.01})
* 2 kOhm source for each input as plain resistors. The kickback through the
* LA's own load mismatch is left to the chain's offset bench, so this figure
* is the comparator's alone.
rp      inps  inp  2k
rn      inns  inn  2k

xcmp    vdd 0 clk en inp inn out comparator
cload   out   0  5f

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
.control
set num_threads=1
option method=gear
save v(out) v(vdd)
tran 5p 800n 0 20p

let vhalf = v(vdd)[0]/2
meas tran out_first find v(out) at=9.9e-9
meas tran t_flip when v(out)=$&vhalf rise=1

* input at the falling CLK edge that made the first 1
let edge = floor((t_flip - 5.025e-9)/10e-9)*10e-9 + 5.025e-9
let offset_mv = (-20e-3 + edge*50e-3/1e-6)*1e3
print offset_mv out_first
.endc
.end
