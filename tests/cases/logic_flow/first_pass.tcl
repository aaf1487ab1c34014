# ============================================================================
# first_pass.tcl        Route DRC report after the router's first pass
# ============================================================================

# Run in a folder of flow/run.sh:
#   openroad -no_init -threads 1 -exit first_pass.tcl
read_db results/sky130hd/offset_cal/base/5_1_grt.odb
detailed_route -output_drc route_drc_first_pass.rpt -droute_end_iter 0 -verbose 0
