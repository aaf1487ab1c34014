# ============================================================================
# config.mk             ORFS design configuration of offset_cal
# ============================================================================

OFFSET_CAL_DIR  := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_ROOT    := $(abspath $(OFFSET_CAL_DIR)/../..)
SKY130HD_LIB    := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

export DESIGN_NAME        = offset_cal
export DESIGN_NICKNAME    = offset_cal
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/offset_cal.sv
export SDC_FILE           = $(OFFSET_CAL_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
# The stock flow repairs only the corners it is given, so both extremes of the
# receiver's range are listed. At 1.60 V the cold ss library is slower than the
# hot one, by about 5% on CODE's clock to output, so it stands for ss_cold and
# ss_hot both.

export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES     = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1

# ----------------------------------------------------------------------------
# Clock to output
# ----------------------------------------------------------------------------
# CODE must move within 1.5 ns of the clock at the slow corner. Set flip-flops
# are kept out because they take about 0.5 ns longer from clock to Q than reset
# ones there, so synthesis builds the three set bits of the reset code from
# reset flip-flops and inverters. Outputs get no port buffer.
#
# The clock is distributed by the RTL's own gate and buffer, so CTS is given
# only the port's net, which has the gate as its single sink and is skipped.
# A buffer tree ahead of or behind the gate added 0.4 to 0.8 ns to CODE's
# clock to output.

export DONT_USE_CELLS     = sky130_fd_sc_hd__dfstp_* sky130_fd_sc_hd__dfsbp_* \
                            sky130_fd_sc_hd__dfbbp_* sky130_fd_sc_hd__dfbbn_*
export BUFFER_PORTS_ARGS  = -inputs
export CTS_ARGS           = -clk_nets clk
export PRE_FLOORPLAN_TCL  = $(OFFSET_CAL_DIR)/keep_clock.tcl

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

export DIE_AREA           = 0 0 70 70
export CORE_AREA          = 10 10 60 60
export PLACE_DENSITY      = 0.5
