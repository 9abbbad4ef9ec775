// HOKSA sequencer reference model

// Counts clock events while enabled, with no flops of its own.
module hoksa_seq_model (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    output logic bias_en,
    output logic run,
    output logic ready
);

    int rises = 0;  // rising edges since release
    int holds = 0;  // hold phases begun with RUN high

    // Clear both counts whenever the sequencer is held off.
    always @(en or rst_n) begin
        if (!(en === 1'b1 && rst_n === 1'b1)) begin
            rises = 0;
            holds = 0;
        end
    end

    // Count sample phases, then the hold phases that follow RUN.
    always @(posedge clk) begin
        if (en === 1'b1 && rst_n === 1'b1 && rises < 3) rises = rises + 1;
    end

    always @(negedge clk) begin
        if (en === 1'b1 && rst_n === 1'b1 && rises >= 3 && holds < 2) holds = holds + 1;
    end

    assign bias_en = (en === 1'b1 && rst_n === 1'b1);
    assign run     = bias_en && rises >= 3;
    assign ready   = bias_en && holds >= 2;

endmodule
