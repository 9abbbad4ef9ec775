// HOKSA start-up sequencer

module hoksa_seq (
    input  logic clk,      // CLK high is sample, low is hold
    input  logic rst_n,
    input  logic en,
    output logic bias_en,
    output logic run,
    output logic ready
);

    // Clear the release chain asynchronously while EN or RST_N is low, so that the
    // outputs fall with the clock stopped and are known at power-up.
    logic active;
    assign active  = en & rst_n;
    assign bias_en = active;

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

    // Count hold phases on the falling edge: the first starts one half period
    // after RUN, so READY comes with the second, after one whole hold settled.
    // The chain is cleared while RUN is low, so that a clear pulse too short for
    // these flops still clears them once it has cleared RUN.
    logic [1:0] hold;

    always_ff @(negedge clk or negedge run) begin
        if (!run) hold <= 2'b00;
        else      hold <= {hold[0], 1'b1};
    end

    // Gate READY with RUN and with the clear itself: it then falls one gate after
    // EN or RST_N, ahead of RUN and of the clock generator's HOLD, and never
    // stays high after RUN.
    assign ready = hold[1] & run & active;

endmodule
