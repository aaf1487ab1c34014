* ============================================================================
* trim_dac.spice        6-bit segmented current-steering trim DAC
* ============================================================================

.subckt trim_dac VDD VSS VQ PB PD CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 DONE OUT

* ----------------------------------------------------------------------------
* Input inverters
* ----------------------------------------------------------------------------
* Each input drives two inverters in series. The pull-downs are four times
* stronger than the pull-ups, so a switch gate falls before its partner rises
* and a group is not left without a path (make before break). Every PMOS of
* the cell, wells included, runs from the bias block's quiet rail VQ, so
* that no junction or off-gate level on OUT carries the supply.
xmn_code0_a  code0_n CODE0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_code0_a  code0_n CODE0 VQ VQ sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmn_code0_b  code0_p code0_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_code0_b  code0_p code0_n VQ VQ sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

xmn_code1_a  code1_n CODE1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_code1_a  code1_n CODE1 VQ VQ sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmn_code1_b  code1_p code1_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_code1_b  code1_p code1_n VQ VQ sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

xmn_code2_a  code2_n CODE2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_code2_a  code2_n CODE2 VQ VQ sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmn_code2_b  code2_p code2_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_code2_b  code2_p code2_n VQ VQ sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

xmn_code3_a  code3_n CODE3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_code3_a  code3_n CODE3 VQ VQ sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmn_code3_b  code3_p code3_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_code3_b  code3_p code3_n VQ VQ sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

xmn_code4_a  code4_n CODE4 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_code4_a  code4_n CODE4 VQ VQ sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmn_code4_b  code4_p code4_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_code4_b  code4_p code4_n VQ VQ sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

xmn_code5_a  code5_n CODE5 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_code5_a  code5_n CODE5 VQ VQ sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmn_code5_b  code5_p code5_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_code5_b  code5_p code5_n VQ VQ sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

xmn_done_a  done_n DONE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_done_a  done_n DONE VQ VQ sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmn_done_b  done_p done_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_done_b  done_p done_n VQ VQ sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Segment decoding
* ----------------------------------------------------------------------------
* Segment 1 is on for CODE4 or CODE5. Its OUT switch is driven by a NOR of
* the pins, at the depth of the first inverters, and its dump switch by a NAND
* at the depth of the second, so it keeps the make before break order of the
* binary groups. It must not be handed between two parallel switches at the
* 31 to 32 carry, because the step that this puts on DS1 reaches OUT as a
* slow tail.
xmn_seg1_na  seg1_n  CODE4   VSS     VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_seg1_nb  seg1_n  CODE5   VSS     VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_seg1_na  seg1_nm CODE4   VQ      VQ sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmp_seg1_nb  seg1_n  CODE5   seg1_nm VQ sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

xmn_seg1_pa  seg1_pm code4_n VSS     VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_seg1_pb  seg1_p  code5_n seg1_pm VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_seg1_pa  seg1_p  code4_n VQ      VQ sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmp_seg1_pb  seg1_p  code5_n VQ      VQ sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Unit sources, 0.25 uA each
* ----------------------------------------------------------------------------
* Every unit mirrors the 21 PB reference units of the bias block and must keep
* their geometry (W 0.75 L 15), or the LSB moves with the corner. The four low
* bits are binary groups, and the two high bits switch three segments of 16
* units that are on from codes 16, 32 and 48. The 31 to 32 carry then swaps
* 15 units for 16 rather than 31 for 32, which cuts the DNL sigma there by a
* factor of 0.7 without more gate area on PB.

* bit 0
xmu0_1   D0  PB VQ VQ sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08

* bit 1
xmu1_1   D1  PB VQ VQ sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmu1_2   D1  PB VQ VQ sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08

* bit 2
xmu2_1   D2  PB VQ VQ sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmu2_2   D2  PB VQ VQ sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmu2_3   D2  PB VQ VQ sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmu2_4   D2  PB VQ VQ sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08

* bit 3
xmu3_1   D3  PB VQ VQ sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmu3_2   D3  PB VQ VQ sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmu3_3   D3  PB VQ VQ sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmu3_4   D3  PB VQ VQ sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmu3_5   D3  PB VQ VQ sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmu3_6   D3  PB VQ VQ sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmu3_7   D3  PB VQ VQ sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmu3_8   D3  PB VQ VQ sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08

* segment 1
xmus1_1  DS1 PB VQ VQ sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmus1_2  DS1 PB VQ VQ sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmus1_3  DS1 PB VQ VQ sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmus1_4  DS1 PB VQ VQ sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmus1_5  DS1 PB VQ VQ sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmus1_6  DS1 PB VQ VQ sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmus1_7  DS1 PB VQ VQ sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmus1_8  DS1 PB VQ VQ sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmus1_9  DS1 PB VQ VQ sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmus1_10 DS1 PB VQ VQ sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmus1_11 DS1 PB VQ VQ sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmus1_12 DS1 PB VQ VQ sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmus1_13 DS1 PB VQ VQ sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmus1_14 DS1 PB VQ VQ sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmus1_15 DS1 PB VQ VQ sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmus1_16 DS1 PB VQ VQ sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08

