comparator: decision time for 1 mV and idle current
* ============================================================================
* comparator.sp        Comparator decision time and idle current
* ============================================================================

.include cells/comparator.spice

.param vcm = {vdd - 0.3}

vdd     vdd   0  {vdd}

* ----------------------------------------------------------------------------
* Clock and enable
* ----------------------------------------------------------------------------
* CLK falls at 5, 15, 25 and 35 ns. EN falls at 31 ns.
vclk    clk   0  pulse({vdd} 0 5n 50p 50p 4.95n 10n)
ven     en    0  pwl(0 {vdd} 31n {vdd} 31.05n 0)

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------
* -10 mV, then +1 mV from 10 ns, then -1 mV from 20 ns, through 2 kOhm
* standing in for the LA output resistance
vinp    inps  0  ac 1 pwl(0 {vcm-0.005}  10n {vcm-0.005}  10.1n {vcm+0.0005} 20n {vcm+0.0005} 20.1n {vcm-0.0005})
vinn    inns  0  pwl(0 {vcm+0.005}  10n {vcm+0.005}  10.1n {vcm-0.0005} 20n {vcm-0.0005} 20.1n {vcm+0.0005})
xrp     inps  inp  0  sky130_fd_pr__res_high_po w=2 l=10
xrn     inns  inn  0  sky130_fd_pr__res_high_po w=2 l=10

xcmp    vdd 0 clk en inp inn out comparator

* logic input and wire, estimate
cload   out   0  5f

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
.control
set num_threads=1
save v(out) v(vdd) i(vdd) i(vinp)

* input capacitance in reset, the state held while EN is low
op
ac lin 1 100e6 100e6
let cin_ff = abs(imag(i(vinp)))/(2*pi*100e6)*1e15
print cin_ff

tran 2p 40n 0 2p

let vhalf = v(vdd)[0]/2
meas tran out_low find v(out) at=14.9e-9
meas tran t_rise when v(out)=$&vhalf rise=1 td=15e-9
meas tran t_fall when v(out)=$&vhalf fall=1 td=25e-9
meas tran out_hold find v(out) at=39.5e-9
meas tran i_idle avg i(vdd) from=36.5e-9 to=39.5e-9

let rise_ns = (t_rise - 15.025e-9)*1e9
let fall_ns = (t_fall - 25.025e-9)*1e9
let decision_ns = rise_ns
if fall_ns gt rise_ns
  let decision_ns = fall_ns
end
let comp_idle_ua = abs(i_idle)*1e6
print rise_ns fall_ns decision_ns comp_idle_ua out_low out_hold
.endc
.end
