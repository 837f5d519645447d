// Power-up sequencer that wakes the Bacwin LNA for each receive burst and sets its
// gain mode. ENABLE passes a two-flop synchroniser, whose output turns the bias on,
// releases the clamp and starts FAST_CHARGE at the second clock edge. FAST_CHARGE
// holds for CHARGE_CYCLES periods, then READY rises and the clock is gated off until
// the next burst or a GAIN_LOW change, which reaches STEP_ON through a synchroniser
// of its own. ENABLE or RST_N low clears every flop at once, so each burst starts
// afresh.

module bacwin_seq (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       ENABLE,
    input  logic       GAIN_LOW,
    input  logic [3:0] CHARGE_CYCLES,
    output logic       BIAS_ON,
    output logic       FAST_CHARGE,
    output logic       READY,
    output logic       CLAMP_N,
    output logic       STEP_ON
);

    logic       run_n;
    logic       sync_first;
    logic       sync_second;
    logic       gain_first;
    logic       gain_second;
    logic       gain_changing;
    logic       charge_done;
    logic [3:0] count;
    logic       no_charge;
    logic       sequence_done;
    logic       clock_wanted;
    logic       latch_open;
    logic       clock_enable;
    logic       gated_clock;

    // Burst request, also the asynchronous clear of every flop
    // always_comb runs once at time zero, which gives the flops a falling edge
    // to clear on in a four-state simulator even when ENABLE starts low.
    always_comb run_n = ENABLE & RST_N;

    assign no_charge = (CHARGE_CYCLES == 4'd0);
    assign sequence_done = sync_second & (no_charge | charge_done);

    // Clock gate
    // run_n reaches the gate without synchronisation. This is safe because a
    // shortened first pulse only reaches flops whose data equals their cleared
    // value, apart from sync_first and gain_first, and a metastable first flop
    // is what the second flop of its synchroniser is there to absorb.
    // The latch opens only while run_n is high and is cleared while it is low,
    // so that in power-down CLK drives nothing but two gate inputs whose
    // outputs stay low. When run_n rises with CLK high, the latch stays closed
    // and cleared, and the first pulse still comes with the next rising edge.
    //
    // GAIN_LOW reaches the gate without synchronisation too. It decides the
    // latch's data only after READY with gain_first equal to gain_second. Every
    // flop but gain_first then has data equal to its state, so a shortened
    // pulse or a late latch cannot move them, and gain_first is absorbed by
    // gain_second. The gate waits for gain_first as well as GAIN_LOW to agree
    // with gain_second. A GAIN_LOW pulse shorter than a period would otherwise
    // leave gain_first set with the clock stopped, and the next change would
    // clock gain_second with data unequal to its state. A metastable gain_first
    // has the half period while the latch is closed to settle.
    assign gain_changing = (GAIN_LOW ^ gain_first) | (gain_first ^ gain_second);
    assign clock_wanted = run_n & (~sequence_done | gain_changing);
    assign latch_open = ~CLK & run_n;

    always_latch begin
        if (!run_n)
            clock_enable = 1'b0;
        else if (latch_open)
            clock_enable = clock_wanted;
    end

    assign gated_clock = CLK & clock_enable;

    // Enable synchroniser
    always_ff @(posedge gated_clock or negedge run_n) begin
        if (!run_n) begin
            sync_first <= 1'b0;
            sync_second <= 1'b0;
        end else begin
            sync_first <= 1'b1;
            sync_second <= sync_first;
        end
    end

    // GAIN_LOW synchroniser
    // It runs with the enable synchroniser during a wake, so a burst that
    // starts with GAIN_LOW high comes up in the low-gain mode.
    always_ff @(posedge gated_clock or negedge run_n) begin
        if (!run_n) begin
            gain_first <= 1'b0;
            gain_second <= 1'b0;
        end else begin
            gain_first <= GAIN_LOW;
            gain_second <= gain_first;
        end
    end

    // Fast-charge counter
    // Counting starts on the edge after sync_second rises, so that only
    // sync_second reads the first synchroniser flop.
    always_ff @(posedge gated_clock or negedge run_n) begin
        if (!run_n) begin
            count <= 4'd0;
            charge_done <= 1'b0;
        end else if (sync_second && !charge_done && !no_charge) begin
            count <= count + 4'd1;
            charge_done <= (count + 4'd1 == CHARGE_CYCLES);
        end
    end

    // Outputs
    // FAST_CHARGE includes run_n so that it falls with ENABLE and cannot glitch
    // high while sync_second and charge_done clear in either order. STEP_ON
    // takes run_n too, so the step ends with ENABLE rather than after the clear.
    assign BIAS_ON = sync_second;
    assign FAST_CHARGE = run_n & sync_second & ~charge_done & ~no_charge;
    assign READY = no_charge ? sync_second : charge_done;
    assign CLAMP_N = run_n & sync_second;
    assign STEP_ON = run_n & gain_second;

endmodule
