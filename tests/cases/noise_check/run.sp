noise check case
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include cells.spice
.subckt top VDD VSS IN OUT
Xload VDD OUT VSS sky130_fd_pr__res_high_po w=1.41 l=12
Xstage IN OUT VDD VSS
+ stage
.ends top
Xdut vdd 0 in out top
Rsource in 0 50
.end
