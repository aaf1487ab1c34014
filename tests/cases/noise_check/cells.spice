* cells of the noise check case
.subckt stage IN OUT VDD VSS
X37 OUT mid VSS sky130_fd_pr__res_high_po_1p41 l=24
XRR mid IN sky130_fd_pr__res_generic_po w=2 l=2.02
XM1 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends stage
