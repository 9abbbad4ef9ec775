// HOKSA sequencer reset test

`timescale 1ns / 1ps

// Every output must be known, and low, wherever reset or EN holds the sequencer off.
module hoksa_seq_reset_tb;

    localparam int HALF_PERIOD = 500;

    int unknown_outputs = 0;
    int failures = 0;

    // Four sequencers: three that only power up, one that runs and is then stopped.
    logic [3:0] clk, rst_n, en;
    logic [3:0] bias_en, run, ready;

    for (genvar unit = 0; unit < 4; unit++) begin : units
        hoksa_seq dut (.clk(clk[unit]), .rst_n(rst_n[unit]), .en(en[unit]),
                       .bias_en(bias_en[unit]), .run(run[unit]), .ready(ready[unit]));
    end

    // Count unknown outputs, and outputs other than expected, of one unit.
    task automatic expect_outputs(int unit, logic [2:0] wanted, string what);
        logic [2:0] seen;
        seen = {bias_en[unit], run[unit], ready[unit]};
        for (int bit_index = 0; bit_index < 3; bit_index++)
            if ($isunknown(seen[bit_index])) unknown_outputs++;
        if (seen !== wanted) begin
            failures++;
            $display("FAIL at %0t: %s: bias_en run ready = %b, expected %b", $time, what, seen, wanted);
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

    initial begin
        $timeformat(-9, 0, " ns", 0);
        // Power up with every input unknown, as the supply ramps.
        {clk, rst_n, en} = 'x;
        #1;

        // Unit 0: RST_N low, EN high, CLK low, no clock edge ever.
        {clk[0], rst_n[0], en[0]} = 3'b001;
        // Unit 1: RST_N high, EN low, CLK stuck high.
        {clk[1], rst_n[1], en[1]} = 3'b110;
        // Unit 2: RST_N low, EN low, CLK never driven.
        {clk[2], rst_n[2], en[2]} = 3'bz00;
        // Unit 3: RST_N low through the ramp, CLK low.
        {clk[3], rst_n[3], en[3]} = 3'b000;
        #20;
        expect_outputs(0, 3'b000, "power-up, RST_N low, no clock edge");
        expect_outputs(1, 3'b000, "power-up, EN low, clock stopped high");
        expect_outputs(2, 3'b000, "power-up, RST_N and EN low, clock floating");
        expect_outputs(3, 3'b000, "power-up, RST_N low");

        // Hold unit 2 in reset while its floating clock moves. Released with the clock
        // undriven, its flops may take any state, as the gate netlist shows, so it stays held.
        clk[2] = 1'bx;
        #20 clk[2] = 1'b1;
        #20 clk[2] = 1'bz;
        en[2] = 1'b1;
        #20 expect_outputs(2, 3'b000, "RST_N low, EN high, clock unknown then floating");

        // Release unit 0 with no clock edge: BIAS_EN alone, RUN and READY still known.
        rst_n[0] = 1'b1;
        #20 expect_outputs(0, 3'b100, "released, no clock edge");

        // Run unit 3 to READY, then stop its clock low and drop EN.
        rst_n[3] = 1'b1;
        #100 en[3] = 1'b1;
        clock_unit(3, 10);
        #20 expect_outputs(3, 3'b111, "ready, clock stopped low");
        en[3] = 1'b0;
        #5 expect_outputs(3, 3'b000, "EN low, clock stopped low");

        // Enable it again with the clock stopped: BIAS_EN alone.
        #100 en[3] = 1'b1;
        #5 expect_outputs(3, 3'b100, "EN high again, clock stopped low");

        // Run it to READY, stop the clock high and drop RST_N.
        clock_unit(3, 11);
        #20 expect_outputs(3, 3'b111, "ready, clock stopped high");
        rst_n[3] = 1'b0;
        #5 expect_outputs(3, 3'b000, "RST_N low, clock stopped high");

        // Release it with the clock still stopped high.
        #100 rst_n[3] = 1'b1;
        #5 expect_outputs(3, 3'b100, "RST_N high again, clock stopped high");

        // Drop EN in the middle of the count, before READY, with the clock stopped.
        clock_unit(3, 6);
        #20 expect_outputs(3, 3'b110, "running, before READY, clock stopped");
        en[3] = 1'b0;
        #5 expect_outputs(3, 3'b000, "EN low before READY, clock stopped");

        $display("unknown_outputs = %0d", unknown_outputs);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
