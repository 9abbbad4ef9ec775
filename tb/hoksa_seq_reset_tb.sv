// HOKSA sequencer reset test

`timescale 1ns / 1ps

// Every output must be known, and low, wherever reset or EN holds the sequencer off; the
// selects hold gain 1 until a valid code has been synchronised after release.
module hoksa_seq_reset_tb;

    localparam int HALF_PERIOD = 500;

    int unknown_outputs = 0;
    int failures = 0;

    // Four sequencers: three that only power up, one that runs and is then stopped.
    logic [3:0] clk, rst_n, en, gain0, gain1;
    logic [3:0] bias_en, run, ready, selb, selc;

    for (genvar unit = 0; unit < 4; unit++) begin : units
        hoksa_seq dut (.clk(clk[unit]), .rst_n(rst_n[unit]), .en(en[unit]),
                       .gain0(gain0[unit]), .gain1(gain1[unit]),
                       .bias_en(bias_en[unit]), .run(run[unit]), .ready(ready[unit]),
                       .selb(selb[unit]), .selc(selc[unit]));
    end

    // Count unknown outputs, and outputs other than expected, of one unit.
    task automatic expect_outputs(int unit, logic [4:0] wanted, string what);
        logic [4:0] seen;
        seen = {bias_en[unit], run[unit], ready[unit], selb[unit], selc[unit]};
        for (int bit_index = 0; bit_index < 5; bit_index++)
            if ($isunknown(seen[bit_index])) unknown_outputs++;
        if (seen !== wanted) begin
            failures++;
            $display("FAIL at %0t: %s: bias_en run ready selb selc = %b, expected %b", $time, what, seen, wanted);
        end else begin
            $display("reset test at %0t: %s: %b", $time, what, seen);
        end
    endtask

    // Clock the running unit for a number of half periods.
    task automatic clock_unit(int unit, int half_periods);
        repeat (half_periods) begin
            #(HALF_PERIOD) clk[unit] = ~clk[unit];
        end
    endtask

    // Set a unit's GAIN pins, away from its clock's edges.
    task automatic set_gain(int unit, logic [1:0] code);
        {gain1[unit], gain0[unit]} = code;
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);
        // Power up with every input unknown, as the supply ramps.
        {clk, rst_n, en, gain0, gain1} = 'x;
        #1;

        // Unit 0: RST_N low, EN high, CLK low, no clock edge ever; GAIN asks for gain 4.
        {clk[0], rst_n[0], en[0]} = 3'b001;
        set_gain(0, 2'b10);
        // Unit 1: RST_N high, EN low, CLK stuck high; GAIN at the invalid code.
        {clk[1], rst_n[1], en[1]} = 3'b110;
        set_gain(1, 2'b11);
        // Unit 2: RST_N low, EN low, CLK and GAIN never driven.
        {clk[2], rst_n[2], en[2]} = 3'bz00;
        {gain1[2], gain0[2]} = 2'bzz;
        // Unit 3: RST_N low through the ramp, CLK low, gain 1.
        {clk[3], rst_n[3], en[3]} = 3'b000;
        set_gain(3, 2'b00);
        #20;
        expect_outputs(0, 5'b00000, "power-up, RST_N low, no clock edge, GAIN 10");
        expect_outputs(1, 5'b00000, "power-up, EN low, clock stopped high, GAIN 11");
        expect_outputs(2, 5'b00000, "power-up, RST_N and EN low, clock and GAIN floating");
        expect_outputs(3, 5'b00000, "power-up, RST_N low");

        // Hold unit 2 in reset while its floating clock and GAIN move. Released with the clock
        // undriven, its flops may take any state, as the gate netlist shows, so it stays held.
        clk[2] = 1'bx;
        {gain1[2], gain0[2]} = 2'bxx;
        #20 clk[2] = 1'b1;
        #20 clk[2] = 1'bz;
        en[2] = 1'b1;
        #20 expect_outputs(2, 5'b00000, "RST_N low, EN high, clock and GAIN unknown then floating");

        // Release unit 0 with no clock edge: BIAS_EN alone, RUN and READY still known, and gain 1
        // although GAIN asks for 4, for no code has been synchronised.
        rst_n[0] = 1'b1;
        #20 expect_outputs(0, 5'b10000, "released, no clock edge, GAIN 10");

        // Run unit 3 to READY, then stop its clock low and drop EN.
        rst_n[3] = 1'b1;
        #100 en[3] = 1'b1;
        clock_unit(3, 10);
        #20 expect_outputs(3, 5'b11100, "ready, clock stopped low");
        en[3] = 1'b0;
        #5 expect_outputs(3, 5'b00000, "EN low, clock stopped low");

        // Enable it again with the clock stopped: BIAS_EN alone.
        #100 en[3] = 1'b1;
        #5 expect_outputs(3, 5'b10000, "EN high again, clock stopped low");

        // Run it to READY, stop the clock high and drop RST_N.
        clock_unit(3, 11);
        #20 expect_outputs(3, 5'b11100, "ready, clock stopped high");
        rst_n[3] = 1'b0;
        #5 expect_outputs(3, 5'b00000, "RST_N low, clock stopped high");

        // Release it with the clock still stopped high.
        #100 rst_n[3] = 1'b1;
        #5 expect_outputs(3, 5'b10000, "RST_N high again, clock stopped high");

        // Drop EN in the middle of the count, before READY, with the clock stopped.
        clock_unit(3, 6);
        #20 expect_outputs(3, 5'b11000, "running, before READY, clock stopped");
        en[3] = 1'b0;
        #5 expect_outputs(3, 5'b00000, "EN low before READY, clock stopped");

        // Ask for gain 4 and enable it with the clock stopped high: gain 1 until GAIN has been
        // synchronised.
        set_gain(3, 2'b10);
        #100 en[3] = 1'b1;
        #5 expect_outputs(3, 5'b10000, "EN high, GAIN 10, clock stopped high");

        // Run it: gain 4 applies at the third rising edge with RUN, READY two hold phases later.
        clock_unit(3, 4);
        #20 expect_outputs(3, 5'b10000, "two rising edges, GAIN synchronised, not applied");
        clock_unit(3, 2);
        #20 expect_outputs(3, 5'b11011, "third rising edge, gain 4 applied, RUN");
        clock_unit(3, 4);
        #20 expect_outputs(3, 5'b11111, "ready at gain 4, clock stopped high");

        // GAIN at the invalid code: READY falls two rising edges later, and gain 4 stays.
        set_gain(3, 2'b11);
        clock_unit(3, 2);
        #20 expect_outputs(3, 5'b11111, "GAIN 11, one rising edge");
        clock_unit(3, 2);
        #20 expect_outputs(3, 5'b11011, "GAIN 11 synchronised, gain 4 kept, READY low");
        clock_unit(3, 6);
        #20 expect_outputs(3, 5'b11011, "GAIN 11 standing, READY still low");

        // Drop EN with the clock stopped high: every output at once, the selects included.
        en[3] = 1'b0;
        #5 expect_outputs(3, 5'b00000, "EN low at gain 4, clock stopped high");

        // Back to gain 2 while held off: released with the clock stopped, gain 1 still; RST_N
        // low with the clock stopped high once gain 2 applies clears it too.
        set_gain(3, 2'b01);
        #100 en[3] = 1'b1;
        #5 expect_outputs(3, 5'b10000, "EN high, GAIN 01, clock stopped high");
        clock_unit(3, 6);
        #20 expect_outputs(3, 5'b11010, "gain 2 applied, RUN, clock stopped high");
        rst_n[3] = 1'b0;
        #5 expect_outputs(3, 5'b00000, "RST_N low at gain 2, clock stopped high");

        $display("unknown_outputs = %0d", unknown_outputs);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
