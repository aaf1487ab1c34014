# ============================================================================
# timing.tcl            Routed timing of offset_cal at one corner
# ============================================================================

foreach name {ODB_FILE SDC_FILE LIB_FILE RCX_RULES SPEF_FILE REPORT_DIR CORNER} {
  if { ![info exists ::env($name)] || $::env($name) eq "" } {
    puts stderr "timing.tcl: $name is not set"
    exit 1
  }
}
set corner $::env(CORNER)
set reports $::env(REPORT_DIR)

# Design and parasitics
read_liberty $::env(LIB_FILE)
read_db $::env(ODB_FILE)
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]

extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $::env(SPEF_FILE)
read_spef $::env(SPEF_FILE)

# Derate, set again so that the figures carry it whatever the SDC holds
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -net_delay  1.05

# Reports
report_worst_slack -max -digits 4 > $reports/$corner.setup.rpt
report_worst_slack -min -digits 4 > $reports/$corner.hold.rpt
report_checks -path_delay max -to [get_ports {code[*]}] -format end \
  -group_path_count 100 -digits 4 > $reports/$corner.code.rpt

report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} \
  -digits 4 > $reports/$corner.max_paths.rpt
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} \
  -digits 4 > $reports/$corner.min_paths.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators \
  > $reports/$corner.electrical.rpt
report_parasitic_annotation -report_unannotated > $reports/$corner.parasitics.rpt
check_setup -verbose > $reports/$corner.check_setup.rpt
