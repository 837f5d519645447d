// d_cosim wrapper for bacwin_seq, one input vector and one output vector
//
// d_cosim index 0 is the most significant bit of each vector:
//
//   index  0    1      2       3         4    5    6    7
//   in     CLK  RST_N  ENABLE  GAIN_LOW  CC3  CC2  CC1  CC0
//   bit    7    6      5       4         3    2    1    0
//
//   index  0        1            2      3        4
//   out    BIAS_ON  FAST_CHARGE  READY  CLAMP_N  STEP_ON
//   bit    4        3            2      1        0

module bacwin_seq_cosim (
    input  logic [7:0] digital_in,
    output logic [4:0] digital_out
);

    bacwin_seq sequencer (
        .CLK           (digital_in[7]),
        .RST_N         (digital_in[6]),
        .ENABLE        (digital_in[5]),
        .GAIN_LOW      (digital_in[4]),
        .CHARGE_CYCLES (digital_in[3:0]),
        .BIAS_ON       (digital_out[4]),
        .FAST_CHARGE   (digital_out[3]),
        .READY         (digital_out[2]),
        .CLAMP_N       (digital_out[1]),
        .STEP_ON       (digital_out[0])
    );

endmodule
