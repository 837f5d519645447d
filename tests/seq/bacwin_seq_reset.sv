// Reset test of bacwin_seq for a four-state simulator
`timescale 1ns / 1ps

module bacwin_seq_reset;

    // Inputs that start unknown
    logic       clk;
    logic       rst_n;
    logic       enable;
    logic [3:0] charge_cycles;
    logic [3:0] unknown_start;

    // Inputs that are low from time zero, so RST_N never falls
    logic       zero_clk = 1'b0;
    logic       zero_rst_n = 1'b0;
    logic       zero_enable = 1'b0;
    logic [3:0] zero_start;

    int unknown_outputs = 0;

    bacwin_seq unknown_dut (
        .CLK           (clk),
        .RST_N         (rst_n),
        .ENABLE        (enable),
        .CHARGE_CYCLES (charge_cycles),
        .BIAS_ON       (unknown_start[3]),
        .FAST_CHARGE   (unknown_start[2]),
        .READY         (unknown_start[1]),
        .CLAMP_N       (unknown_start[0])
    );

    bacwin_seq zero_dut (
        .CLK           (zero_clk),
        .RST_N         (zero_rst_n),
        .ENABLE        (zero_enable),
        .CHARGE_CYCLES (4'd6),
        .BIAS_ON       (zero_start[3]),
        .FAST_CHARGE   (zero_start[2]),
        .READY         (zero_start[1]),
        .CLAMP_N       (zero_start[0])
    );

    task automatic check();
        for (int bit_index = 0; bit_index < 4; bit_index++) begin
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

        // Reset with the clock running, ENABLE unknown, then low, then high
        #4 clk = 1'b0;
        clock_cycles(3);
        enable = 1'b0;
        clock_cycles(3);
        enable = 1'b1;
        charge_cycles = 4'd6;
        zero_enable = 1'b1;
        clock_cycles(3);

        // Release with ENABLE high, reset again in the middle of the count
        rst_n = 1'b1;
        zero_rst_n = 1'b1;
        clock_cycles(5);
        rst_n = 1'b0;
        zero_rst_n = 1'b0;
        #1 check();
        clock_cycles(3);

        // Release with ENABLE low
        enable = 1'b0;
        zero_enable = 1'b0;
        rst_n = 1'b1;
        zero_rst_n = 1'b1;
        clock_cycles(3);

        $display("unknown_outputs = %0d", unknown_outputs);
    end

endmodule
