export DESIGN_NAME = rx_top
export DESIGN_NICKNAME = barso
export PLATFORM = sky130hd

export VERILOG_FILES = $(BARSO_ROOT)/rtl/ring_limit_pkg.sv \
  $(filter-out %/ring_limit_pkg.sv,$(sort $(wildcard $(BARSO_ROOT)/rtl/*.sv)))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(BARSO_ROOT)/flow/constraint.sdc
export BARSO_SDC = $(SDC_FILE)

# corners
# The kit has no slow view at 125 C, so ss_100C_1v60 is taken as the slow
# bound because its supply lies 0.11 V under the slice's 1.71 V, which is
# expected to outweigh the missing 25 C. ff_n40C_1v95 lies beyond the fast end
# at -40 C and 1.89 V.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# The platform maps adders to its full-adder cells, whose ripple carry takes
# about 1 ns a bit at the slow corner. Without the map ABC builds the adders
# from gates against the clock period.
export ADDER_MAP_FILE =

# floorplan
export CORE_UTILIZATION = 50
export PLACE_DENSITY = 0.70
export OR_SEED = 7

# repair
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.3

# clock trees
# Left to itself the tree builder uses clkbuf_16 at every level, and its leaf
# buffers each drove about ten flip-flops. Fewer, smaller leaf buffers draw
# less at 125 MHz.
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_4 sky130_fd_sc_hd__clkbuf_8
export CTS_CLUSTER_SIZE = 30
export CTS_CLUSTER_DIAMETER = 60

# clock and tie hooks
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(BARSO_ROOT)/flow/post_cts.tcl
TIE_PADDING = $(BARSO_ROOT)/flow/tie_padding.tcl
export PRE_DETAIL_PLACE_TCL = $(TIE_PADDING)
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(TIE_PADDING)
export PRE_CTS_TCL = $(TIE_PADDING)
export PRE_GLOBAL_ROUTE_TCL = $(TIE_PADDING)
export PRE_DETAIL_ROUTE_TCL = $(TIE_PADDING)
