// HOKSA sequencer reference model

// The sequencer as the set of states that it may be in. A state is the count of rising
// edges since release (rises, up to 3), the count of hold phases begun with RUN high and no
// gain change pending (holds, up to 2), the GAIN code at the last rising edge (seen) and at
// the one before (synced), and the applied code. Each rising edge shifts the codes:
//
//     applied <- synced, if synced is valid (not 11);  synced <- seen;  seen <- GAIN
//
// and the outputs are
//
//     run = rises >= 3        pending = synced != applied        ready = run & holds >= 2 & !pending
//     selb = applied != 00    selc = applied == 10
//
// A rising edge within SYNC_WINDOW of a release, before or after it, may or may not be taken
// by the release chain and, apart from it, by the gain synchroniser; a GAIN bit that changes
// within SYNC_WINDOW of a rising edge may be taken with its old value or its new one. Each
// such choice splits a state in two. The bench calls follow() with the sequencer's outputs
// at each check, and the states that disagree with them are dropped: a sequencer that
// matches no state fails.
module hoksa_seq_model #(
    parameter realtime SYNC_WINDOW = 5.0,
    parameter int MAX_STATES = 256
) (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    input  logic gain0,
    input  logic gain1,
    output logic bias_en
);

    // The states, one entry of each array a state. missed notes a state whose release
    // chain did not take the edge next to its release; took, that the gain synchroniser
    // took the last rising edge (a GAIN change just after it can still reach that edge).
    int         states = 0;
    int         rises   [MAX_STATES];
    int         holds   [MAX_STATES];
    logic [1:0] seen    [MAX_STATES];
    logic [1:0] synced  [MAX_STATES];
    logic [1:0] applied [MAX_STATES];
    bit         took    [MAX_STATES];
    bit         missed  [MAX_STATES];

    // The next set, built by add() and taken by commit()
    int         n_states = 0;
    int         n_rises   [MAX_STATES];
    int         n_holds   [MAX_STATES];
    logic [1:0] n_seen    [MAX_STATES];
    logic [1:0] n_synced  [MAX_STATES];
    logic [1:0] n_applied [MAX_STATES];
    bit         n_took    [MAX_STATES];
    bit         n_missed  [MAX_STATES];

    realtime released = -1.0e9;      // time of the last release
    realtime last_rise = -1.0e9;     // time of the last rising edge
    realtime changed [2] = '{-1.0e9, -1.0e9};  // time of each GAIN bit's last change
    logic    old_bit [2] = '{1'b0, 1'b0};        // each GAIN bit's value before that change
    logic    new_bit [2] = '{1'b0, 1'b0};       // and after it
    int      overflows = 0;          // sets that outgrew MAX_STATES (the bench fails on any)
    int      late_releases = 0;      // releases after which the sequencer missed the edge next to it
    int      most_states = 1;

    assign bias_en = (en === 1'b1 && rst_n === 1'b1);

    // Add a state to the next set, unless it is there already.
    function automatic void add(int r, int h, logic [1:0] s, logic [1:0] y, logic [1:0] a, bit t, bit m);
        for (int i = 0; i < n_states; i++)
            if (n_rises[i] == r && n_holds[i] == h && n_seen[i] === s && n_synced[i] === y
                && n_applied[i] === a && n_took[i] == t && n_missed[i] == m)
                return;
        if (n_states == MAX_STATES) begin
            overflows++;
            return;
        end
        n_rises[n_states] = r;
        n_holds[n_states] = h;
        n_seen[n_states] = s;
        n_synced[n_states] = y;
        n_applied[n_states] = a;
        n_took[n_states] = t;
        n_missed[n_states] = m;
        n_states++;
    endfunction

    function automatic void commit();
        states = n_states;
        for (int i = 0; i < n_states; i++) begin
            rises[i] = n_rises[i];
            holds[i] = n_holds[i];
            seen[i] = n_seen[i];
            synced[i] = n_synced[i];
            applied[i] = n_applied[i];
            took[i] = n_took[i];
            missed[i] = n_missed[i];
        end
        n_states = 0;
        if (states > most_states) most_states = states;
    endfunction

    // The values that GAIN bit b may have had at the flops for an edge at time t: its value
    // now, and its value before its last change if that came within the window of the edge.
    function automatic bit may_be(int b, logic value, realtime t);
        return value === new_bit[b] || (value === old_bit[b] && changed[b] > t - SYNC_WINDOW);
    endfunction

    // Add a state for every code that the gain synchroniser may have taken at time t.
    function automatic void add_codes(int r, int h, logic [1:0] y, logic [1:0] a, realtime t, bit m);
        for (int code = 0; code < 4; code++)
            if (may_be(1, code[1], t) && may_be(0, code[0], t))
                add(r, h, code[1:0], y, a, 1'b1, m);
    endfunction

    // Clear every state whenever the sequencer is held off, and note the release. A release
    // just after a rising edge may still be in time for it, in either chain.
    always @(en or rst_n) begin
        if (!bias_en) begin
            add(0, 0, 2'b00, 2'b00, 2'b00, 1'b0, 1'b0);
            commit();
            released = -1.0e9;
        end else if (released < 0) begin
            released = $realtime;
            if (released - last_rise < SYNC_WINDOW) begin
                add(0, 0, 2'b00, 2'b00, 2'b00, 1'b0, 1'b1);
                add(1, 0, 2'b00, 2'b00, 2'b00, 1'b0, 1'b0);
                add_codes(0, 0, 2'b00, 2'b00, last_rise, 1'b1);
                add_codes(1, 0, 2'b00, 2'b00, last_rise, 1'b0);
            end else begin
                add(0, 0, 2'b00, 2'b00, 2'b00, 1'b0, 1'b0);
            end
            commit();
        end
    end

    // Take each rising edge: count it, shift the codes and apply a valid one. Within the
    // window of a release, either chain may miss it and stay cleared.
    always @(posedge clk) begin
        last_rise = $realtime;
        if (bias_en) begin
            bit near;
            near = $realtime - released < SYNC_WINDOW;
            for (int i = 0; i < states; i++) begin
                int r;
                logic [1:0] a;
                r = rises[i] < 3 ? rises[i] + 1 : 3;
                a = synced[i] != 2'b11 ? synced[i] : applied[i];
                add_codes(r, holds[i], seen[i], a, last_rise, missed[i]);
                if (near) begin
                    add_codes(rises[i], holds[i], seen[i], a, last_rise, 1'b1);
                    add(r, holds[i], seen[i], synced[i], applied[i], 1'b0, missed[i]);
                    add(rises[i], holds[i], seen[i], synced[i], applied[i], 1'b0, 1'b1);
                end
            end
            commit();
        end
    end

    // Count the hold phases that begin with RUN high; a pending change starts the count again.
    always @(negedge clk) begin
        if (bias_en) begin
            for (int i = 0; i < states; i++) begin
                int h;
                if (rises[i] < 3) h = 0;
                else if (synced[i] != applied[i]) h = 0;
                else h = holds[i] < 2 ? holds[i] + 1 : 2;
                add(rises[i], h, seen[i], synced[i], applied[i], took[i], missed[i]);
            end
            commit();
        end
    end

    // A GAIN bit that changes just after a rising edge may still reach it: each state whose
    // synchroniser took that edge may have taken the new value.
    task automatic gain_change(int b, logic value);
        old_bit[b] = new_bit[b];
        new_bit[b] = value;
        changed[b] = $realtime;
        if (bias_en && $realtime - last_rise < SYNC_WINDOW) begin
            for (int i = 0; i < states; i++) begin
                logic [1:0] s;
                add(rises[i], holds[i], seen[i], synced[i], applied[i], took[i], missed[i]);
                if (took[i]) begin
                    s = seen[i];
                    s[b] = value;
                    add(rises[i], holds[i], s, synced[i], applied[i], took[i], missed[i]);
                end
            end
            commit();
        end
    endtask

    always @(gain0) gain_change(0, gain0);
    always @(gain1) gain_change(1, gain1);

    // The outputs of state i: {run, ready, selb, selc}
    function automatic logic [3:0] outputs(int i);
        logic run, ready;
        run = bias_en && rises[i] >= 3;
        ready = run && holds[i] >= 2 && synced[i] == applied[i];
        return {run, ready, bias_en && applied[i] != 2'b00, bias_en && applied[i] == 2'b10};
    endfunction

    // Keep the states whose outputs are those given; if none is, keep them all and say so.
    function automatic bit follow(logic [3:0] seen_outputs);
        bit any_early, all_late;
        any_early = 1'b0;
        all_late = 1'b1;
        for (int i = 0; i < states; i++) begin
            if (!missed[i]) any_early = 1'b1;
            if (outputs(i) === seen_outputs) begin
                add(rises[i], holds[i], seen[i], synced[i], applied[i], took[i], missed[i]);
                if (!missed[i]) all_late = 1'b0;
            end
        end
        if (n_states == 0) return 1'b0;
        if (any_early && all_late) late_releases++;
        commit();
        return 1'b1;
    endfunction

    // The outputs that the states allow, for a failure's message
    function automatic string allowed();
        string text;
        text = "";
        for (int i = 0; i < states; i++)
            text = {text, $sformatf(" %b", outputs(i))};
        return text;
    endfunction

endmodule
