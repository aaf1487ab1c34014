* ============================================================================
* output_buffer.spice        Source-follower output buffer
* ============================================================================

.subckt output_buffer VDD VSS NB INP INN OUTP OUTN PD

* ----------------------------------------------------------------------------
* Followers
* ----------------------------------------------------------------------------
* L = 0.5 for matching. At L = 0.15 the offset sigma was 3.3 mV (10 samples,
* tt). W = 160 um at 2.5 uA/um holds V_GS low enough that the low output of a
* limited bit stays 91 mV above the sinks' V_DSAT at ss_hot, where 100 um at
* 6 uA/um left 37 mV.
xmn_fp    DF  INP OUTP VSS sky130_fd_pr__nfet_01v8 w=160 l=0.5 nf=16 ad=23.2 as=23.2 pd=171.2 ps=171.2
xmn_fn    DF  INN OUTN VSS sky130_fd_pr__nfet_01v8 w=160 l=0.5 nf=16 ad=23.2 as=23.2 pd=171.2 ps=171.2

* ----------------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------------
* In power-down the LA's loads lift INP and INN to VDD, so the followers stay
* on and would leave OUTP and OUTN at whatever level their leakage sets. The
* header cuts the followers' drain and the pull-downs hold both outputs at
* VSS. The header drops 13 mV at the buffer's 0.8 mA, against about 0.7 V of
* V_DS margin on the followers.
xmn_pdi   PDN PD  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmp_pdi   PDN PD  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmn_pdb   PDH PDN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmp_pdb   PDH PDN VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* The header's gate falls through a weak pull-down, so the header turns on
* over about 20 ns when PD falls. Turned on at once, it lifted the followers'
* drains from VSS to VDD in under a nanosecond, and their gate-drain
* capacitance kicked LAP and LAN 0.65 V above VDD at ff_hot. The long device
* that limits the current has its gate on VDD, so that PD's edge does not
* couple into HG through its large gate.
xmn_hg    HG  PDN HGM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmn_hgr   HGM VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmp_hg    HG  PDN VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xmp_head  DF  HG  VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=6.96 pd=46.64 ps=55.97
xmn_clp   OUTP PDH VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmn_cln   OUTN PDH VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Sinks, 0.4 mA each from NB
* ----------------------------------------------------------------------------
* Single fingers of 1 um, each its own device as in the NB diode, so the sink
* current follows the diode over the corners. One device of nf = 60 drifted
* by -6% to +7.6% against it. 0.4 mA still slews 100 fF through a limited
* bit in about 0.15 ns.
xsink_p1  OUTP NB VSS buffer_sink_row
xsink_p2  OUTP NB VSS buffer_sink_row
xsink_p3  OUTP NB VSS buffer_sink_row
xsink_p4  OUTP NB VSS buffer_sink_row

xsink_n1  OUTN NB VSS buffer_sink_row
xsink_n2  OUTN NB VSS buffer_sink_row
xsink_n3  OUTN NB VSS buffer_sink_row
xsink_n4  OUTN NB VSS buffer_sink_row

.ends output_buffer

* ----------------------------------------------------------------------------
* Ten sink fingers
* ----------------------------------------------------------------------------
.subckt buffer_sink_row D G S
xmn1    D G S S sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2    D G S S sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn3    D G S S sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn4    D G S S sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn5    D G S S sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn6    D G S S sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn7    D G S S sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn8    D G S S sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn9    D G S S sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn10   D G S S sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends buffer_sink_row