* segment 2
xmus2_1  DS2 PB VQ VQ sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmus2_2  DS2 PB VQ VQ sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmus2_3  DS2 PB VQ VQ sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmus2_4  DS2 PB VQ VQ sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmus2_5  DS2 PB VQ VQ sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmus2_6  DS2 PB VQ VQ sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmus2_7  DS2 PB VQ VQ sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmus2_8  DS2 PB VQ VQ sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmus2_9  DS2 PB VQ VQ sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmus2_10 DS2 PB VQ VQ sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmus2_11 DS2 PB VQ VQ sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmus2_12 DS2 PB VQ VQ sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmus2_13 DS2 PB VQ VQ sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmus2_14 DS2 PB VQ VQ sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmus2_15 DS2 PB VQ VQ sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmus2_16 DS2 PB VQ VQ sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08

* segment 3
xmus3_1  DS3 PB VQ VQ sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmus3_2  DS3 PB VQ VQ sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmus3_3  DS3 PB VQ VQ sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmus3_4  DS3 PB VQ VQ sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmus3_5  DS3 PB VQ VQ sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmus3_6  DS3 PB VQ VQ sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmus3_7  DS3 PB VQ VQ sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmus3_8  DS3 PB VQ VQ sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmus3_9  DS3 PB VQ VQ sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmus3_10 DS3 PB VQ VQ sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmus3_11 DS3 PB VQ VQ sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmus3_12 DS3 PB VQ VQ sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmus3_13 DS3 PB VQ VQ sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmus3_14 DS3 PB VQ VQ sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmus3_15 DS3 PB VQ VQ sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmus3_16 DS3 PB VQ VQ sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08

* half-LSB source: two units in series
xmh_1     DH1 PB VQ VQ sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xmh_2     DH  PB DH1 VQ sky130_fd_pr__pfet_01v8 w=0.75 l=15 ad=0.218 as=0.218 pd=2.08 ps=2.08

* ----------------------------------------------------------------------------
* Steering switches
* ----------------------------------------------------------------------------
* The conducting switch works as a cascode with its gate at VSS, so every
* group node sits one V_SG above VSS in either state and moves only a few mV
* when the group is steered. Widths grow with the current for the segments.
xms0_out  OUT  code0_n D0 VQ sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xms0_dmp  DUMP code0_p D0 VQ sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xms1_out  OUT  code1_n D1 VQ sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xms1_dmp  DUMP code1_p D1 VQ sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xms2_out  OUT  code2_n D2 VQ sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xms2_dmp  DUMP code2_p D2 VQ sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xms3_out  OUT  code3_n D3 VQ sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xms3_dmp  DUMP code3_p D3 VQ sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

xmss1_out  OUT   seg1_n  DS1   VQ sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmss1_dmp  DUMP  seg1_p  DS1   VQ sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmss2_out  OUT   code5_n DS2   VQ sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmss2_dmp  DUMP  code5_p DS2   VQ sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* Segment 3 is steered by its switches alone, a series pair to OUT and a
* parallel pair to the dump. The series devices are twice as wide, so the
* segment carries its 4 uA at the V_SG of the others.
xmss3_out4 OUT   code4_n DS3M  VQ sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xmss3_out5 DS3M  code5_n DS3   VQ sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xmss3_dmp4 DUMP  code4_p DS3   VQ sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmss3_dmp5 DUMP  code5_p DS3   VQ sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

xmsh_out  OUT  done_n DH VQ sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmsh_dmp  DUMP done_p DH VQ sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------------
* PB sits at VQ in power-down and every unit is off, so each group node is
* pulled to VSS, which gives it a level with no current from the supply. The
* pull-downs use L = 1 to keep their leakage out of the LSB, and the wider
* ones sit on the larger groups. DS3M keeps the narrowest, because more
* capacitance there slows the 31 to 32 step.
* pd_h falls slowly (about 60 ns) after PD, so the group nodes stay held while
* the kick pulls PB down. Released at once, the units' gate charge took them
* to -0.85 V.
xmn_pdi   pd_n PD   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmp_pdi   pd_n PD   VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmn_pdb   pd_h pd_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmp_pdb   pd_h pd_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmc_pdh   VSS  pd_h VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=6 ad=1.45 as=1.45 pd=10.58 ps=10.58

xmn_sd0   D0   pd_h VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42
xmn_sd1   D1   pd_h VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42
xmn_sd2   D2   pd_h VSS VSS sky130_fd_pr__nfet_01v8 w=1    l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_sd3   D3   pd_h VSS VSS sky130_fd_pr__nfet_01v8 w=2    l=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_sds1  DS1  pd_h VSS VSS sky130_fd_pr__nfet_01v8 w=2    l=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_sds2  DS2  pd_h VSS VSS sky130_fd_pr__nfet_01v8 w=2    l=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_sds3  DS3  pd_h VSS VSS sky130_fd_pr__nfet_01v8 w=2    l=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_sds3m DS3M pd_h VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42
xmn_sdh   DH   pd_h VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42
xmn_sdump DUMP pd_h VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42

* DH1 is held at VQ instead, near its level in operation, because the series
* unit's channel forms from DH1 as PB falls and drew DH to -0.39 V when DH1
* was released from VSS. pd_r is pd_h inverted, so DH1 is let go with the rest.
xmn_pdr   pd_r pd_h VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmp_pdr   pd_r pd_h VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmp_sdh1  DH1  pd_r VQ  VQ  sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Dump
* ----------------------------------------------------------------------------
* NMOS diode, so DUMP sits near the TIA dummy input level (0.60 to 0.75 V
* over the corners, schematic)
xmn_dump  DUMP DUMP VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

.ends trim_dac
