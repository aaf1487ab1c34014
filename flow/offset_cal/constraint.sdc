# ============================================================================
# constraint.sdc        Timing constraints of offset_cal
# ============================================================================

current_design offset_cal

set period           10.0
set output_budget    1.5
set decision_late    1.5
set decision_early   0.3
set analog_load      0.004

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

create_clock -name clk -period $period [get_ports clk]
set_input_transition 0.05 [get_ports {clk rst_n pd}]

# ----------------------------------------------------------------------------
# Derate
# ----------------------------------------------------------------------------

set_timing_derate -early -cell_delay 0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -net_delay  1.05

# ----------------------------------------------------------------------------
# Comparator decision
# ----------------------------------------------------------------------------
# The comparator decides on the falling edge of CLK, which it takes from the
# same port. Its decision took 0.39 to 1.04 ns after that edge over the
# corners, and the NAND that drives COMP is about a nand2_2.

set_driving_cell -lib_cell sky130_fd_sc_hd__nand2_2 -pin Y [get_ports comp]
set_input_delay -clock clk -clock_fall -max $decision_late  [get_ports comp]
set_input_delay -clock clk -clock_fall -min $decision_early [get_ports comp]

# ----------------------------------------------------------------------------
# Code, enable and done
# ----------------------------------------------------------------------------
# The eye and offset benches move every output of the logic 1.5 ns after the
# clock edge, so each output is due by then at the slow corner. The load is
# the gate capacitance of the largest input, CODE4 or CODE5 of the trim DAC
# (3.9 fF at tt).

set_output_delay -clock clk -max [expr {$period - $output_budget}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
set_load $analog_load [all_outputs]

# ----------------------------------------------------------------------------
# Asynchronous reset and power-down
# ----------------------------------------------------------------------------
# rst_n and pd come from the host with no relation to CLK. Their input delay
# only keeps every input constrained. Each path, to the clock gate's enable as
# well as to the flip-flops, is bounded by one period instead of a recovery or
# gating check, and the release may fall anywhere in the cycle, so there is no
# removal or hold check.

set_input_delay -clock clk 0.0 [get_ports {rst_n pd}]
set_max_delay $period -ignore_clock_latency -from [get_ports {rst_n pd}]
set_false_path -hold -from [get_ports {rst_n pd}]
