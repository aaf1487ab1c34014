* ============================================================================
* tia.spice             Pseudo-differential regulated-cascode TIA
* ============================================================================
* Operating points quoted below are from the schematic at tt (1.8 V, 27 C)
* unless a corner is named.

* ----------------------------------------------------------------------------
* One RGC half, loop open between LB and LG
* ----------------------------------------------------------------------------
.subckt rgc_half VDD VSS NB IN OUT LB LG ST PDH DNW

* Common-gate input
* M1: 77 uA at 3.9 uA/um. L = 0.18 keeps its ro up for the output pole, and
* W = 20 holds V_GS to 0.78 V at ss_cold.
XM1   OUT LG IN IN  sky130_fd_pr__nfet_01v8 w=20 l=0.18 nf=4
+     ad=2.9 as=4.35 pd=21.16 ps=31.74

* Isolated p-well of M1 to its deep n-well, estimated 8 um x 7 um. The deep
* n-well sits on VDD. On VPD it formed a loop with the photodiode, which
* pulls its current from VPD into IN, and stopped the power-up transient at
* the cold corners once the well junction conducted, for no gain in supply
* rejection.
XDW   IN DNW        pw_dnw_junction area=56 perim=30

* Load, 4.42 kOhm at 79 uA (tt). R_D was raised from 3.04 kOhm and the
* current lowered by the same factor, so the LA's offset is referred to the
* input 1.46 times more weakly while the outputs stay within 6 mV of their
* levels. The drop of 0.39 V at ss_hot leaves the LA's first tail 88 mV
* above V_DSAT.
XRD   VDD OUT VSS   sky130_fd_pr__res_high_po w=1.41 l=18

* Booster
* MB: about 140 uA at tt, set by RB. Minimum L and a wide gate hold V(IN)
* to 0.65 V at ss_cold, where the booster runs in weak inversion.
XMB   LB IN VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=8
+     ad=9.28 as=11.6 pd=66.32 ps=82.9

* RB: 3.1 kOhm, loop gain 16.2 dB at tt (11.8 dB at ss_cold) for R_in of
* 111 Ohm (174 Ohm at ss_cold). The low RB lifts the LB pole, so the loop
* keeps 64 deg or more in the chain at every corner, where 5.0 kOhm gave
* 52 deg at tt with the earlier R_D.
XRB   RBT LB VSS    sky130_fd_pr__res_high_po w=0.69 l=5.9

* Power-down
* MPH opens RB, so the booster draws nothing, and MLG holds LG and M1 off.
* MH then clamps IN with the photocurrent. MPH drops under 10 mV at the
* booster's current. At L = 0.15 it leaked 2.5 uA at ff_hot with 1.97 V
* across it, so it is drawn at L = 0.35 and widened to keep its drop.
XMPH  RBT PDH VDD VDD sky130_fd_pr__pfet_01v8 w=96 l=0.35 nf=8
+     ad=13.92 as=16.7 pd=104.64 ps=125.57
XMLG  LG PDH VSS VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+     ad=0.12 as=0.12 pd=1.42 ps=1.42

* Input sink
* MS: 86 uA, V_DS 0.60 V. W x L = 45 um2 matches the two sinks and keeps NS
* under 1 pF, so the line charges fast at power-up.
XMS   IN NB VSS VSS sky130_fd_pr__nfet_01v8 w=19.6 l=2.31 nf=6
+     ad=2.84 as=3.79 pd=21.34 ps=28.45

* Start-up hold
* ST is high until the sink line is up. MH then stands in for the sink, so
* the RGC loop holds IN near its level while the photocurrent flows, where IN
* otherwise charged above VDD (35 uA at ss_cold, off once ST falls).
XMH   IN ST VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1
+     ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends rgc_half

* ----------------------------------------------------------------------------
* Sink gate line of the two halves
* ----------------------------------------------------------------------------
.subckt tia_sink_line VDD VSS NB NS ST PG

* A long-L sink hung straight on NB runs 21% high at ss_cold and 13% low at
* ff_hot against its tt current, which pushes the outputs out of range. NS
* comes from a long-L diode fed from copies of the NB unit instead, and both
* halves share it, so its own error is common-mode.
* MR1-MR4: four copies of the bias unit, 38.6 uA, so that the common-mode
* spread of the outputs falls from 32 mV to 22 mV sigma (20 mismatch samples
* at tt). Their V_DS (0.55 V, 0.28 V at ss_cold, 0.81 V at ff_hot) follows
* VDD and tilts the sink current the way the output range needs.
XMR1  PG NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1
+     ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR2  PG NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1
+     ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR3  PG NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1
+     ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR4  PG NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1
+     ad=0.29 as=0.29 pd=2.58 ps=2.58
* MPD, MPM: 1 to 1 at 2.4 uA/um. The full 38.6 uA charges the sinks' gates
* in about 20 ns at power-up, where a quarter of it took over 200 ns.
XMPD  PG PG VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4
+     ad=2.32 as=3.48 pd=17.16 ps=25.74
XMPM  NS PG VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4
+     ad=2.32 as=3.48 pd=17.16 ps=25.74
* MD: at the sinks' L, sized so that NS sets 86 uA in each sink at tt
XMD   NS NS VSS VSS sky130_fd_pr__nfet_01v8 w=8.45 l=2.31 nf=2
+     ad=1.23 as=2.45 pd=9.03 ps=18.06


