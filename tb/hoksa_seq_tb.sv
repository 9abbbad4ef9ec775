// HOKSA sequencer random bench

`timescale 1ns / 1ps

// Drives random EN, RST_N, GAIN and clock stops, and compares the sequencer with its model.
module hoksa_seq_tb;

    localparam int HALF_PERIOD = 500;  // 1 MHz
    localparam int GUARD = 20;         // least time between an ordinary input change and a clock edge
    localparam realtime NEAR = 0.5;    // releases inside the guard: this close to a rising edge
    localparam realtime PULSE = 4.0;   // the shortest EN or RST_N low pulse of the pin table
    localparam realtime QUICK = 3.0;   // a second GAIN change this soon after the first, at most

    int seed = 20261225;
    int state;
    int segments = 6000;

    // Inputs are unknown until the supply is up, then low.
    logic clk;
    logic rst_n;
    logic en;
    logic gain0, gain1;
    logic clock_on = 1'b1;

    logic bias_en, run, ready, selb, selc;
    logic model_bias_en;

    int failures = 0;
    int checks = 0;
    int ready_rises = 0;
    int run_rises = 0;
    int stopped_clears = 0;
    int stopped_releases = 0;
    int near_releases = 0;
    int pulses = 0;
    int ready_pulses = 0;
    int gain_changes = 0;
    int gain_near = 0;
    int gain_quick = 0;
    int gain_cycle = 0;
    int gain_invalid = 0;
    int ready_gain_falls = 0;
    int ready_gain_returns = 0;
    int selb_rises = 0;
    int selc_rises = 0;
    int selc_falls = 0;

    hoksa_seq dut (.clk, .rst_n, .en, .gain0, .gain1, .bias_en, .run, .ready, .selb, .selc);
    hoksa_seq_model model (.clk, .rst_n, .en, .gain0, .gain1, .bias_en(model_bias_en));

    // Compare every output with the states that the model allows and that the sequencer has
    // followed so far; an unknown never matches.
    task automatic compare(string where);
        bit followed;
        checks++;
        followed = model.follow({run, ready, selb, selc});
        if (bias_en !== model_bias_en || !followed) begin
            failures++;
            if (failures <= 20)
                $display("FAIL at %0t (%s): en=%b rst_n=%b clk=%b gain=%b%b: bias_en %b, model %b; run ready selb selc = %b%b%b%b, model one of%s",
                         $realtime, where, en, rst_n, clk, gain1, gain0, bias_en, model_bias_en,
                         run, ready, selb, selc, model.allowed());
        end
    endtask

    // Check 10 ns after every input or clock change, unless another came in between: the gate
    // netlist takes a few unit delays.
    localparam realtime SETTLE = 10.0;
    realtime last_change = 0.0;

    always @(en or rst_n or clk or gain0 or gain1) begin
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

    // Count what the random run reached; the outputs are checked, so they may be counted.
    always @(posedge run) run_rises++;
    always @(posedge ready) ready_rises++;
    always @(posedge selb) selb_rises++;
    always @(posedge selc) selc_rises++;
    always @(negedge selc) if (bias_en) selc_falls++;

    // A READY that falls with RUN, EN and RST_N high fell for a gain change; note its return,
    // and keep EN and RST_N still for a while after such a fall, so that it is often seen.
    bit gain_fell = 1'b0;
    int quiet = 0;
    always @(negedge ready) begin
        #(SETTLE);
        if (run === 1'b1 && bias_en === 1'b1) begin
            ready_gain_falls++;
            gain_fell = 1'b1;
            quiet = 8;
        end
    end
    always @(posedge ready) begin
        if (gain_fell && run === 1'b1) ready_gain_returns++;
        gain_fell = 1'b0;
    end
    always @(negedge run) gain_fell = 1'b0;

    // Draw a number below a bound from the bench's own seeded sequence.
    function automatic int draw(int bound);
        return $unsigned($random(state)) % bound;
    endfunction

    // Pick a random time inside a half period, clear of both edges, or none.
    function automatic int toggle_time(int one_in);
        if (draw(one_in) != 0) return -1;
        return GUARD + draw(HALF_PERIOD - 2 * GUARD);
    endfunction

    // Pick a time within NEAR of a clock edge: before the coming one, or after the one just past.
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

    // Set GAIN to a new code: any other of the four, one bit or both, 11 included.
    task automatic new_gain();
        logic [1:0] code;
        code = {gain1, gain0} + 2'd1 + 2'(draw(3));
        {gain1, gain0} = code;
        gain_changes++;
        if (code == 2'b11) gain_invalid++;
    endtask

    // Change GAIN after a delay; now and then change it again within QUICK, or one period later,
    // so that the synchroniser may see the middle code for one cycle or not at all.
    realtime last_rise = -1.0e9;
    always @(posedge clk) last_rise = $realtime;

    task automatic gain_at(realtime at, bit before_rise);
        fork
            begin
                #(at);
                new_gain();
                if (before_rise || $realtime - last_rise <= NEAR) gain_near++;
                case (draw(6))
                    0: begin
                        #(0.05 + (draw(1000) / 1000.0) * (QUICK - 0.05));
                        new_gain();
                        gain_quick++;
                    end
                    1: begin
                        #(2 * HALF_PERIOD + GUARD + draw(HALF_PERIOD - 2 * GUARD));
                        new_gain();
                        gain_cycle++;
                    end
                    default: ;
                endcase
            end
        join_none
    endtask

    initial begin
        int en_time, rst_time, gain_time;
        $timeformat(-9, 0, " ns", 0);
        if ($value$plusargs("seed=%d", seed)) ;
        if ($value$plusargs("segments=%d", segments)) ;
        state = seed;
        $display("logic bench: seed %0d, %0d half periods", seed, segments);

        #1 {clk, rst_n, en, gain1, gain0} = 5'b00000;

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
            if (quiet > 0) begin
                quiet--;
                en_time = -1;
                rst_time = -1;
            end

            // Change GAIN now and then at any time inside the half period, and now and then
            // within NEAR of a clock edge: a rising one, where the synchroniser samples, or a
            // falling one, where nothing may. Change it more often while READY is high, and
            // seldom while it is low, so that READY's fall and return are often seen.
            gain_time = toggle_time(ready ? 6 : 40);
            if (gain_time >= 0) gain_at(gain_time, 1'b0);
            if (clock_on && draw(ready ? 8 : 40) == 0) begin
                bit ahead;
                ahead = draw(2);
                gain_at(near_time(ahead), ahead && !clk);
            end

            // Now and then release inside the guard, next to a rising edge: the coming one
            // when CLK is low, the one just past when it has just risen.
            if (clock_on && draw(6) == 0 && (en ^ rst_n) && quiet == 0) begin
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
            else if (draw(8) == 0 && en && rst_n && quiet == 0) begin
                realtime at;
                bit on_en;
                at = (clock_on && !clk && draw(2) == 0) ? near_time(1'b1) - PULSE : toggle_time(1);
                on_en = draw(2);
                pulses++;
                if (ready) ready_pulses++;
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
                 near_releases, NEAR, model.late_releases, pulses, PULSE, ready_pulses);
        $display("logic bench: %0d GAIN changes, %0d within %.1f ns of a rising edge, %0d to 11, %0d followed within %.1f ns, %0d one period later",
                 gain_changes, gain_near, NEAR, gain_invalid, gain_quick, QUICK, gain_cycle);
        $display("logic bench: SELB rose %0d times, SELC rose %0d and fell %0d times, READY fell %0d times for a gain change and returned %0d times",
                 selb_rises, selc_rises, selc_falls, ready_gain_falls, ready_gain_returns);
        $display("logic bench: the model held at most %0d states at once", model.most_states);
        if (model.overflows > 0) begin
            $display("FAIL: the model's states outgrew its %0d entries %0d times", model.MAX_STATES, model.overflows);
            failures++;
        end
        // Fail a run that never reached the cases it exists for.
        if (ready_rises < 10 || stopped_clears < 5 || stopped_releases < 5
            || near_releases < 20 || pulses < 20 || ready_pulses < 5
            || gain_near < 50 || gain_invalid < 20 || gain_quick < 20 || gain_cycle < 20
            || selc_rises < 10 || selc_falls < 10 || ready_gain_falls < 10 || ready_gain_returns < 10) begin
            $display("FAIL: the random run covered too few sequences");
            failures++;
        end
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
