* ============================================================================
* ch_stage.spice          Cherry-Hooper stage with negative Miller capacitors
* ============================================================================

.subckt ch_stage VDD VSS NB INP INN OUTP OUTN XP XN GP GN cn_scale=1

* ----------------------------------------------------------------------------
* Input pair
* ----------------------------------------------------------------------------
* Each side is split in two halves for ABBA placement. 0.235 mA a half at
* gm/ID 8.2 keeps the input at 20.5 fF a side (schematic, tt). Low-VT devices
* would lift TAIL1 by 80 mV but raised the LA's offset sigma from 2.7 to
* 4.5 mV (30 samples, tt), so the TIA's output sits higher instead.
xm1pa XN    INP  TAIL1 VSS sky130_fd_pr__nfet_01v8 w=6   l=0.15 nf=2   ad=0.87  as=1.74  pd=6.58   ps=13.16
xm1pb XN    INP  TAIL1 VSS sky130_fd_pr__nfet_01v8 w=6   l=0.15 nf=2   ad=0.87  as=1.74  pd=6.58   ps=13.16
xm1na XP    INN  TAIL1 VSS sky130_fd_pr__nfet_01v8 w=6   l=0.15 nf=2   ad=0.87  as=1.74  pd=6.58   ps=13.16
xm1nb XP    INN  TAIL1 VSS sky130_fd_pr__nfet_01v8 w=6   l=0.15 nf=2   ad=0.87  as=1.74  pd=6.58   ps=13.16

* X loads
* 0.97 kOhm carries most of the input pair's current, so X sits at 1.37 V
* (tt) and 1.12 V (ss_cold) and both tails keep 0.2 V.
xr1p  VDD   XP   VSS sky130_fd_pr__res_high_po w=1.41 l=3
xr1n  VDD   XN   VSS sky130_fd_pr__res_high_po w=1.41 l=3

* ----------------------------------------------------------------------------
* Transimpedance pair
* ----------------------------------------------------------------------------
* 0.96 mA a side at gm/ID 12.9 (tt). The width keeps V_GS low enough for
* TAIL2 to hold 0.24 V at ss_cold.
xm2p  OUTN  GP   TAIL2 VSS sky130_fd_pr__nfet_01v8 w=60  l=0.15 nf=12  ad=8.7   as=10.15 pd=63.48  ps=74.06
xm2n  OUTP  GN   TAIL2 VSS sky130_fd_pr__nfet_01v8 w=60  l=0.15 nf=12  ad=8.7   as=10.15 pd=63.48  ps=74.06

* Loads, 314 Ohm for 0.31 V below VDD (tt)
xrlp  VDD   OUTP VSS sky130_fd_pr__res_high_po w=2.85 l=1.5
xrln  VDD   OUTN VSS sky130_fd_pr__res_high_po w=2.85 l=1.5

* Feedback, 5.8 kOhm
xrfp  OUTN  XP   VSS sky130_fd_pr__res_high_po w=1.41 l=24
xrfn  OUTP  XN   VSS sky130_fd_pr__res_high_po w=1.41 l=24

* ----------------------------------------------------------------------------
* Negative Miller capacitors
* ----------------------------------------------------------------------------
* Each X node goes to the output that moves in phase with it. The bottom
* plate (c1, metal 3) is on the output, the lower-impedance node. cn_scale
* scales the area through the width only. At 1.5 um square the positive
* feedback through C_N keeps the loop's least |1 + T| at 0.83 in the worst
* crossing (ff, high MIM, -40 C), where 3 um square gave 0.56 at ss_cold.
xcnp  XP    OUTP sky130_fd_pr__cap_mim_m3_1 w={1.5*cn_scale} l=1.5
xcnn  XN    OUTN sky130_fd_pr__cap_mim_m3_1 w={1.5*cn_scale} l=1.5

* ----------------------------------------------------------------------------
* Tails
* ----------------------------------------------------------------------------
* Fingers of 1 um at L = 0.5 um, the NB diode's unit, so the ratio holds at
* every corner: 0.96 mA and 1.92 mA for 10 uA/um. 4% under the round ratio
* keeps the drawn LA under 6 mA at ff_hot, where the drawn fingers carry 6%
* more than this nf form.
xmt1  TAIL1 NB   VSS   VSS sky130_fd_pr__nfet_01v8 w=96  l=0.5  nf=96  ad=13.92 as=14.21 pd=123.8  ps=126.4
xmt2  TAIL2 NB   VSS   VSS sky130_fd_pr__nfet_01v8 w=192 l=0.5  nf=192 ad=27.84 as=28.13 pd=247.7  ps=250.2

.ends ch_stage
