* ============================================================================
* trim_dac.spice        6-bit current-steering trim DAC
* ============================================================================

.subckt trim_dac VDD VSS PB CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 DONE OUT

* ----------------------------------------------------------------------------
* Input inverters
* ----------------------------------------------------------------------------
* Each input drives two inverters in series. The pull-downs are four times
* stronger than the pull-ups, so a switch gate falls before its partner rises
* and a group is not left without a path (make before break).
xmn_code0_a  code0_n CODE0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_code0_a  code0_n CODE0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmn_code0_b  code0_p code0_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_code0_b  code0_p code0_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

xmn_code1_a  code1_n CODE1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_code1_a  code1_n CODE1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmn_code1_b  code1_p code1_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_code1_b  code1_p code1_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

xmn_code2_a  code2_n CODE2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_code2_a  code2_n CODE2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmn_code2_b  code2_p code2_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_code2_b  code2_p code2_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

xmn_code3_a  code3_n CODE3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_code3_a  code3_n CODE3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmn_code3_b  code3_p code3_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_code3_b  code3_p code3_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

xmn_code4_a  code4_n CODE4 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_code4_a  code4_n CODE4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmn_code4_b  code4_p code4_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_code4_b  code4_p code4_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

xmn_code5_a  code5_n CODE5 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_code5_a  code5_n CODE5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmn_code5_b  code5_p code5_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_code5_b  code5_p code5_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

xmn_done_a  done_n DONE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_done_a  done_n DONE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmn_done_b  done_p done_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_done_b  done_p done_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Unit sources, 0.25 uA each
* ----------------------------------------------------------------------------
* W 0.75 L 15 at gm/ID 5.0 (tt) for matching. The unit area sets the DNL at
* the 31 to 32 carry, 0.072 and 0.080 LSB sigma in two 30-sample mismatch
* runs at tt (3 sigma 0.233 and 0.245 LSB).
* bit 0
xmu0_1   D0 PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08

* bit 1
xmu1_1   D1 PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmu1_2   D1 PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08

* bit 2
xmu2_1   D2 PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmu2_2   D2 PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmu2_3   D2 PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmu2_4   D2 PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08

* bit 3
xmu3_1   D3 PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmu3_2   D3 PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmu3_3   D3 PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmu3_4   D3 PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmu3_5   D3 PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmu3_6   D3 PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmu3_7   D3 PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmu3_8   D3 PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08

* bit 4
xmu4_1   D4 PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmu4_2   D4 PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmu4_3   D4 PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmu4_4   D4 PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmu4_5   D4 PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmu4_6   D4 PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmu4_7   D4 PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmu4_8   D4 PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmu4_9   D4 PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmu4_10  D4 PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmu4_11  D4 PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmu4_12  D4 PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmu4_13  D4 PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmu4_14  D4 PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmu4_15  D4 PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmu4_16  D4 PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08

* bit 5
xmu5_1   D5 PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmu5_2   D5 PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmu5_3   D5 PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmu5_4   D5 PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmu5_5   D5 PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmu5_6   D5 PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmu5_7   D5 PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmu5_8   D5 PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmu5_9   D5 PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmu5_10  D5 PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmu5_11  D5 PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmu5_12  D5 PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmu5_13  D5 PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmu5_14  D5 PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmu5_15  D5 PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmu5_16  D5 PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmu5_17  D5 PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmu5_18  D5 PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmu5_19  D5 PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmu5_20  D5 PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmu5_21  D5 PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmu5_22  D5 PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmu5_23  D5 PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmu5_24  D5 PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmu5_25  D5 PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmu5_26  D5 PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmu5_27  D5 PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmu5_28  D5 PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmu5_29  D5 PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmu5_30  D5 PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmu5_31  D5 PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmu5_32  D5 PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08

* half-LSB source: two units in series
xmh_1     DH1 PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmh_2     DH  PB DH1 VDD sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08

* ----------------------------------------------------------------------------
* Steering switches
* ----------------------------------------------------------------------------
* The conducting switch works as a cascode with its gate at VSS, so D0 to D5
* sit one V_SG above VSS in either state and move only a few mV when a group
* is steered. Widths grow with the group current for the larger groups.
xms0_out  OUT  code0_n D0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xms0_dmp  DUMP code0_p D0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xms1_out  OUT  code1_n D1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xms1_dmp  DUMP code1_p D1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xms2_out  OUT  code2_n D2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xms2_dmp  DUMP code2_p D2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xms3_out  OUT  code3_n D3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xms3_dmp  DUMP code3_p D3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xms4_out  OUT  code4_n D4 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xms4_dmp  DUMP code4_p D4 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xms5_out  OUT  code5_n D5 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xms5_dmp  DUMP code5_p D5 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xmsh_out  OUT  done_n DH VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmsh_dmp  DUMP done_p DH VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Dump
* ----------------------------------------------------------------------------
* NMOS diode, so DUMP sits near the TIA dummy input level (0.60 to 0.75 V
* over the corners, schematic)
xmn_dump  DUMP DUMP VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

.ends trim_dac
