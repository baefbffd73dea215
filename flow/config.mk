# rx_core on sky130hd through the stock OpenROAD flow
export DESIGN_NAME     = rx_core
export DESIGN_NICKNAME = rx_core
export PLATFORM        = sky130hd

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export VERILOG_FILES = $(addprefix $(PROJECT_DIR)/rtl/,rx_reset_sync.sv rx_word.sv rx_prbs7.sv rx_offset_cal.sv \
	rx_level.sv rx_cdr.sv rx_seq.sv rx_regs.sv rx_core.sv)
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# synthesis
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS         = -noabc
export SYNTH_HIERARCHICAL = 0

# corners: the library's own slow and fast
SC_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# The platform's cell GDS draws these four with a poly contact that Magic's full deck flags (licon.8a). The kit's
# own GDS of them is clean, but the flow streams the platform's.
export DONT_USE_CELLS += sky130_fd_sc_hd__a2111oi_0 sky130_fd_sc_hd__buf_16 \
	sky130_fd_sc_hd__clkdlybuf4s15_1 sky130_fd_sc_hd__clkdlybuf4s18_1

# floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# timing repair
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.05
export TNS_END_PERCENT    = 100

export NUM_CORES ?= 2
