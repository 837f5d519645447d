// Reset test of bacwin_seq for a four-state simulator
`timescale 1ns / 1ps

module bacwin_seq_reset;

    // Inputs that start unknown
    logic       clk;
    logic       rst_n;
    logic       enable;
    logic       gain_low;
    logic [3:0] charge_cycles;
    logic [4:0] unknown_start;

    // Inputs that are low from time zero, so RST_N never falls
    logic       zero_clk = 1'b0;
    logic       zero_rst_n = 1'b0;
    logic       zero_enable = 1'b0;
    logic       zero_gain_low = 1'b0;
    logic [4:0] zero_start;

    int unknown_outputs = 0;

    bacwin_seq unknown_dut (
        .CLK           (clk),
        .RST_N         (rst_n),
        .ENABLE        (enable),
        .GAIN_LOW      (gain_low),
        .CHARGE_CYCLES (charge_cycles),
        .BIAS_ON       (unknown_start[4]),
        .FAST_CHARGE   (unknown_start[3]),
        .READY         (unknown_start[2]),
        .CLAMP_N       (unknown_start[1]),
        .STEP_ON       (unknown_start[0])
    );

    bacwin_seq zero_dut (
        .CLK           (zero_clk),
        .RST_N         (zero_rst_n),
        .ENABLE        (zero_enable),
        .GAIN_LOW      (zero_gain_low),
        .CHARGE_CYCLES (4'd6),
        .BIAS_ON       (zero_start[4]),
        .FAST_CHARGE   (zero_start[3]),
        .READY         (zero_start[2]),
        .CLAMP_N       (zero_start[1]),
        .STEP_ON       (zero_start[0])
    );

    task automatic check();
        for (int bit_index = 0; bit_index < 5; bit_index++) begin
            if ($isunknown(unknown_start[bit_index]))
                unknown_outputs++;
            if ($isunknown(zero_start[bit_index]))
                unknown_outputs++;
        end
    endtask

    task automatic clock_cycles(int count);
        repeat (count) begin
            #10 clk = 1'b1;
            zero_clk = 1'b1;
            check();
            #10 clk = 1'b0;
            zero_clk = 1'b0;
            check();
        end
    endtask

    initial begin
        // Reset with every other input and the clock unknown
        #5 rst_n = 1'b0;
        #1 check();

        // Reset with the clock running, ENABLE and GAIN_LOW unknown, then low,
        // then high
        #4 clk = 1'b0;
        clock_cycles(3);
        enable = 1'b0;
        clock_cycles(3);
        gain_low = 1'b0;
        clock_cycles(2);
        enable = 1'b1;
        gain_low = 1'b1;
        charge_cycles = 4'd6;
        zero_enable = 1'b1;
        zero_gain_low = 1'b1;
        clock_cycles(3);

        // Release with ENABLE and GAIN_LOW high, reset again in the middle of
        // the count
        rst_n = 1'b1;
        zero_rst_n = 1'b1;
        clock_cycles(5);
        rst_n = 1'b0;
        zero_rst_n = 1'b0;
        #1 check();
        clock_cycles(3);

        // Release again, change GAIN_LOW after READY and reset in the middle of
        // that change
        rst_n = 1'b1;
        zero_rst_n = 1'b1;
        clock_cycles(10);
        gain_low = 1'b0;
        zero_gain_low = 1'b0;
        clock_cycles(1);
        rst_n = 1'b0;
        zero_rst_n = 1'b0;
        #1 check();
        clock_cycles(3);

        // GAIN_LOW unknown again in reset, then release with ENABLE low
        gain_low = 1'bx;
        clock_cycles(2);
        gain_low = 1'b0;
        enable = 1'b0;
        zero_enable = 1'b0;
        rst_n = 1'b1;
        zero_rst_n = 1'b1;
        clock_cycles(3);

        $display("unknown_outputs = %0d", unknown_outputs);
    end

endmodule
