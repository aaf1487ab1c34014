comparator_offset: comparator input offset under mismatch
* ============================================================================
* comparator_offset.sp        Comparator threshold from a binary search
* ============================================================================

.include cells/comparator.spice

.param vcm  = {vdd - 0.3}
.param step = 16m

vdd     vdd   0  {vdd}

* ----------------------------------------------------------------------------
* Clock and enable
* ----------------------------------------------------------------------------
* CLK falls at 5 ns and every 10 ns after. EN is high from the start.
vclk    clk   0  pulse({vdd} 0 5n 50p 50p 4.95n 10n)
ven     en    0  {vdd}

* ----------------------------------------------------------------------------
* Search
* ----------------------------------------------------------------------------
* The differential input moves once a cycle, 5.5 to 7.5 ns after each falling
* CLK edge, down by the step when the comparator gave 1 and up when it gave
* 0, and the step halves every cycle. Twelve decisions from 0 span +-32 mV
* and end within 8 uV of the threshold, which adds under 0.001 mV to the
* sigma. A ramp of 0.5 mV a cycle takes about 21 s a sample at tt and adds
* about 0.005 mV to a 2 mV sigma, the search about 4 s.
vrate   rate  0  pwl(0 0
+  10.5n 0  10.51n {step/2n}         12.5n {step/2n}         12.51n 0
+  20.5n 0  20.51n {step/2/2n}       22.5n {step/2/2n}       22.51n 0
+  30.5n 0  30.51n {step/4/2n}       32.5n {step/4/2n}       32.51n 0
+  40.5n 0  40.51n {step/8/2n}       42.5n {step/8/2n}       42.51n 0
+  50.5n 0  50.51n {step/16/2n}      52.5n {step/16/2n}      52.51n 0
+  60.5n 0  60.51n {step/32/2n}      62.5n {step/32/2n}      62.51n 0
+  70.5n 0  70.51n {step/64/2n}      72.5n {step/64/2n}      72.51n 0
+  80.5n 0  80.51n {step/128/2n}     82.5n {step/128/2n}     82.51n 0
+  90.5n 0  90.51n {step/256/2n}     92.5n {step/256/2n}     92.51n 0
+ 100.5n 0 100.51n {step/512/2n}    102.5n {step/512/2n}    102.51n 0
+ 110.5n 0 110.51n {step/1024/2n}   112.5n {step/1024/2n}   112.51n 0
+ 120.5n 0 120.51n {step/2048/2n}   122.5n {step/2048/2n}   122.51n 0)
* integrator, 1 V per A s
bacc    0     vdiff  i = v(rate) * (1 - 2*v(out)/v(vdd))
cacc    vdiff 0      1
racc    vdiff 0      1e12

* 2 kOhm source for each input as plain resistors. The kickback through the
* LA's own load mismatch is left to the chain's offset bench, so this figure
* is the comparator's alone.
einp    inps  0  vol = {vcm} + v(vdiff)/2
einn    inns  0  vol = {vcm} - v(vdiff)/2
rp      inps  inp  2k
rn      inns  inn  2k

xcmp    vdd 0 clk en inp inn out comparator
cload   out   0  5f

.ic v(vdiff)=0

* the SR latch starts from a stored 0, not from its metastable point
.nodeset v(xcmp.q)=0 v(xcmp.q_b)={vdd}

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
.control
set num_threads=1
option method=gear
save v(out) v(vdiff) v(vdd)
tran 5p 125n 0 20p

* threshold, signed, after the last step
meas tran vth find v(vdiff) at=124e-9
let offset_mv = vth*1e3
print offset_mv
.endc
.end
