// Hand-written netlist in the form of the flow's final netlist
module toy (CLK,
    RST_N,
    SEL,
    OUT,
    TIED);
 input CLK;
 input RST_N;
 input [1:0] SEL;
 output OUT;
 output TIED;

 wire _0_;
 wire \state[0] ;
 wire high;

 sky130_fd_sc_hd__nand2_1 _1_ (.Y(_0_),
    .B(SEL[0]),
    .A(SEL[1]));
 sky130_fd_sc_hd__dfrtp_1 \state_reg[0]  (.Q(\state[0] ),
    .RESET_B(RST_N),
    .D(_0_),
    .CLK(CLK));
 sky130_fd_sc_hd__mux2_1 _2_ (.X(OUT),
    .S(\state[0] ),
    .A1(high),
    .A0(1'b0));
 /* LO is left open, as the flow leaves an unused output */
 sky130_fd_sc_hd__conb_1 _3_ (.HI(high));
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_0 ();
 sky130_fd_sc_hd__fill_1 FILLER_0_0 ();
 sky130_fd_sc_hd__decap_3 FILLER_0_1 ();
 assign TIED = 1'b1;
endmodule
