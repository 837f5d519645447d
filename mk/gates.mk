# Sequencer on the kit's cell netlists, from the flow's gate-level netlist

SEQ_CELLS_NETLIST := build/seq/bacwin_seq_cells.spice
SEQ_CELL_KIT := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
SEQ_CELL_PORTS := CLK RST_N ENABLE GAIN_LOW 'CC3=CHARGE_CYCLES[3]' 'CC2=CHARGE_CYCLES[2]' \
    'CC1=CHARGE_CYCLES[1]' 'CC0=CHARGE_CYCLES[0]' BIAS_ON FAST_CHARGE READY CLAMP_N STEP_ON

.PHONY: seq-gates

seq-gates: $(SEQ_CELLS_NETLIST)

# The ports follow benches/bacwin_seq.spice, so the wake bench can take either model.
build/seq/bacwin_seq_cells.spice: build/flow/results/sky130hd/bacwin_seq/base/6_final.v benches/seq_netlist.py | $(PYTHON_ENV)
	$(PYTHON) benches/seq_netlist.py $< $@ --top bacwin_seq --name bacwin_seq_cells \
	    --spice $(SEQ_CELL_KIT)/spice/sky130_fd_sc_hd.spice \
	    --liberty $(SEQ_CELL_KIT)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib \
	    --ports $(SEQ_CELL_PORTS)
