* Sequencer as sky130_fd_sc_hd cells on the macro's supply, from make seq-gates
.include ../build/seq/bacwin_seq_cells.spice

* VSEQ only reads the sequencer's share of i(vdd)
VSEQ vdd seq_vdd 0
XSEQ clk rst_n enable gain_low cc3 cc2 cc1 cc0 bias_on fast_charge ready clamp_n step_on seq_vdd vss
+ bacwin_seq_cells
