# bacwin_seq on sky130hd, for the stock OpenROAD flow (make -C $FLOW_HOME DESIGN_CONFIG=...)

BACWIN_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
BACWIN_ROOT := $(abspath $(BACWIN_FLOW)/..)

export DESIGN_NAME = bacwin_seq
export PLATFORM = sky130hd
export VERILOG_FILES = $(BACWIN_ROOT)/rtl/bacwin_seq.sv
export SDC_FILE = $(BACWIN_FLOW)/bacwin_seq.sdc

# corners and margins
include $(BACWIN_FLOW)/corners.mk
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SEQ_SLOW_LIB)
export FAST_LIB_FILES = $(SEQ_FAST_LIB)
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1

# floorplan
# The design is about 40 cells. A 50 um die still holds one met4 and one met5
# strap of the stock power grid.
export DIE_AREA = 0 0 50 50
export CORE_AREA = 5.52 5.44 44.16 43.52
export PLACE_DENSITY = 0.5
export SKIP_REPORT_METRICS = 1

# Ports are left unbuffered. A buffer would only add leakage in power-down, and
# the resizer sizes the cells behind the outputs for their load.
export DONT_BUFFER_PORTS = 1

# clock tree
# The tree is built on gated_clock alone, with small buffers and no dummy load
# for its nine flops. A tree on CLK would toggle in power-down and would only
# balance the latch of the clock gate, which has half a period to spare.
# gated_clock must stay the output of one AND, or CTS stops with CTS-0056.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -clk_nets gated_clock \
    -buf_list sky130_fd_sc_hd__clkbuf_2 -root_buf sky130_fd_sc_hd__clkbuf_2 -dont_use_dummy_load
