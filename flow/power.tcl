# ============================================================================
# power.tcl             Power of the routed offset_cal in power-down
# ============================================================================

foreach name {ODB_FILE SDC_FILE LIB_FILE SPEF_FILE SUPPLY_V REPORT_FILE} {
  if { ![info exists ::env($name)] || $::env($name) eq "" } {
    puts stderr "power.tcl: $name is not set"
    exit 1
  }
}

# Design and parasitics
read_liberty $::env(LIB_FILE)
read_db $::env(ODB_FILE)
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
read_spef $::env(SPEF_FILE)

# Power-down, CLK still running at the pin
set_case_analysis 1 [get_ports pd]
set_power_activity -input_ports [get_ports {pd rst_n}] -activity 0 -duty 1
set_power_activity -input_ports [get_ports comp] -activity 0 -duty 0

# OpenSTA passes the clock through the gate's arc whatever the enable, so
# the gated clock is set still, which the logic bench checks in Icarus.
set gates [get_cells -filter "ref_name =~ sky130_fd_sc_hd__dlclkp*"]
if { [llength $gates] == 0 } {
  puts stderr "power.tcl: no clock gate in the design"
  exit 1
}
set_power_activity -pins [get_pins -of_objects $gates -filter "direction == output"] \
  -activity 0 -duty 0

# Report
set report [open $::env(REPORT_FILE) w]
puts $report "supply_v $::env(SUPPLY_V)"
close $report
report_power -digits 6 >> $::env(REPORT_FILE)
report_power -instances [get_cells *] -digits 6 > [file rootname $::env(REPORT_FILE)].instances.rpt
