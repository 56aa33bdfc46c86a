export DESIGN_NAME = tcam_prienc
export PLATFORM    = sky130hd

DESIGN_ROOT := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_ROOT := $(abspath $(DESIGN_ROOT)/../..)

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/tcam_prienc.sv
export SDC_FILE      = $(DESIGN_ROOT)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The machine is shared with the ngspice benches
export NUM_CORES ?= 2

# FLOORPLAN
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# Only the outputs get port buffers. MATCH comes straight from the slices'
# output buffers, and the slice bench judges it at the setup of a bare D pin,
# which an input buffer (0.33 ns at slow) would overrun.
export BUFFER_PORTS_ARGS = -outputs

# CORNERS
KIT_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# TIMING REPAIR
# The stock repair after the tree is skipped and run again from post_cts.tcl,
# once the constraints are read with the built tree. SDC_FILE is unset by then,
# so the path travels under a name of our own.
export HOLD_SLACK_MARGIN      = 0.05
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(DESIGN_ROOT)/post_cts.tcl
export TCAM_PRIENC_SDC        = $(SDC_FILE)
