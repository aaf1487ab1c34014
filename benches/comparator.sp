comparator: decision time for 1 mV, input capacitance, idle current and device voltage
* ============================================================================
* comparator.sp        Comparator decision, input capacitance, device voltage
* ============================================================================

.include cells/comparator.spice

.param vcm = {vdd - 0.3}

vdd     vdd   0  {vdd}

* ----------------------------------------------------------------------------
* Clock and enable
* ----------------------------------------------------------------------------
* EN is low at the operating point, rises at 0.5 ns and falls at 31 ns. CLK
* falls at 5, 15, 25, 35 and 45 ns.
vclk    clk   0  pulse({vdd} 0 5n 50p 50p 4.95n 10n)
ven     en    0  pwl(0 0 0.5n 0 0.55n {vdd} 31n {vdd} 31.05n 0)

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

* The SR latch also has a metastable operating point (130 uA at tt), so the
* operating point starts from a stored 0.
.nodeset v(xcmp.q)=0 v(xcmp.q_b)={vdd}

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
.control
set num_threads=1
save all

* input capacitance in reset, the state held while EN is low
op
ac lin 1 100e6 100e6
let cin_ff = abs(imag(i(vinp)))/(2*pi*100e6)*1e15
print cin_ff

tran 2p 50n 0 2p

* decision
let vhalf = v(vdd)[0]/2
meas tran out_low find v(out) at=14.9e-9
meas tran t_rise when v(out)=$&vhalf rise=1 td=15e-9
meas tran t_fall when v(out)=$&vhalf fall=1 td=25e-9
meas tran out_hold find v(out) at=49.5e-9
let rise_ns = (t_rise - 15.025e-9)*1e9
let fall_ns = (t_fall - 25.025e-9)*1e9
let decision_ns = rise_ns
if fall_ns gt rise_ns
  let decision_ns = fall_ns
end

* idle current over one clock period with EN low, both CLK edges included
meas tran i_idle avg i(vdd) from=36e-9 to=46e-9
let comp_idle_ua = abs(i_idle)*1e6

* first stage current and gain, settled at +1 mV
meas tran i_first avg i(vdd) from=13e-9 to=14.5e-9
let v_diff_first = v(xcmp.pre_p) - v(xcmp.pre_n)
let v_diff_input = v(inp) - v(inn)
meas tran v_first find v_diff_first at=14.5e-9
meas tran v_input find v_diff_input at=14.5e-9
let first_ua = abs(i_first)*1e6
let first_gain = v_first/v_input
print rise_ns fall_ns decision_ns comp_idle_ua first_ua first_gain out_low out_hold

