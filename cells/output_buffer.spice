* ============================================================================
* output_buffer.spice        Source-follower output buffer
* ============================================================================

.subckt output_buffer VDD VSS NB INP INN OUTP OUTN

* ----------------------------------------------------------------------------
* Followers
* ----------------------------------------------------------------------------
* L = 0.5 for matching, 1.58 to 1.71 mV offset sigma (30 samples, tt). At
* L = 0.15 the offset sigma was 3.3 mV (10 samples, tt). The outputs sit 0.32 V
* above VSS at ss, which leaves the sinks their V_DS.
xmn_fp    VDD INP OUTP VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=5.8 pd=43 ps=43
xmn_fn    VDD INN OUTN VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=5.8 pd=43 ps=43

* ----------------------------------------------------------------------------
* Sinks, 1 mA each from NB
* ----------------------------------------------------------------------------
* Fingers of 1 um as in the NB diode. With 10 um fingers the pair drew 2.47 mA
* at tt instead of 1.92 mA.
xmn_sp    OUTP NB VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=100 ad=14.5 as=14.5 pd=258 ps=258
xmn_sn    OUTN NB VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=100 ad=14.5 as=14.5 pd=258 ps=258

.ends output_buffer
