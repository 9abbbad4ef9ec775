// HOKSA sequencer random bench

`timescale 1ns / 1ps

// Drives random EN, RST_N and clock stops, and compares the sequencer with its model.
module hoksa_seq_tb;

    localparam int HALF_PERIOD = 500;  // 1 MHz
    localparam int GUARD = 20;         // least time between an ordinary input change and a clock edge
    localparam realtime NEAR = 0.5;    // releases inside the guard: this close to a rising edge
    localparam realtime PULSE = 4.0;   // the shortest EN or RST_N low pulse of the pin table

    int seed = 20261225;
    int state;
    int segments = 6000;

    // Inputs are unknown until the supply is up, then low.
    logic clk;
    logic rst_n;
    logic en;
    logic clock_on = 1'b1;

    logic bias_en, run, ready;
    logic model_bias_en, model_run, model_ready, model_run_late, model_ready_late;

    int failures = 0;
    int checks = 0;
    int ready_rises = 0;
    int run_rises = 0;
    int stopped_clears = 0;
    int stopped_releases = 0;
    int near_releases = 0;
    int late_releases = 0;
    int pulses = 0;
    int ready_pulses = 0;

    // Which of the model's two counts the sequencer can still be following since release
    bit may_be_early = 1'b1;
    bit may_be_late = 1'b1;

    hoksa_seq dut (.clk, .rst_n, .en, .bias_en, .run, .ready);
    hoksa_seq_model model (.clk, .rst_n, .en, .bias_en(model_bias_en), .run(model_run), .ready(model_ready),
                           .run_late(model_run_late), .ready_late(model_ready_late));

    // Start following both counts again at every release.
    always @(posedge model_bias_en) begin
        may_be_early = 1'b1;
        may_be_late = 1'b1;
    end

    // Compare every output with a count that the sequencer can still be following; an unknown never matches.
    task automatic compare(string where);
        bit early, late;
        checks++;
        early = run === model_run && ready === model_ready;
        late = run === model_run_late && ready === model_ready_late;
        if (!early && late && may_be_early) late_releases++;
        if (!early) may_be_early = 1'b0;
        if (!late) may_be_late = 1'b0;
        if (bias_en !== model_bias_en || !(may_be_early || may_be_late)) begin
            failures++;
            if (failures <= 20)
                $display("FAIL at %0t (%s): en=%b rst_n=%b clk=%b: bias_en run ready = %b%b%b, model %b%b%b, or %b%b%b with the first edge missed",
                         $realtime, where, en, rst_n, clk, bias_en, run, ready, model_bias_en, model_run, model_ready,
                         model_bias_en, model_run_late, model_ready_late);
        end
    endtask

    // Check 10 ns after every input or clock change, unless another came in between: the gate
    // netlist takes a few unit delays.
    localparam realtime SETTLE = 10.0;
    realtime last_change = 0.0;

    always @(en or rst_n or clk) begin
        last_change = $realtime;
        fork
            begin
                #(SETTLE);
                if ($realtime - last_change >= SETTLE) compare("after a change");
            end
        join_none
    end

    // Check between events too, so that a slow or spurious change is seen.
    initial forever begin
        #97;
        if ($realtime - last_change >= SETTLE) compare("between changes");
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

    // Pick a time within NEAR of a rising edge: before the coming one, or after the one just past.
    function automatic real near_time(bit ahead);
        realtime offset;
        offset = 0.05 + (draw(1000) / 1000.0) * (NEAR - 0.05);
        return ahead ? HALF_PERIOD - offset : offset;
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

            // Now and then release inside the guard, next to a rising edge: the coming one
            // when CLK is low, the one just past when it has just risen.
            if (clock_on && draw(6) == 0 && (en ^ rst_n)) begin
                realtime at;
                at = near_time(!clk);
                near_releases++;
                en_time = -1;
                rst_time = -1;
                fork
                    begin
                        #(at);
                        if (!en) en = 1'b1;
                        else rst_n = 1'b1;
                    end
                join_none
            end

            // Now and then a low pulse of the shortest width on EN or RST_N, its end often next to an edge.
            else if (draw(8) == 0 && en && rst_n) begin
                realtime at;
                bit on_en;
                at = (clock_on && !clk && draw(2) == 0) ? near_time(1'b1) - PULSE : toggle_time(1);
                on_en = draw(2);
                pulses++;
                if (model_ready) ready_pulses++;
                en_time = -1;
                rst_time = -1;
                fork
                    begin
                        #(at);
                        if (on_en) en = 1'b0;
                        else rst_n = 1'b0;
                        #(PULSE);
                        if (on_en) en = 1'b1;
                        else rst_n = 1'b1;
                    end
                join_none
            end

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
        $display("logic bench: %0d releases within %.1f ns of a rising edge (%0d missed it), %0d pulses of %.1f ns (%0d after READY)",
                 near_releases, NEAR, late_releases, pulses, PULSE, ready_pulses);
        // Fail a run that never reached the cases it exists for.
        if (ready_rises < 10 || stopped_clears < 5 || stopped_releases < 5
            || near_releases < 20 || pulses < 20 || ready_pulses < 5) begin
            $display("FAIL: the random run covered too few sequences");
            failures++;
        end
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
