// HOKSA start-up sequencer and gain select

module hoksa_seq (
    input  logic clk,      // CLK high is sample, low is hold
    input  logic rst_n,
    input  logic en,
    input  logic gain0,    // GAIN1 GAIN0: 00 gain 1, 01 gain 2, 10 gain 4, 11 invalid
    input  logic gain1,
    output logic bias_en,
    output logic run,
    output logic ready,
    output logic selb,     // capacitor group B in use: gains 2 and 4
    output logic selc      // capacitor group C in use: gain 4
);

    // Clear the release chain asynchronously while EN or RST_N is low, so that the
    // outputs fall with the clock stopped and are known at power-up. active_n is kept
    // as a net of its own for READY's gate below.
    (* keep *) logic active_n;
    logic active;
    assign active_n = ~(en & rst_n);
    assign active   = ~active_n;
    assign bias_en  = active;

    // Count three rising edges from release. The chain doubles as the release
    // synchroniser: a release near an edge may miss that edge, so RUN comes at the
    // third or fourth, and a stage that goes metastable has two more to settle.
    // Three edges at 1 MHz are at least 2 us after EN, against the bias start-up
    // limit of 2 us (1.23 us measured extracted).
    logic [2:0] warm;

    always_ff @(posedge clk or negedge active) begin
        if (!active) warm <= 3'b000;
        else         warm <= {warm[1:0], 1'b1};
    end

    assign run = warm[2];

    // Synchronise GAIN, which comes from a register asynchronous to CLK: the first
    // stage may go metastable and has a whole period to settle before the second
    // takes it. The two bits may land an edge apart, so the synchronised code can
    // pass through 00 or 11 for one cycle on a change; the applied register and
    // READY's hold-off below are built to take that. Cleared with the rest, so that
    // no stale code outlives EN or RST_N.
    logic [1:0] gain_meta, gain_sync;

    always_ff @(posedge clk or negedge active) begin
        if (!active) begin
            gain_meta <= 2'b00;
            gain_sync <= 2'b00;
        end else begin
            gain_meta <= {gain1, gain0};
            gain_sync <= gain_meta;
        end
    end

    // A change is pending while the synchronised code differs from the applied one;
    // code 11 standing is one, so READY stays low while it stands.
    logic [1:0] gain;
    logic gain_valid, gain_pending;
    assign gain_valid   = ~(gain_sync[1] & gain_sync[0]);
    assign gain_pending = gain_sync != gain;

    // Apply a valid new code on a rising edge, at the start of a sample phase; code
    // 11 leaves the last valid gain applied. Cleared to gain 1, so that after EN or
    // RST_N the gain is 1 until a valid code has been synchronised.
    always_ff @(posedge clk or negedge active) begin
        if (!active)                         gain <= 2'b00;
        else if (gain_valid && gain_pending) gain <= gain_sync;
    end

    // Decode the selects from the applied code alone, never from the synchroniser.
    // They change on CLK's rise, and the clock generator passes them only while its
    // sample phase P1 is high, which starts after its non-overlap gap: a decoding
    // glitch on a change from 01 to 10 has settled before the latches open.
    assign selb = gain[1] | gain[0];
    assign selc = gain[1];

    // Count hold phases on the falling edge: the first starts one half period
    // after RUN, so READY comes with the second, after one whole hold settled.
    // The chain is cleared while RUN is low, so that a clear pulse too short for
    // these flops still clears them once it has cleared RUN. A falling edge with a
    // gain change pending clears it too, so that READY returns with the second hold
    // phase after the new gain applies and no held sample marked ready mixes two
    // gains; a change that passes through another code clears it again.
    logic [1:0] hold;

    always_ff @(negedge clk or negedge run) begin
        if (!run)              hold <= 2'b00;
        else if (gain_pending) hold <= 2'b00;
        else                   hold <= {hold[0], 1'b1};
    end

    // Gate READY with RUN and with the clear itself: it then falls one gate after
    // EN or RST_N, ahead of RUN and of the clock generator's HOLD, and never
    // stays high after RUN. Gate it with no change pending too, so that it falls
    // at the rising edge that brings a change, half a period before the hold chain
    // clears. Both nets are kept, so that synthesis builds READY as one NOR of the
    // clear and the rest: left to itself it took the clear through BIAS_EN's inverter,
    // loaded by every flop's clear, and a NAND3, two gates later.
    (* keep *) logic ready_n;
    assign ready_n = ~(hold[1] & run & ~gain_pending);
    assign ready   = ~(active_n | ready_n);

endmodule
