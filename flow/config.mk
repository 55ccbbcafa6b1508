FLOW_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
ROOT     := $(abspath $(FLOW_DIR)/..)
KIT_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = omel_ctrl
export PLATFORM    = sky130hd

# SOURCES
export VERILOG_FILES      = $(sort $(wildcard $(ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export OMEL_SDC           = $(FLOW_DIR)/constraint.sdc

# Without -noabc the modulator's adders come out as ripple chains, and its path in the
# synthesised netlist takes 13.8 ns at the slow corner instead of 6.5 ns.
export SYNTH_ARGS = -noabc

# CORNERS
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 55
export PLACE_DENSITY    = 0.65
export IO_CONSTRAINTS   = $(FLOW_DIR)/pins.tcl

# Outputs leave their flop or gate without a port buffer, which would cost the divider
# controls 0.25 ns of their 2.0 ns.
export BUFFER_PORTS_ARGS = -inputs

# TIMING REPAIR
# The repair after the clock tree runs in post_cts.tcl, once the SDC has been read again with
# the tree built, because the register interface's budgets follow the tree's mean arrival.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export SETUP_SLACK_MARGIN     = 0.1
export HOLD_SLACK_MARGIN      = 0.1

export OR_SEED = 7
