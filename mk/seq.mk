# Sequencer logic: d_cosim model, testbench and reset test

NGSPICE ?= ngspice
VERILATOR ?= verilator
IVERILOG ?= iverilog
VVP ?= vvp

SEQ_BUILD := build/seq
SEQ_RTL := rtl/bacwin_seq.sv
SEQ_COSIM_RTL := rtl/bacwin_seq_cosim.sv
SEQ_MODEL := $(SEQ_BUILD)/bacwin_seq.so
SEQ_BENCH_DIR := tests/seq

.PHONY: seq seq-test seq-bench seq-reset

seq: $(SEQ_MODEL)

# vlnggen names its library after the first argument ending in .v, so the
# wrapper is linked in as bacwin_seq_cosim.v (Verilator reads it as SystemVerilog).
# vlnggen exits with status 0 even when Verilator fails, so the result is
# tested. It runs three levels below the root, hence the fixed build folder.
$(SEQ_MODEL): $(SEQ_RTL) $(SEQ_COSIM_RTL)
	rm -rf $(SEQ_BUILD)/cosim $@
	mkdir -p $(SEQ_BUILD)/cosim
	ln -s ../../../$(SEQ_COSIM_RTL) $(SEQ_BUILD)/cosim/bacwin_seq_cosim.v
	cd $(SEQ_BUILD)/cosim && $(NGSPICE) vlnggen -- -j 1 -Wall \
	    --top-module bacwin_seq_cosim bacwin_seq_cosim.v ../../../$(SEQ_RTL) \
	    > vlnggen.log 2>&1 || (cat vlnggen.log; exit 1)
	test -f $(SEQ_BUILD)/cosim/bacwin_seq_cosim.so || (cat $(SEQ_BUILD)/cosim/vlnggen.log; exit 1)
	mv $(SEQ_BUILD)/cosim/bacwin_seq_cosim.so $@

# The bench and the reset test print their counts and exit 0 when a check fails,
# so that signoff judges the figure; make test reads the counts here.
seq-test: seq-bench seq-reset
	grep -qx 'failures = 0' $(SEQ_BUILD)/bench.log
	grep -qx 'unknown_outputs = 0' $(SEQ_BUILD)/reset.log

seq-bench:
	mkdir -p $(SEQ_BUILD)/bench
	$(VERILATOR) --binary --timing --no-sched-zero-delay -j 1 \
	    --Mdir $(SEQ_BUILD)/bench --top-module bacwin_seq_tb -o bacwin_seq_tb \
	    $(SEQ_BENCH_DIR)/bacwin_seq_tb.sv $(SEQ_RTL) > $(SEQ_BUILD)/bench/build.log 2>&1 \
	    || (cat $(SEQ_BUILD)/bench/build.log; exit 1)
	$(SEQ_BUILD)/bench/bacwin_seq_tb +verilator+quiet > $(SEQ_BUILD)/bench.log; \
	    status=$$?; cat $(SEQ_BUILD)/bench.log; test $$status -eq 0

seq-reset:
	mkdir -p $(SEQ_BUILD)/reset
	$(IVERILOG) -g2012 -Wall -Wno-timescale -o $(SEQ_BUILD)/reset/bacwin_seq_reset.vvp \
	    -s bacwin_seq_reset $(SEQ_BENCH_DIR)/bacwin_seq_reset.sv $(SEQ_RTL)
	$(VVP) -n $(SEQ_BUILD)/reset/bacwin_seq_reset.vvp > $(SEQ_BUILD)/reset.log; \
	    status=$$?; cat $(SEQ_BUILD)/reset.log; test $$status -eq 0
