.subckt toy_cells CLK RST_N S1 S0 OUT TIED VDD VSS
X_1_ S1 S0 VSS VSS VDD VDD _0_ sky130_fd_sc_hd__nand2_1
Xstate_reg_0_ CLK _0_ RST_N VSS VSS VDD VDD state_0_ sky130_fd_sc_hd__dfrtp_1
X_2_ VSS high state_0_ VSS VSS VDD VDD OUT sky130_fd_sc_hd__mux2_1
X_3_ VSS VSS VDD VDD high nc__3__LO sky130_fd_sc_hd__conb_1
XTAP_0 VSS VDD sky130_fd_sc_hd__tapvpwrvgnd_1
XFILLER_0_0 VSS VSS VDD VDD sky130_fd_sc_hd__fill_1
XFILLER_0_1 VSS VSS VDD VDD sky130_fd_sc_hd__decap_3
Vlink0 TIED VDD 0
.ends toy_cells