* Largest voltage across two terminals of one device. Each entry is a pair of
* terminals that share a device in the cell, rails included, and the maximum
* is taken of their difference at each time point. The list must follow the
* cell when a device is added or moved.
set pairs = ( )
set pairs = ( $pairs v(xcmp.en_n)-v(en) v(xcmp.en_n) v(en) v(xcmp.en_n)-v(vdd) v(en)-v(vdd) )
set pairs = ( $pairs v(xcmp.en_b)-v(xcmp.en_n) v(xcmp.en_b) v(xcmp.en_b)-v(vdd) v(xcmp.eval)-v(clk) v(xcmp.eval) )
set pairs = ( $pairs v(clk) v(xcmp.eval)-v(xcmp.en_n) v(xcmp.gate_m)-v(xcmp.en_n) v(xcmp.gate_m)-v(vdd) v(xcmp.eval)-v(xcmp.gate_m) )
set pairs = ( $pairs v(xcmp.eval)-v(vdd) v(clk)-v(xcmp.gate_m) v(clk)-v(vdd) v(xcmp.pre_n)-v(inp) v(xcmp.pre_n)-v(xcmp.ptail) )
set pairs = ( $pairs v(xcmp.pre_n) v(inp)-v(xcmp.ptail) v(inp) v(xcmp.ptail) v(xcmp.pre_p)-v(inn) )
set pairs = ( $pairs v(xcmp.pre_p)-v(xcmp.ptail) v(xcmp.pre_p) v(inn)-v(xcmp.ptail) v(inn) v(vdd)-v(xcmp.pre_p) )
set pairs = ( $pairs v(vdd) v(vdd)-v(xcmp.pre_n) v(xcmp.ptail)-v(xcmp.pt_sw) v(xcmp.pt_sw) v(xcmp.pt_sw)-v(xcmp.en_b) )
set pairs = ( $pairs v(xcmp.ptail)-v(xcmp.en_b) v(xcmp.ptail)-v(vdd) v(xcmp.tail)-v(xcmp.eval) v(xcmp.tail) v(xcmp.da)-v(xcmp.pre_p) )
set pairs = ( $pairs v(xcmp.da)-v(xcmp.tail) v(xcmp.da) v(xcmp.pre_p)-v(xcmp.tail) v(xcmp.db)-v(xcmp.pre_n) v(xcmp.db)-v(xcmp.tail) )
set pairs = ( $pairs v(xcmp.db) v(xcmp.pre_n)-v(xcmp.tail) v(xcmp.xa)-v(xcmp.xb) v(xcmp.xa)-v(xcmp.da) v(xcmp.xa) )
set pairs = ( $pairs v(xcmp.xb)-v(xcmp.da) v(xcmp.xb) v(xcmp.xb)-v(xcmp.db) v(xcmp.xa)-v(xcmp.db) v(xcmp.xa)-v(vdd) )
set pairs = ( $pairs v(xcmp.xb)-v(vdd) v(xcmp.xa)-v(xcmp.eval) v(xcmp.xb)-v(xcmp.eval) v(xcmp.xa_n)-v(xcmp.xa) v(xcmp.xa_n) )
set pairs = ( $pairs v(xcmp.xa_n)-v(vdd) v(xcmp.sa)-v(xcmp.xa_n) v(xcmp.sa) v(xcmp.sa)-v(vdd) v(xcmp.xb_n)-v(xcmp.xb) )
set pairs = ( $pairs v(xcmp.xb_n) v(xcmp.xb_n)-v(vdd) v(xcmp.sb)-v(xcmp.xb_n) v(xcmp.sb) v(xcmp.sb)-v(vdd) )
set pairs = ( $pairs v(xcmp.q)-v(xcmp.sa) v(xcmp.q)-v(xcmp.qa_m) v(xcmp.q) v(xcmp.sa)-v(xcmp.qa_m) v(xcmp.qa_m) )
set pairs = ( $pairs v(xcmp.qa_m)-v(xcmp.q_b) v(xcmp.q_b) v(xcmp.q)-v(vdd) v(xcmp.q)-v(xcmp.q_b) v(xcmp.q_b)-v(vdd) )
set pairs = ( $pairs v(xcmp.q_b)-v(xcmp.sb) v(xcmp.q_b)-v(xcmp.qb_m) v(xcmp.sb)-v(xcmp.qb_m) v(xcmp.qb_m) v(xcmp.qb_m)-v(xcmp.q) )
set pairs = ( $pairs v(out)-v(xcmp.sa) v(out)-v(xcmp.out_m) v(out) v(xcmp.sa)-v(xcmp.out_m) v(xcmp.out_m) )
set pairs = ( $pairs v(xcmp.out_m)-v(xcmp.q_b) v(out)-v(vdd) v(out)-v(xcmp.q_b) v(xcmp.dum)-v(xcmp.sb) v(xcmp.dum)-v(xcmp.dum_m) )
set pairs = ( $pairs v(xcmp.dum) v(xcmp.sb)-v(xcmp.dum_m) v(xcmp.dum_m) v(xcmp.dum_m)-v(xcmp.q) v(xcmp.dum)-v(vdd) )
set pairs = ( $pairs v(xcmp.dum)-v(xcmp.q) )
let dev_vmax_v = 0
foreach pair $pairs
  let spread = vecmax(abs($pair))
  if spread gt dev_vmax_v
    let dev_vmax_v = spread
    set dev_worst = "$pair"
  end
end
echo largest across $dev_worst
print dev_vmax_v
.endc
.end
