# Sequencer through the stock OpenROAD flow

FLOW_HOME ?= /opt/orfs/flow
STA ?= sta
OPENROAD ?= openroad
FLOW_CORES ?= 2

FLOW_WORK := build/flow
FLOW_RESULTS := $(FLOW_WORK)/results/sky130hd/bacwin_seq/base
FLOW_REPORTS := $(FLOW_WORK)/reports/sky130hd/bacwin_seq/base
FLOW_LOGS := $(FLOW_WORK)/logs/sky130hd/bacwin_seq/base
FLOW_NETLIST := $(FLOW_RESULTS)/6_final.v

include flow/corners.mk

.PHONY: seq-flow seq-flow-bench

seq-flow: $(FLOW_NETLIST)

# The flow runs from scratch each time, in its own make without our flags. Its
# image snapshots need a runtime folder for Qt.
$(FLOW_NETLIST): rtl/bacwin_seq.sv flow/config.mk flow/corners.mk flow/bacwin_seq.sdc
	test -d $(FLOW_HOME) || (echo "no OpenROAD flow under $(FLOW_HOME)"; exit 1)
	rm -rf $(FLOW_WORK)
	mkdir -p $(FLOW_WORK) && mkdir -m 700 $(FLOW_WORK)/runtime
	env -u MAKEFLAGS -u MFLAGS -u MAKEOVERRIDES -u MAKELEVEL XDG_RUNTIME_DIR=$(CURDIR)/$(FLOW_WORK)/runtime \
	    make -C $(FLOW_HOME) \
	    DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(CURDIR)/$(FLOW_WORK) \
	    NUM_CORES=$(FLOW_CORES) finish > $(FLOW_WORK)/flow.log 2>&1 \
	    || (tail -40 $(FLOW_WORK)/flow.log; echo "the flow failed, see $(FLOW_WORK)/flow.log"; exit 1)
	test -s $@

# Each Liberty corner and each power state gets its own OpenSTA session.
FLOW_STA = SEQ_RESULTS=$(FLOW_RESULTS) SEQ_SDC=flow/bacwin_seq.sdc $(STA) -no_init -no_splash -exit flow/seq_sta.tcl

seq-flow-bench: $(FLOW_NETLIST)
	SEQ_MODE=timing SEQ_CORNER=slow SEQ_LIB=$(SEQ_SLOW_LIB) $(FLOW_STA)
	SEQ_MODE=timing SEQ_CORNER=fast SEQ_LIB=$(SEQ_FAST_LIB) $(FLOW_STA)
	SEQ_MODE=power_active SEQ_CORNER=typical SEQ_LIB=$(SEQ_TYPICAL_LIB) $(FLOW_STA)
	SEQ_MODE=power_down SEQ_CORNER=typical SEQ_LIB=$(SEQ_TYPICAL_LIB) $(FLOW_STA)
	SEQ_MODE=power_down SEQ_CORNER=leaky SEQ_LIB=$(SEQ_LEAKY_LIB) $(FLOW_STA)
	SEQ_RESULTS=$(FLOW_RESULTS) SEQ_REPORTS=$(FLOW_REPORTS) SEQ_LOGS=$(FLOW_LOGS) \
	    $(OPENROAD) -no_init -no_splash -exit flow/seq_layout.tcl
