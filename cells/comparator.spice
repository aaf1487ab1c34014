* ============================================================================
* comparator.spice        Clock-gated comparator, first stage, StrongARM latch
* ============================================================================

.subckt comparator VDD VSS CLK EN INP INN OUT

* ----------------------------------------------------------------------------
* Enable inverters and clock gate
* ----------------------------------------------------------------------------
xmn_en    en_n   EN     VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmp_en    en_n   EN     VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmn_enb   en_b   en_n   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmp_enb   en_b   en_n   VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* evaluate = NOR(CLK, en_n), so CLK is gated by EN at its first gate and
* nothing toggles while EN is low. en_n's PMOS sits at VDD, so the stack's
* middle node is not charged from VDD on each clock while EN is low.
xmn_gc    eval   CLK    VSS    VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_ge    eval   en_n   VSS    VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_ge    gate_m en_n   VDD    VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmp_gc    eval   CLK    gate_m VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* ----------------------------------------------------------------------------
* First stage, powered while EN is high
* ----------------------------------------------------------------------------
* The pair works in moderate inversion, where its offset is close to its
* threshold mismatch. At L = 1 it has the most area for the input capacitance
* in reset.
xmn_fp    pre_n  INP    ptail VSS sky130_fd_pr__nfet_01v8 w=6 l=1 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xmn_fn    pre_p  INN    ptail VSS sky130_fd_pr__nfet_01v8 w=6 l=1 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16

* loads, 23 kOhm
xrl_p     VDD    pre_p  VSS sky130_fd_pr__res_high_po w=1 l=70
xrl_n     VDD    pre_n  VSS sky130_fd_pr__res_high_po w=1 l=70

* The tail is a poly resistor rather than a mirror, because the cell has no
* bias line. The load drop and the gain then follow the ratio of two poly
* resistors.
xrt       ptail  pt_sw  VSS sky130_fd_pr__res_high_po w=1 l=60
xmn_fsw   pt_sw  en_b   VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ptail is held at VDD while EN is low, so the pair is cut off with a defined
* source level and loads the inputs least.
xmp_fh    ptail  en_b   VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Gate capacitors on the outputs halve the StrongARM's kickback, which
* otherwise lifts pre_p and pre_n 0.2 V above VDD when the latch resets.
xmn_cp    VSS    pre_p  VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_cn    VSS    pre_n  VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* StrongARM latch
* ----------------------------------------------------------------------------
* tail sized for the decision time at ss_hot
xmn_tail  tail   eval   VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* The first stage's gain divides this pair's offset. The pair is kept small,
* because its gate charge kicks pre_p and pre_n at every clock edge.
xmn_inp   da     pre_p  tail VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmn_inn   db     pre_n  tail VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* NMOS latch at L = 0.3 for matching and PMOS latch at L = 0.15 for its lower
* Vt. With both at L = 0.3, xa and xb hung near 0.8 V at ss_cold (1.62 V) with
* the PMOS pair off, and the decision took 1.34 ns.
xmn_xa    xa     xb     da  VSS sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmn_xb    xb     xa     db  VSS sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmp_xa    xa     xb     VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_xb    xb     xa     VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Only xa and xb are precharged. da and db reset through the NMOS latch to a
* threshold below VDD, because a precharge to VDD let the evaluate edge lift
* them 0.26 V above VDD at ff_cold.
xmp_pxa   xa     eval   VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_pxb   xb     eval   VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Latch buffers
* ----------------------------------------------------------------------------
* The SR latch loads its two inputs unequally in each state, so a pair of
* inverters isolates xa and xb from it and keeps the StrongARM free of memory.
xmn_ba1   xa_n   xa     VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmp_ba1   xa_n   xa     VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmn_ba2   sa     xa_n   VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmp_ba2   sa     xa_n   VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xmn_bb1   xb_n   xb     VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmp_bb1   xb_n   xb     VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmn_bb2   sb     xb_n   VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmp_bb2   sb     xb_n   VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* ----------------------------------------------------------------------------
* NAND SR latch and output
* ----------------------------------------------------------------------------
xmn_qa1   q      sa     qa_m VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xmn_qa2   qa_m   q_b    VSS  VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xmp_qa1   q      sa     VDD  VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xmp_qa2   q      q_b    VDD  VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xmn_qb1   q_b    sb     qb_m VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xmn_qb2   qb_m   q      VSS  VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xmp_qb1   q_b    sb     VDD  VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xmp_qb2   q_b    q      VDD  VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* OUT = NAND(sa, q_b) equals q, and rises one gate after sa instead of two.
* The dummy gate mirrors its load on sb and q.
xmn_out1  OUT    sa     out_m VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.5 ps=7.5
xmn_out2  out_m  q_b    VSS   VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.5 ps=7.5
xmp_out1  OUT    sa     VDD   VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xmp_out2  OUT    q_b    VDD   VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xmn_dum1  dum    sb     dum_m VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.5 ps=7.5
xmn_dum2  dum_m  q      VSS   VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.5 ps=7.5
xmp_dum1  dum    sb     VDD   VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xmp_dum2  dum    q      VDD   VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1

.ends comparator
