export DESIGN_NAME = et_ctrl
export PLATFORM    = sky130hd

export FLOW_SOURCES  := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(sort $(wildcard $(FLOW_SOURCES)/../rtl/*.sv))
export SDC_FILE      = $(FLOW_SOURCES)/et_ctrl.sdc

# SYNTHESIS
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS = -noabc
export ABC_CLOCK_PERIOD_IN_PS = 13330

# CORNERS
export SKY130_HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# TIMING REPAIR
export HOLD_SLACK_MARGIN = 0.1

# The flow unsets SDC_FILE before the clock tree, and the port budgets must be
# read again once the tree is built, so the SDC travels under its own name.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_SOURCES)/post_cts.tcl
export ET_CTRL_SDC = $(SDC_FILE)
