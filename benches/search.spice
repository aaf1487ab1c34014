* ============================================================================
* search.spice          Offset search logic and DAC monitor for benches
* ============================================================================
* The including deck defines clk, rstsrc, pwrdn, comp and the monitor supply
* vddmon, and instantiates the receiver as xdut.

* Offset search logic
* The output delay of 1.5 ns stands for routed sky130hd logic at the slow
* corner (clock tree, clock-to-Q and output buffer), not for the RTL.
Aclk    [clk rstsrc pwrdn comp] [dclk drst dpd dcomp] bridge_in
Asearch [dclk drst dpd dcomp] [ddone den dcode5 dcode4 dcode3 dcode2 dcode1 dcode0] search
Aout    [ddone den dcode5 dcode4 dcode3 dcode2 dcode1 dcode0]
+       [ldone len lcode5 lcode4 lcode3 lcode2 lcode1 lcode0] bridge_out
.model bridge_in  adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p
.model search d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/offset_cal.vvp"] delay=1.5n

* Logic output drivers
Rdone   ldone  done   200
Ren     len    en     200
Rcode0  lcode0 code0  200
Rcode1  lcode1 code1  200
Rcode2  lcode2 code2  200
Rcode3  lcode3 code3  200
Rcode4  lcode4 code4  200
Rcode5  lcode5 code5  200

* Bias monitor
* A second trim_dac held at code 32 copies PB, VQ and the voltage at IND, so
* its current shows how far the DAC's bias had settled at the MSB decision. It
* takes PD from the pin, so its group nodes are held in power-down.
Bpb     pbmon  0      v = v(xdut.pb)
Bvq     vqmon  0      v = v(xdut.vq)
Bind    indmon 0      v = v(xdut.ind)
Vmon    monout indmon 0
Xmon vddmon 0 vqmon pbmon pwrdn 0 0 0 0 0 vddmon 0 monout trim_dac
