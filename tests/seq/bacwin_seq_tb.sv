// Self-checking testbench of bacwin_seq against a clock-edge count model
`timescale 1ns / 1ps

module bacwin_seq_tb;

    localparam real PERIOD = 20.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       enable = 1'b0;
    logic [3:0] charge_cycles = 4'd7;
    logic       bias_on;
    logic       fast_charge;
    logic       ready;
    logic       clamp_n;

    int    failures = 0;
    int    checks = 0;
    string scenario = "power-on";

    bacwin_seq dut (
        .CLK           (clk),
        .RST_N         (rst_n),
        .ENABLE        (enable),
        .CHARGE_CYCLES (charge_cycles),
        .BIAS_ON       (bias_on),
        .FAST_CHARGE   (fast_charge),
        .READY         (ready),
        .CLAMP_N       (clamp_n)
    );

    // The clock stops at the end so that the simulation ends without $finish,
    // which keeps the last two lines of the log to the results.
    logic running = 1'b1;

    initial
        while (running)
            #(PERIOD / 2) clk = ~clk;

    // Reference model
    // edges counts the rising CLK edges since ENABLE & RST_N last rose.
    logic run;
    int   edges = 0;

    assign run = enable & rst_n;

    always @(posedge clk or negedge run) begin
        if (!run)
            edges <= 0;
        else if (edges < 40)
            edges <= edges + 1;
    end

    function automatic logic [3:0] expected_outputs();
        int count = int'(charge_cycles);
        logic on = run && edges >= 2;
        return {on, on && edges < 2 + count, on && edges >= 2 + count, on};
    endfunction

    int gated_pulses = 0;
    int gated_pulses_seen = 0;

    always @(posedge dut.gated_clock) gated_pulses++;

    task automatic report(string what, logic [3:0] actual, logic [3:0] expected);
        failures++;
        if (failures <= 20)
            $display("mismatch in %s (%s) at %0t ps, edge %0d, charge cycles %0d: got %b, expected %b",
                     scenario, what, $time, edges, charge_cycles, actual, expected);
    endtask

    task automatic check_outputs(string what);
        logic [3:0] actual = {bias_on, fast_charge, ready, clamp_n};
        logic [3:0] expected = expected_outputs();
        checks++;
        if (actual !== expected)
            report(what, actual, expected);
    endtask

    task automatic check_clock_gate(logic expected);
        logic pulsed = (gated_pulses == gated_pulses_seen + 1);
        if (gated_pulses == gated_pulses_seen)
            pulsed = 1'b0;
        else if (!pulsed)
            pulsed = 1'bx;
        gated_pulses_seen = gated_pulses;
        checks++;
        if (pulsed !== expected)
            report("gated clock", {3'b000, pulsed}, {3'b000, expected});
    endtask

    // Every clock edge
    // The gated clock must pulse on edges 1 to 2 + CHARGE_CYCLES only. edges
    // still holds the count before this edge here.
    logic pulse_due;

    always @(posedge clk) begin
        pulse_due = run && edges < 2 + int'(charge_cycles);
        #1;
        check_outputs("after rising edge");
        check_clock_gate(pulse_due);
    end

    always @(negedge clk) begin
        #1;
        check_outputs("after falling edge");
    end

    // Stimulus helpers
    task automatic at_phase(real phase);
        @(posedge clk);
        #(phase);
    endtask

    task automatic cycles(int count);
        repeat (count) @(posedge clk);
    endtask

    task automatic set_enable(logic value);
        enable = value;
        #0.01;
        check_outputs(value ? "enable rise" : "enable fall");
    endtask

    task automatic set_reset(logic value);
        rst_n = value;
        #0.01;
        check_outputs(value ? "reset release" : "reset assert");
    endtask

    task automatic burst(int count, real rise_phase, real fall_phase);
        charge_cycles = 4'(count);
        at_phase(rise_phase);
        set_enable(1'b1);
        cycles(count + 5);
        at_phase(fall_phase);
        set_enable(1'b0);
        cycles(3);
    endtask

    // Short ENABLE or RST_N low pulse once the given edge has passed
    task automatic low_pulse(bit on_reset, int after_edge, real phase, real width);
        wait (edges == after_edge);
        #(phase);
        if (on_reset)
            set_reset(1'b0);
        else
            set_enable(1'b0);
        #(width / 2);
        check_outputs("inside low pulse");
        #(width / 2);
        if (on_reset)
            set_reset(1'b1);
        else
            set_enable(1'b1);
    endtask

    real phases[6] = '{0.5, 3.0, 9.5, 10.5, 15.0, 19.5};
    int  named_counts[6] = '{0, 1, 5, 6, 7, 15};

    initial begin
        // Power-on reset
        cycles(3);
        set_reset(1'b1);
        cycles(2);

        // Every count
        scenario = "every count";
        for (int count = 0; count < 16; count++)
            burst(count, 5.0, 13.0);

        // ENABLE at several phases of CLK
        scenario = "enable phase";
        foreach (named_counts[i])
            foreach (phases[j])
                burst(named_counts[i], phases[j], phases[5 - j]);

        // RST_N low with ENABLE high
        scenario = "reset with enable high";
        charge_cycles = 4'd5;
        at_phase(4.0);
        set_reset(1'b0);
        set_enable(1'b1);
        cycles(5);
        at_phase(14.0);
        set_reset(1'b1);
        cycles(12);
        at_phase(6.0);
        set_enable(1'b0);
        cycles(2);

        // Short ENABLE low pulse during the count and after READY
        // The pulse from the last phase spans a clock edge.
        foreach (named_counts[i]) begin
            charge_cycles = 4'(named_counts[i]);
            foreach (phases[j]) begin
                scenario = "short enable pulse while counting";
                at_phase(2.0);
                set_enable(1'b1);
                low_pulse(1'b0, 3, phases[j], 2.0);
                scenario = "short enable pulse after ready";
                low_pulse(1'b0, named_counts[i] + 4, phases[j], 2.0);
                cycles(named_counts[i] + 4);
                at_phase(12.0);
                set_enable(1'b0);
                cycles(2);
            end
        end

        // Reset in the middle of the count
        scenario = "reset while counting";
        foreach (named_counts[i]) begin
            charge_cycles = 4'(named_counts[i]);
            at_phase(7.0);
            set_enable(1'b1);
            low_pulse(1'b1, 3, 12.0, 4.0);
            low_pulse(1'b1, 2, 3.0, 30.0);
            cycles(named_counts[i] + 4);
            at_phase(16.0);
            set_enable(1'b0);
            cycles(2);
        end

        // Default tie-off and a long idle with CLK running
        scenario = "idle";
        charge_cycles = 4'd7;
        cycles(50);

        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        running = 1'b0;
    end

    // Watchdog
    int total_edges = 0;

    always @(posedge clk) begin
        total_edges++;
        if (total_edges > 50000)
            $fatal(1, "testbench timed out");
    end

endmodule
