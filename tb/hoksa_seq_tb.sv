// HOKSA sequencer random bench

`timescale 1ns / 1ps

// Drives random EN, RST_N and clock stops, and compares the sequencer with its model.
module hoksa_seq_tb;

    localparam int HALF_PERIOD = 500;  // 1 MHz
    localparam int GUARD = 20;         // least time between an input change and a clock edge

    int seed = 20261225;
    int state;
    int segments = 6000;

    // Inputs are unknown until the supply is up, then low.
    logic clk;
    logic rst_n;
    logic en;
    logic clock_on = 1'b1;

    logic bias_en, run, ready;
    logic model_bias_en, model_run, model_ready;

    int failures = 0;
    int checks = 0;
    int ready_rises = 0;
    int run_rises = 0;
    int stopped_clears = 0;
    int stopped_releases = 0;

    hoksa_seq dut (.clk, .rst_n, .en, .bias_en, .run, .ready);
    hoksa_seq_model model (.clk, .rst_n, .en, .bias_en(model_bias_en), .run(model_run), .ready(model_ready));

    // Compare every output; an unknown never matches.
    task automatic compare(string where);
        checks++;
        if (bias_en !== model_bias_en || run !== model_run || ready !== model_ready) begin
            failures++;
            if (failures <= 20)
                $display("FAIL at %0t (%s): en=%b rst_n=%b clk=%b: bias_en run ready = %b%b%b, model %b%b%b",
                         $time, where, en, rst_n, clk, bias_en, run, ready, model_bias_en, model_run, model_ready);
        end
    endtask

    // Check 10 ns after every input or clock change: the gate netlist takes a few unit delays.
    localparam int SETTLE = 10;
    time last_change = 0;

    always @(en or rst_n or clk) begin
        last_change = $time;
        #(SETTLE) compare("after a change");
    end

    // Check between events too, so that a slow or spurious change is seen.
    initial forever begin
        #97;
        if ($time - last_change >= SETTLE) compare("between changes");
    end

    // Count what the random run reached.
    always @(posedge model_run) run_rises++;
    always @(posedge model_ready) ready_rises++;

    // Draw a number below a bound from the bench's own seeded sequence.
    function automatic int draw(int bound);
        return $unsigned($random(state)) % bound;
    endfunction

    // Pick a random time inside a half period, clear of both edges, or none.
    function automatic int toggle_time(int one_in);
        if (draw(one_in) != 0) return -1;
        return GUARD + draw(HALF_PERIOD - 2 * GUARD);
    endfunction

    // Note the cases that matter most: a clear or a release with the clock stopped.
    task automatic note_stopped(logic level);
        if (!clock_on && level && model_bias_en) stopped_clears++;
        if (!clock_on && !level) stopped_releases++;
    endtask

    initial begin
        int en_time, rst_time;
        $timeformat(-9, 0, " ns", 0);
        if ($value$plusargs("seed=%d", seed)) ;
        if ($value$plusargs("segments=%d", segments)) ;
        state = seed;
        $display("logic bench: seed %0d, %0d half periods", seed, segments);

        #1 {clk, rst_n, en} = 3'b000;

        // Release reset and enable with the clock running, as the whole-circuit benches do.
        #200 rst_n = 1'b1;
        #200 en = 1'b1;
        #100;

        for (int segment = 0; segment < segments; segment++) begin
            // Stop or restart the clock at a half-period boundary, holding its level.
            if (clock_on && draw(40) == 0) clock_on = 1'b0;
            else if (!clock_on && draw(4) == 0) clock_on = 1'b1;

            // Toggle the inputs now and then: EN often enough to cut sequences short,
            // rarely enough that most of them reach READY.
            en_time = toggle_time(14);
            rst_time = toggle_time(30);
            fork
                if (en_time >= 0) begin
                    #(en_time) note_stopped(en);
                    en = ~en;
                end
                if (rst_time >= 0) begin
                    #(rst_time) note_stopped(rst_n);
                    rst_n = ~rst_n;
                end
            join_none

            #(HALF_PERIOD);
            if (clock_on) clk = ~clk;
        end
        #50;

        $display("logic bench: %0d checks, RUN rose %0d times, READY %0d times, %0d clears and %0d releases with the clock stopped",
                 checks, run_rises, ready_rises, stopped_clears, stopped_releases);
        // Fail a run that never reached the cases it exists for.
        if (ready_rises < 10 || stopped_clears < 5 || stopped_releases < 5) begin
            $display("FAIL: the random run covered too few sequences");
            failures++;
        end
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
