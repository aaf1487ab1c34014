* ============================================================================
* output_buffer.spice        Source-follower output buffer
* ============================================================================

.subckt output_buffer VDD VSS NB INP INN OUTP OUTN

* ----------------------------------------------------------------------------
* Followers
* ----------------------------------------------------------------------------
* L = 0.5 for matching. At L = 0.15 the offset sigma was 3.3 mV (10 samples,
* tt). Low-VT devices at 7.5 uA/um hold the low output of a limited bit
* 0.27 V above VSS at ss, so the sinks stay above V_DSAT through the swing,
* where standard devices at W = 40 um fell to 0.09 V.
xmn_fp    VDD INP OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 nf=8 ad=11.6 as=11.6 pd=86 ps=86
xmn_fn    VDD INN OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 nf=8 ad=11.6 as=11.6 pd=86 ps=86

* ----------------------------------------------------------------------------
* Sinks, 0.6 mA each from NB
* ----------------------------------------------------------------------------
* Fingers of 1 um as in the NB diode. With 10 um fingers the pair drew 2.47 mA
* at tt instead of 1.92 mA. 0.6 mA still slews 100 fF through a limited bit
* in about 0.1 ns and lowers the followers' V_GS.
xmn_sp    OUTP NB VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=60 ad=8.7 as=8.7 pd=155 ps=155
xmn_sn    OUTN NB VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=60 ad=8.7 as=8.7 pd=155 ps=155

.ends output_buffer