* Start-up hold line
* A weak pull-up and a MIM to VDD hold ST high through the supply ramp. Once
* NS is up, MSD pulls ST to VSS and the holds of both halves turn off. The
* pull-up draws 1.6 to 4.9 uA (ss_cold to ff_cold), and ST sits under 25 mV.
XMPU  ST VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1
+     ad=0.12 as=0.12 pd=1.42 ps=1.42
XCST  ST VDD        sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMSD  ST NS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1
+     ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends tia_sink_line

* ----------------------------------------------------------------------------
* Photodiode supply filter
* ----------------------------------------------------------------------------
* The photodiode's cathode and the replica's bottom plate share VPD, a
* low-pass of VDD, because the replica MIM's spread leaves up to 43 fF
* between the two inputs, which a cathode on VDD turns into 120 uA/V of
* ripple current at 500 MHz. 5.2 kOhm and 30 pF put the corner near 1 MHz,
* so that mismatch adds under 0.3 uA/V, and drop 64 to 89 mV at 15 uA of
* light.
.subckt vpd_filter VDD VSS VPD STB

XRF   VDD VPD VSS   sky130_fd_pr__res_high_po w=1.41 l=21

* Bypass while the start-up hold is on
* MPB holds VPD at VDD through the supply ramp and in power-down, so that the
* filter starts the search 80 mV from its level instead of 1.8 V.
XMPB  VPD STB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2
+     ad=1.16 as=1.74 pd=9.16 ps=13.74

* MOS capacitors at L = 2, so their channel resistance stays under an ohm
* and the filter keeps its attenuation up to 500 MHz
XCF1  VSS VPD VSS VSS sky130_fd_pr__nfet_01v8 w=500 l=2 nf=20
+     ad=72.5 as=79.75 pd=505.8 ps=556.4
XCF2  VSS VPD VSS VSS sky130_fd_pr__nfet_01v8 w=500 l=2 nf=20
+     ad=72.5 as=79.75 pd=505.8 ps=556.4
XCF3  VSS VPD VSS VSS sky130_fd_pr__nfet_01v8 w=500 l=2 nf=20
+     ad=72.5 as=79.75 pd=505.8 ps=556.4
XCF4  VSS VPD VSS VSS sky130_fd_pr__nfet_01v8 w=500 l=2 nf=20
+     ad=72.5 as=79.75 pd=505.8 ps=556.4

.ends vpd_filter

* ----------------------------------------------------------------------------
* Signal and dummy halves with the replica photodiode
* ----------------------------------------------------------------------------
.subckt tia VDD VSS NB PD IN IND OUTP OUTN VPD

* Power-down input
XMNI1 PDN PD VSS VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+     ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPI1 PDN PD VDD VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+     ad=0.24 as=0.24 pd=2.26 ps=2.26
XMNI2 PDH PDN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+     ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPI2 PDH PDN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+     ad=0.58 as=0.58 pd=4.58 ps=4.58

* Local sink gate line, shared by both halves, and its PMOS gate line PG
* held at VDD in power-down
Xline VDD VSS NB NS ST PG tia_sink_line
XMPG  PG PDN VDD VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
+     ad=0.12 as=0.12 pd=1.42 ps=1.42

* Halves
Xsig  VDD VSS NS IN  OUTP GP GP ST PDH VDD rgc_half
Xdum  VDD VSS NS IND OUTN GN GN ST PDH VDD rgc_half

* Wire estimates, LB-LG straps
CwGP  GP VSS 2f
CwGN  GN VSS 2f

* Replica photodiode, 300 fF behind 50 Ohm, bottom plate (c1) on VPD
XRR   IND PDR       sky130_fd_pr__res_generic_po w=2 l=2.02
XCR   PDR VPD       sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1

* Photodiode supply, bypassed while ST is high
XMNS  STB ST VSS VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+     ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPS  STB ST VDD VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+     ad=0.24 as=0.24 pd=2.26 ps=2.26
Xvpd  VDD VSS VPD STB vpd_filter

.ends tia
