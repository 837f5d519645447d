// d_cosim wrapper for bacwin_seq, one input vector and one output vector
//
// d_cosim index 0 is the most significant bit of each vector:
//
//   index  0    1      2       3    4    5    6
//   in     CLK  RST_N  ENABLE  CC3  CC2  CC1  CC0
//   bit    6    5      4       3    2    1    0
//
//   index  0        1            2      3
//   out    BIAS_ON  FAST_CHARGE  READY  CLAMP_N
//   bit    3        2            1      0

module bacwin_seq_cosim (
    input  logic [6:0] digital_in,
    output logic [3:0] digital_out
);

    bacwin_seq sequencer (
        .CLK           (digital_in[6]),
        .RST_N         (digital_in[5]),
        .ENABLE        (digital_in[4]),
        .CHARGE_CYCLES (digital_in[3:0]),
        .BIAS_ON       (digital_out[3]),
        .FAST_CHARGE   (digital_out[2]),
        .READY         (digital_out[1]),
        .CLAMP_N       (digital_out[0])
    );

endmodule
