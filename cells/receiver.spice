* ============================================================================
* receiver.spice        Receiver top level with estimated wire loads
* ============================================================================

.subckt receiver VDD VSS IN IBIAS CLK EN DONE PD CODE0 CODE1 CODE2 CODE3 CODE4
+ CODE5 COMP OUTP OUTN VPD

* Bias
Xbias   VDD VSS IBIAS PD NB PB VQ bias

* Front end
Xtia    VDD VSS NB PD IN IND TIAP TIAN VPD tia
Xdac    VDD VSS VQ PB PD CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 DONE IND trim_dac

* Limiting chain
Xla     VDD VSS NB TIAP TIAN LAP LAN limiting_amp
Xcomp   VDD VSS CLK EN LAP LAN COMP comparator
Xbuf    VDD VSS NB LAP LAN OUTP OUTN PD output_buffer

* Wire estimates
* Metal 2 at about 0.08 fF/um with fringe; lengths from the floorplan
* estimate (bias line across the core, DAC beside the TIA).
Cw_nb    NB    VSS 40f
Cw_pb    PB    VSS 8f
Cw_vq    VQ    VSS 8f
Cw_ind   IND   VSS 6f
Cw_tiap  TIAP  VSS 5f
Cw_tian  TIAN  VSS 5f
Cw_lap   LAP   VSS 8f
Cw_lan   LAN   VSS 8f
Cw_in    IN    VSS 10f

.ends receiver
