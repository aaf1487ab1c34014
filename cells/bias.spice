* ============================================================================
* bias.spice        NB and PB gate lines from IBIAS
* ============================================================================

.subckt bias_core VDD VSS IBIAS PD NB PB VQ X FG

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
* xmn_pbs is 1.5% wider than a quarter of the IBIAS diode, because the
* reference units now work at a larger V_SD than the DAC's (dac-lsb-gain.md).
xmn_pbs   X IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4.06 l=2 ad=1.18 as=1.18 pd=8.7 ps=8.7

xmp_pb1   X PB VQ VQ sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmp_pb2   X PB VQ VQ sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmp_pb3   X PB VQ VQ sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmp_pb4   X PB VQ VQ sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmp_pb5   X PB VQ VQ sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmp_pb6   X PB VQ VQ sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmp_pb7   X PB VQ VQ sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmp_pb8   X PB VQ VQ sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmp_pb9   X PB VQ VQ sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmp_pb10  X PB VQ VQ sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmp_pb11  X PB VQ VQ sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmp_pb12  X PB VQ VQ sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmp_pb13  X PB VQ VQ sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmp_pb14  X PB VQ VQ sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmp_pb15  X PB VQ VQ sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmp_pb16  X PB VQ VQ sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmp_pb17  X PB VQ VQ sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmp_pb18  X PB VQ VQ sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmp_pb19  X PB VQ VQ sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmp_pb20  X PB VQ VQ sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmp_pb21  X PB VQ VQ sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08

* follower, gm/ID 18 at tt for a PB pole well above the loop crossover. Its
* body is its source, in an isolated p-well, so that PB follows X with a gain
* of one. The deep n-well goes to VQ, because a well junction to VDD would put
* the supply back on PB.
xmn_f     VDD FG PB PB sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=6.96 pd=46.64 ps=55.97
xdf       PB VQ         pw_dnw_junction area=96 perim=40

* 60 uA from NB slews PB down after the supply ramp lifts it
xmn_fs    PB NB VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=6 ad=1.74 as=1.74 pd=15.48 ps=15.48

* Loop compensation, 1.0 pF from X to VQ, the rail of the units' sources, so
* that the units' V_SG does not carry the supply above the loop crossover
xcx       X VQ          sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* ----------------------------------------------------------------------------
* Power-up kick
* ----------------------------------------------------------------------------
* The supply ramp lifts PB with VQ through the unit gates, and the 60 uA sink
* alone needs about 100 ns to bring it back. P follows PDN up through xcp and
* holds xmn_kick on until xmn_pd (once NB is up) or xrp discharges it. PDN
* follows VDD on the supply ramp and steps up when PD falls, so the kick
* fires on both, and stays off while PD holds PB at VQ.
* xrp ends the kick by itself (about 130 ns) when IBIAS is late or absent,
* so the kick cannot hold the follower on against it. In steady state P
* sits at VSS and the kick is off.
xcp       PDN P sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xmn_pd    P NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrp       P VSS VSS sky130_fd_pr__res_high_po w=0.35 l=500
xmn_kick  PB P VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* Kick on a late IBIAS
* ARM rises about 200 ns after the supply or after PD falls. Once it is up,
* NB coming up fires the series stack until NBD follows about 20 ns later, so
* a late IBIAS gets the kick and the X divider that the supply ramp gets. The
* stack outdrives xmn_pd for that window.
xmp_arm   ARM  PDH VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmn_arm   ARM  PDH VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmc_arm   VSS  ARM VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn_armn  ARMN ARM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_armn  ARMN ARM VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xmn_nbi   NBN  NB  VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_nbi   NBN  NB  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmn_nbd   NBD  NBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_nbd   NBD  NBN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmc_nbd   VSS  NBD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

xmp_ep1   EP1  NBN  VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp_ep2   EP2  NBD  EP1 VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp_ep3   P    ARMN EP2 VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Kick lines, KN and KB low and KP high while the kick is on. The weak
* pull-up of KN keeps them on for about 15 ns after the kick, so that PB has
* come back to X before the divider lets go of it.
xmn_kn    KN P  VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_kn    KN P  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmn_kp    KP KN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_kp    KP KN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_kb    KB KP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_kb    KB KP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* X divider
* X's capacitor on VQ lifts X with the supply, far above its final level. A
* divider of VQ takes X to about 0.62 of VQ while the kick is on, within
* 0.1 V of its level at every corner, and is open otherwise.
xmp_dvh   DVH  KB  VQ  VQ  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrdh      DVH  X   VSS     sky130_fd_pr__res_high_po w=0.35 l=15.5
xrdl      X    DVL VSS     sky130_fd_pr__res_high_po w=0.35 l=31
xmn_dvl   DVL  KP  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Quiet rail VQ
* ----------------------------------------------------------------------------
* The DAC units, the PB reference and X's capacitor hang from VQ, a low-pass
* of VDD, so that the supply does not reach the DAC's output through the
* units' junctions. xmp_vq holds VQ at VDD while the kick is on, because the
* filter alone would take about 400 ns to charge.
xrq       VDD VQ VSS    sky130_fd_pr__res_high_po w=1.41 l=8
xmp_vq    VQ KN VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=6.96 pd=46.64 ps=55.97

* MOS capacitors at L = 2, so that their channel resistance stays small
xcq1      VSS VQ VSS VSS sky130_fd_pr__nfet_01v8 w=585 l=2 nf=20 ad=84.8 as=93.3 pd=591.8 ps=651.0
xcq2      VSS VQ VSS VSS sky130_fd_pr__nfet_01v8 w=585 l=2 nf=20 ad=84.8 as=93.3 pd=591.8 ps=651.0
xcq3      VSS VQ VSS VSS sky130_fd_pr__nfet_01v8 w=585 l=2 nf=20 ad=84.8 as=93.3 pd=591.8 ps=651.0
xcq4      VSS VQ VSS VSS sky130_fd_pr__nfet_01v8 w=585 l=2 nf=20 ad=84.8 as=93.3 pd=591.8 ps=651.0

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

* Gate lines held at their off rails, X at VQ
xmp_spg   PG  PDN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_snb   NB  PDH VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_spb   PB  PDN VQ  VQ  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_sx    X   PDN VQ  VQ  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* P is clamped from the PD pin itself, ahead of the inverter, because PDN
* falling drives P below VSS through xcp before PDH rises.
xmn_spp   P   PD  VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends bias_core

* ----------------------------------------------------------------------------
* Cell with the follower gate strapped to X
* ----------------------------------------------------------------------------
* bias_core brings out X and the follower gate FG as the loop-break pair of
* the PB loop. Every user instantiates bias.
.subckt bias VDD VSS IBIAS PD NB PB VQ
xcore     VDD VSS IBIAS PD NB PB VQ X X bias_core
.ends bias
