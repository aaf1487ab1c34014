* ============================================================================
* bias.spice        NB and PB gate lines from IBIAS
* ============================================================================

.subckt bias_core VDD VSS IBIAS PD NB PB X FG

* ----------------------------------------------------------------------------
* IBIAS diode
* ----------------------------------------------------------------------------
* Two 10 uA units at L = 2, gm/ID 13 at tt, so IBIAS sits 0.70 V above VSS
* at tt and 0.74 V at ss_cold (schematic operating points).
xmn_ref1  IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmn_ref2  IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* ----------------------------------------------------------------------------
* NB line
* ----------------------------------------------------------------------------
* PMOS Vt leaves PG only 0.37 V above VSS at ss_cold, so the NMOS mirror uses
* L = 2 to hold its current with that little V_DS.
xmn_pm    PG IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* PMOS mirror 1 to 20, gm/ID 9.6 at tt. L = 0.5 keeps PG light enough
* to slew from VDD with 10 uA.
xmp_d     PG PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_o1    NB PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_o2    NB PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_o3    NB PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_o4    NB PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_o5    NB PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_o6    NB PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_o7    NB PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_o8    NB PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_o9    NB PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_o10   NB PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_o11   NB PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_o12   NB PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_o13   NB PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_o14   NB PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_o15   NB PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_o16   NB PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_o17   NB PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_o18   NB PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_o19   NB PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_o20   NB PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* NB diode, 20 units of 10 uA
xmn_nb1   NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_nb2   NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_nb3   NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_nb4   NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_nb5   NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_nb6   NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_nb7   NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_nb8   NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_nb9   NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_nb10  NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_nb11  NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_nb12  NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_nb13  NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_nb14  NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_nb15  NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_nb16  NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_nb17  NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_nb18  NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_nb19  NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_nb20  NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* PB line
* ----------------------------------------------------------------------------
* 21 copies of the DAC unit take 5 uA, so each carries one LSB. They are held
* by the loop through the follower xmn_f rather than diode-connected, because
* their own 0.25 uA each could not charge the 64 unit gates on PB in time.
xmn_pbs   X IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

xmp_pb1   X PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmp_pb2   X PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmp_pb3   X PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmp_pb4   X PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmp_pb5   X PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmp_pb6   X PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmp_pb7   X PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmp_pb8   X PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmp_pb9   X PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmp_pb10  X PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmp_pb11  X PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmp_pb12  X PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmp_pb13  X PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmp_pb14  X PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmp_pb15  X PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmp_pb16  X PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmp_pb17  X PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmp_pb18  X PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmp_pb19  X PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmp_pb20  X PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmp_pb21  X PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08

* follower, gm/ID 18 at tt for a PB pole well above the loop crossover
xmn_f     VDD FG PB VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=6.96 pd=46.64 ps=55.97

* 60 uA from NB slews PB down after the supply ramp lifts it
xmn_fs    PB NB VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=6 ad=1.74 as=1.74 pd=15.48 ps=15.48

* Loop compensation, 0.84 pF split between the rails so that X starts near its
* final level when the supply ramps. Crossover 3.0 to 5.9 MHz with 52.6 to 64.1
* degrees of margin over the corners (pb_loop, schematic).
xcxh      VDD X sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xcxl      VSS X sky130_fd_pr__cap_mim_m3_1 w=12.8 l=12.8

* ----------------------------------------------------------------------------
* Power-up kick
* ----------------------------------------------------------------------------
* The supply ramp lifts PB with VDD through the unit gates, and the 60 uA sink
* alone needs about 100 ns to bring it back. P follows PDN up through xcp and
* holds xmn_kick on until xmn_pd (once NB is up) or xrp discharges it. PDN
* follows VDD on the supply ramp and steps up when PD falls, so the kick
* fires on both, and stays off while PD holds PB at VDD.
* xrp ends the kick by itself (about 130 ns) when IBIAS is late or absent,
* so the kick cannot hold the follower on against it. In steady state P
* sits at VSS and the kick is off.
xcp       PDN P sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xmn_pd    P NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrp       P VSS VSS sky130_fd_pr__res_high_po w=0.35 l=500
xmn_kick  PB P VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* ----------------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------------
* PD input inverter and its buffer
xmn_pdi   PDN PD  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_pdi   PDN PD  VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_pdb   PDH PDN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_pdb   PDH PDN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* The host's 20 uA leaves through xmn_sib, so every NMOS mirror is off
xmn_sib   IBIAS PDH VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Gate lines held at their off rails
xmp_spg   PG  PDN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_snb   NB  PDH VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_spb   PB  PDN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends bias_core

* ----------------------------------------------------------------------------
* Cell with the follower gate strapped to X
* ----------------------------------------------------------------------------
* bias_core brings out X and the follower gate FG as the loop-break pair of
* the PB loop. Every user instantiates bias.
.subckt bias VDD VSS IBIAS PD NB PB
xcore     VDD VSS IBIAS PD NB PB X X bias_core
.ends bias
