# rx_core on sky130hd through the stock OpenROAD flow
export DESIGN_NAME     = rx_core
export DESIGN_NICKNAME = rx_core
export PLATFORM        = sky130hd

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export VERILOG_FILES = $(addprefix $(PROJECT_DIR)/rtl/,rx_reset_sync.sv rx_word.sv rx_prbs7.sv rx_offset_cal.sv \
	rx_level.sv rx_cdr_votes.sv rx_cdr_filter.sv rx_cdr_coast.sv rx_pi_walker.sv rx_cdr_stats.sv rx_cdr.sv \
	rx_seq.sv rx_regs.sv rx_core.sv)
export SDC_FILE = $(FLOW_DIR)/constraint.sdc


# synthesis
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS         = -noabc
export SYNTH_HIERARCHICAL = 0
# ABC maps the small adders and counters from gates; the platform's full adder cells are slow at the slow corner
export ADDER_MAP_FILE =

# corners: the library's own slow and fast
SC_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Synthesis maps with the slow library, where the setup slack is smallest: with the platform's typical one, ABC
# took OR gates and ripple carries that are fast at typical and about three times slower at slow. With corners
# set, the later steps load each corner's own library, so the override reaches synthesis only. ABC's delay
# target is the 4 ns period less the flip-flops' own delays at slow and the 0.3 ns of margin that we aim for.
override export LIB_FILES = $(SLOW_LIB_FILES)
export ABC_CLOCK_PERIOD_IN_PS = 2400

# The platform's cell GDS draws these four with a poly contact that Magic's full deck flags (licon.8a). The kit's
# own GDS of them is clean, but the flow streams the platform's.
export DONT_USE_CELLS += sky130_fd_sc_hd__a2111oi_0 sky130_fd_sc_hd__buf_16 \
	sky130_fd_sc_hd__clkdlybuf4s15_1 sky130_fd_sc_hd__clkdlybuf4s18_1

# A majority gate takes 0.7 to 0.8 ns at slow, and ABC chains them into carries
export DONT_USE_CELLS += sky130_fd_sc_hd__maj3_1 sky130_fd_sc_hd__maj3_2 sky130_fd_sc_hd__maj3_4

# Three and four PMOS in series make these the slowest gates at slow, up to 1.1 ns for one OR4 and 0.95 ns for
# an o41a_1 (an OR4 into an AND) in the window's control
export DONT_USE_CELLS += $(foreach cell,or3 or3b or4 or4b or4bb nor4 nor4b nor4bb o41a o41ai,\
	$(foreach size,1 2 4,sky130_fd_sc_hd__$(cell)_$(size)))

# The port buffers took delay cells, half a nanosecond in front of the logic that the deserialiser's inputs
# feed; hold is repaired with the dlygate cells
export DONT_USE_CELLS += $(foreach delay,15 18 25 50,$(foreach size,1 2,sky130_fd_sc_hd__clkdlybuf4s$(delay)_$(size)))

# The set flip-flops' clock to output is 0.3 ns longer than the reset one's at slow. Registers that reset to 1
# take the reset one between two inverters, which ABC folds into the logic around them.
export DONT_USE_CELLS += sky130_fd_sc_hd__dfstp_1 sky130_fd_sc_hd__dfstp_2 sky130_fd_sc_hd__dfstp_4 \
	sky130_fd_sc_hd__dfsbp_1 sky130_fd_sc_hd__dfsbp_2 sky130_fd_sc_hd__dfbbp_1 sky130_fd_sc_hd__dfbbn_1 \
	sky130_fd_sc_hd__dfbbn_2

# The AOI with three AND pairs has six li1 inputs about 0.48 um apart in one row. The CDR window's one-hot selects
# took it in rows, and every region of the last violations of detailed routing held one (design notes, Logic
# layout); synthesis maps that logic to other cells (no a222oi in the netlist, 137 a22oi_1).
export DONT_USE_CELLS += sky130_fd_sc_hd__a222oi_1

# floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60
# One site of room beside each cell, in global and in detailed placement, for the router's access to the pins of
# neighbouring cells
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Global routing gives met1 60 % of its tracks instead of the platform's 80 %, so that fewer signal routes run on
# met1 over the cells' li1 pins, where the detailed router's first pass left most of its shorts. Placement keeps
# the platform's setting.
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/global_route_layers.tcl

# timing repair
# Hold is repaired to 0.08 ns rather than 0.1 ns: the fewer delay cells on the slow paths gave the routed logic with
# the DCOC waits +0.013 ns of setup at slow against -0.0009 ns (doc/attempts/flow_setup_slack.md, ninth round)
export HOLD_SLACK_MARGIN  = 0.08
export SETUP_SLACK_MARGIN = 0.05
export TNS_END_PERCENT    = 100

export NUM_CORES ?= 4
