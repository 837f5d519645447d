// Self-checking testbench of bacwin_seq against a clock-edge count model
`timescale 1ns / 1ps

module bacwin_seq_tb;

    localparam real PERIOD = 20.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       enable = 1'b0;
    logic       gain_low = 1'b0;
    logic [3:0] charge_cycles = 4'd7;
    logic       bias_on;
    logic       fast_charge;
    logic       ready;
    logic       clamp_n;
    logic       step_on;

    int    failures = 0;
    int    checks = 0;
    string scenario = "power-on";

    bacwin_seq dut (
        .CLK           (clk),
        .RST_N         (rst_n),
        .ENABLE        (enable),
        .GAIN_LOW      (gain_low),
        .CHARGE_CYCLES (charge_cycles),
        .BIAS_ON       (bias_on),
        .FAST_CHARGE   (fast_charge),
        .READY         (ready),
        .CLAMP_N       (clamp_n),
        .STEP_ON       (step_on)
    );

    // The clock stops at the end so that the simulation ends without $finish,
    // which keeps the last two lines of the log to the results.
    logic running = 1'b1;

    initial
        while (running)
            #(PERIOD / 2) clk = ~clk;

    // Reference model
    // edges counts the rising CLK edges since ENABLE & RST_N last rose. The
    // GAIN_LOW synchroniser is modelled on the ungated clock, which the gate
    // must not be seen to stop.
    logic run;
    int   edges = 0;
    logic gain_first = 1'b0;
    logic gain_second = 1'b0;

    assign run = enable & rst_n;

    always @(posedge clk or negedge run) begin
        if (!run) begin
            edges <= 0;
            gain_first <= 1'b0;
            gain_second <= 1'b0;
        end else begin
            if (edges < 40)
                edges <= edges + 1;
            gain_first <= gain_low;
            gain_second <= gain_first;
        end
    end

    function automatic logic [4:0] expected_outputs();
        int count = int'(charge_cycles);
        logic on = run && edges >= 2;
        return {on, on && edges < 2 + count, on && edges >= 2 + count, on, run && gain_second};
    endfunction

    int gated_pulses = 0;
    int gated_pulses_seen = 0;

    always @(posedge dut.gated_clock) gated_pulses++;

    task automatic fail(string what);
        failures++;
        if (failures <= 20)
            $display("failure in %s at %0t ps, edge %0d, charge cycles %0d: %s",
                     scenario, $time, edges, charge_cycles, what);
    endtask

    task automatic report(string what, logic [4:0] actual, logic [4:0] expected);
        fail($sformatf("%s got %b, expected %b", what, actual, expected));
    endtask

    task automatic check_outputs(string what);
        logic [4:0] actual = {bias_on, fast_charge, ready, clamp_n, step_on};
        logic [4:0] expected = expected_outputs();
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
            report("gated clock", {4'b0000, pulsed}, {4'b0000, expected});
    endtask

    // In power-down the clock gate and the GAIN_LOW flops must stay cleared.
    task automatic check_quiet(string what);
        checks++;
        if ({dut.latch_open, dut.clock_enable, dut.gated_clock, dut.gain_first, dut.gain_second} !== 5'b00000)
            fail($sformatf("%s: gate or GAIN_LOW flops not cleared in power-down", what));
    endtask

    // Every clock edge
    // The gated clock must pulse on edges 1 to 2 + CHARGE_CYCLES, and on any
    // edge at which the GAIN_LOW synchroniser would change. edges and the model
    // flops still hold their values before this edge here.
    logic pulse_due;

    always @(posedge clk) begin
        pulse_due = run && (edges < 2 + int'(charge_cycles) || gain_low !== gain_first || gain_first !== gain_second);
        #1;
        check_outputs("after rising edge");
        check_clock_gate(pulse_due);
        if (!run)
            check_quiet("after rising edge");
    end

    always @(negedge clk) begin
        #1;
        check_outputs("after falling edge");
        if (!run)
            check_quiet("after falling edge");
    end

    // Watches
    // After READY a GAIN_LOW change may move STEP_ON alone. In power-down
    // nothing may move at all.
    bit hold_watch = 1'b0;
    bit quiet_watch = 1'b0;

    always @(bias_on or fast_charge or ready or clamp_n or dut.count or dut.charge_done or dut.sync_first
             or dut.sync_second)
        if (hold_watch)
            fail("the wake state moved on a GAIN_LOW change after READY");

    always @(bias_on or fast_charge or ready or clamp_n or step_on or dut.latch_open or dut.clock_enable
             or dut.gated_clock or dut.gain_first or dut.gain_second)
        if (quiet_watch)
            fail("a node moved on a GAIN_LOW change in power-down");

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

    task automatic set_gain(logic value);
        gain_low = value;
        #0.01;
        check_outputs(value ? "gain_low rise" : "gain_low fall");
    endtask

    task automatic wake(int count, real phase);
        charge_cycles = 4'(count);
        at_phase(phase);
        set_enable(1'b1);
        cycles(count + 4);
    endtask

    task automatic sleep(real phase);
        at_phase(phase);
        set_enable(1'b0);
        cycles(2);
    endtask

    // GAIN_LOW change after READY
    // STEP_ON must follow at the second rising edge, and the gated clock must
    // pulse on exactly those two edges and then stop.
    task automatic gain_change(logic value, real phase);
        int latency = 0;
        int pulses;
        at_phase(phase);
        pulses = gated_pulses;
        set_gain(value);
        while (step_on !== value && latency < 10) begin
            @(posedge clk);
            #1;
            latency++;
        end
        cycles(6);
        checks += 2;
        if (latency != 2)
            fail($sformatf("STEP_ON followed GAIN_LOW after %0d rising edges, not 2", latency));
        if (gated_pulses - pulses != 2)
            fail($sformatf("the gated clock pulsed %0d times on a GAIN_LOW change, not 2", gated_pulses - pulses));
    endtask

    // GAIN_LOW inverted for width ns, then back
    task automatic gain_pulse(real phase, real width);
        logic value = gain_low;
        at_phase(phase);
        set_gain(~value);
        #(width);
        set_gain(value);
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

        // Wake in the low-gain mode
        // STEP_ON must rise with BIAS_ON at edge 2.
        scenario = "wake with gain_low high";
        gain_low = 1'b1;
        foreach (named_counts[i])
            foreach (phases[j])
                burst(named_counts[i], phases[j], phases[5 - j]);
        gain_low = 1'b0;

        // GAIN_LOW changes after READY, either way and at each phase
        scenario = "gain_low change while on";
        foreach (named_counts[i]) begin
            wake(named_counts[i], 3.0);
            hold_watch = 1'b1;
            foreach (phases[j]) begin
                gain_change(1'b1, phases[j]);
                gain_change(1'b0, phases[5 - j]);
            end
            hold_watch = 1'b0;
            sleep(8.0);
        end

        // GAIN_LOW pulses after READY
        // A pulse that the first flop catches must reach STEP_ON for one period,
        // and the gate must not stop while the two flops disagree. A 2 ns pulse
        // mostly falls between edges, and a 20 ns one spans an edge from every
        // phase.
        scenario = "short gain_low pulse while on";
        foreach (named_counts[i]) begin
            wake(named_counts[i], 11.0);
            hold_watch = 1'b1;
            foreach (phases[j]) begin
                gain_pulse(phases[j], 2.0);
                cycles(4);
                gain_pulse(phases[j], 20.0);
                cycles(4);
                gain_change(1'b1, phases[j]);
                gain_pulse(phases[j], 2.0);
                cycles(4);
                gain_change(1'b0, phases[5 - j]);
                checks++;
                if ({dut.clock_enable, dut.gain_first, dut.gain_second} !== 3'b000)
                    fail("the clock gate stopped with the GAIN_LOW flops apart");
            end
            hold_watch = 1'b0;
            sleep(17.0);
        end

        // GAIN_LOW changes during the wake, at each edge of the count
        scenario = "gain_low change while waking";
        foreach (named_counts[i]) begin
            for (int edge_index = 0; edge_index < named_counts[i] + 4; edge_index++) begin
                charge_cycles = 4'(named_counts[i]);
                at_phase(6.0);
                set_enable(1'b1);
                wait (edges == edge_index);
                #(phases[edge_index % 6]);
                set_gain(~gain_low);
                cycles(named_counts[i] + 5);
                sleep(phases[(edge_index + 3) % 6]);
            end
        end
        gain_low = 1'b0;

        // GAIN_LOW in power-down
        // With CLK running, GAIN_LOW changes must move no output, no gate node
        // and neither GAIN_LOW flop. The next wake then starts in the mode
        // that GAIN_LOW holds.
        scenario = "gain_low in power-down";
        charge_cycles = 4'd7;
        cycles(2);
        quiet_watch = 1'b1;
        foreach (phases[j]) begin
            gain_pulse(phases[j], 2.0);
            gain_pulse(phases[j], 20.0);
            at_phase(phases[5 - j]);
            set_gain(~gain_low);
            cycles(3);
        end
        quiet_watch = 1'b0;
        scenario = "wake after gain_low in power-down";
        set_gain(1'b1);
        wake(7, 4.0);
        checks++;
        if (step_on !== 1'b1)
            fail("a wake with GAIN_LOW high did not start in the low-gain mode");

        // RST_N and ENABLE in the low-gain mode
        // STEP_ON must fall at once with either, and a release with GAIN_LOW
        // high must bring the low-gain mode back at edge 2.
        scenario = "reset in the low-gain mode";
        at_phase(13.0);
        set_reset(1'b0);
        cycles(2);
        quiet_watch = 1'b1;
        gain_pulse(9.0, 2.0);
        gain_pulse(19.0, 20.0);
        cycles(2);
        quiet_watch = 1'b0;
        at_phase(15.0);
        set_reset(1'b1);
        cycles(10);
        scenario = "enable fall in the low-gain mode";
        sleep(2.0);
        set_gain(1'b0);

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
