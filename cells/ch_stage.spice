* ============================================================================
* ch_stage.spice          Cherry-Hooper stage with negative Miller capacitors
* ============================================================================

.subckt ch_stage VDD VSS NB INP INN OUTP OUTN XP XN GP GN cn_scale=1

* ----------------------------------------------------------------------------
* Input pair
* ----------------------------------------------------------------------------
* Each side is split in two halves for ABBA placement. 0.26 mA a half,
* gm/ID 9.7, 7.6 fF Cgg a half (op, schematic, tt).
xm1pa XN   INP  TAIL1 VSS sky130_fd_pr__nfet_01v8 w=6   l=0.15 nf=2  ad=0.87  as=1.74  pd=6.58   ps=13.16
xm1pb XN   INP  TAIL1 VSS sky130_fd_pr__nfet_01v8 w=6   l=0.15 nf=2  ad=0.87  as=1.74  pd=6.58   ps=13.16
xm1na XP   INN  TAIL1 VSS sky130_fd_pr__nfet_01v8 w=6   l=0.15 nf=2  ad=0.87  as=1.74  pd=6.58   ps=13.16
xm1nb XP   INN  TAIL1 VSS sky130_fd_pr__nfet_01v8 w=6   l=0.15 nf=2  ad=0.87  as=1.74  pd=6.58   ps=13.16

* X loads, 0.6 V drop at 0.5 mA
xr1p  VDD  XP   VSS sky130_fd_pr__res_high_po w=1.41 l=4
xr1n  VDD  XN   VSS sky130_fd_pr__res_high_po w=1.41 l=4

* ----------------------------------------------------------------------------
* Transimpedance pair
* ----------------------------------------------------------------------------
* 1 mA a side at gm/ID 10, so gm*RL stays near 3 with 0.3 V across RL
* (op, schematic, tt).
xm2p  OUTN GP   TAIL2 VSS sky130_fd_pr__nfet_01v8 w=40  l=0.15 nf=8  ad=5.8   as=7.25  pd=42.32  ps=52.9
xm2n  OUTP GN   TAIL2 VSS sky130_fd_pr__nfet_01v8 w=40  l=0.15 nf=8  ad=5.8   as=7.25  pd=42.32  ps=52.9

* Loads and feedback
xrlp  VDD  OUTP VSS sky130_fd_pr__res_high_po w=2.85 l=1.5
xrln  VDD  OUTN VSS sky130_fd_pr__res_high_po w=2.85 l=1.5
xrfp  OUTN XP   VSS sky130_fd_pr__res_high_po w=1.41 l=18
xrfn  OUTP XN   VSS sky130_fd_pr__res_high_po w=1.41 l=18

* ----------------------------------------------------------------------------
* Negative Miller capacitors
* ----------------------------------------------------------------------------
* Each X node to the output that moves in phase with it. The bottom plate
* (c1, metal 3) is on the output, the lower-impedance node. cn_scale scales
* the area through the width only, so the plate edge term stays fixed.
xcnp  XP   OUTP sky130_fd_pr__cap_mim_m3_1 w={2.8*cn_scale} l=2.8
xcnn  XN   OUTN sky130_fd_pr__cap_mim_m3_1 w={2.8*cn_scale} l=2.8

* ----------------------------------------------------------------------------
* Tails
* ----------------------------------------------------------------------------
xmt1  TAIL1 NB  VSS   VSS sky130_fd_pr__nfet_01v8 w=100 l=0.5  nf=100 ad=14.5  as=14.79 pd=129    ps=131.58
xmt2  TAIL2 NB  VSS   VSS sky130_fd_pr__nfet_01v8 w=200 l=0.5  nf=200 ad=29    as=29.29 pd=258    ps=260.58

.ends ch_stage
