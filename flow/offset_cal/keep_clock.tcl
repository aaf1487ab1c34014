# ============================================================================
# keep_clock.tcl        Keeps the RTL's clock gate and buffer
# ============================================================================

# The flow removes buffers before placement and would merge the control
# flip-flops' clock buffer into the gate's net.
set_dont_touch [get_cells {clock_gate control_buffer}]
