// HOKSA sequencer reference model

// Counts clock events while enabled, with no flops of its own. A rising edge within
// SYNC_WINDOW of a release, before or after it, may or may not be counted, so the model
// keeps two counts: the early one takes that edge, the late one does not. Elsewhere they
// agree.
module hoksa_seq_model #(
    parameter realtime SYNC_WINDOW = 5.0
) (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    output logic bias_en,
    output logic run,
    output logic ready,
    output logic run_late,
    output logic ready_late
);

    realtime released = -1.0e9;  // time of the last release
    realtime last_rise = -1.0e9;  // time of the last rising edge
    int rises = 0;               // rising edges since release, early count
    int rises_late = 0;          // the same without an edge inside the window
    int holds = 0;               // hold phases begun with RUN high
    int holds_late = 0;

    // Clear every count whenever the sequencer is held off, and note the release.
    always @(en or rst_n) begin
        if (!(en === 1'b1 && rst_n === 1'b1)) begin
            rises = 0;
            rises_late = 0;
            holds = 0;
            holds_late = 0;
            released = -1.0e9;
        end else if (released < 0) begin
            released = $realtime;
            if (released - last_rise < SYNC_WINDOW) rises = 1;
        end
    end

    // Count sample phases, then the hold phases that follow RUN.
    always @(posedge clk) begin
        last_rise = $realtime;
        if (bias_en) begin
            if (rises < 3) rises = rises + 1;
            if (rises_late < 3 && $realtime - released >= SYNC_WINDOW) rises_late = rises_late + 1;
        end
    end

    always @(negedge clk) begin
        if (bias_en && rises >= 3 && holds < 2) holds = holds + 1;
        if (bias_en && rises_late >= 3 && holds_late < 2) holds_late = holds_late + 1;
    end

    assign bias_en    = (en === 1'b1 && rst_n === 1'b1);
    assign run        = bias_en && rises >= 3;
    assign ready      = bias_en && holds >= 2;
    assign run_late   = bias_en && rises_late >= 3;
    assign ready_late = bias_en && holds_late >= 2;

endmodule
