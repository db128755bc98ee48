// =============================================================================
// agoring_counter_reset.sv      Reset test of the pair counter
// =============================================================================
`timescale 1ns / 1ps

module agoring_counter_reset;

    localparam real CLK_PERIOD_NS = 20.0;

    // rst_n and the control inputs start unknown, as at power-up.
    logic        clk = 1'b0;
    logic        rst_n;
    logic        start;
    logic [2:0]  sel_a;
    logic [2:0]  sel_b;
    logic        test_mode;
    logic [7:0]  ring_out;
    logic [7:0]  ring_en;
    logic        busy, done, error, response;
    logic [11:0] count;
    logic        long_window;
    logic        challenge_mode;
    logic [15:0] challenge;
    logic        load;

    real         ring_mhz [8] = '{103.0, 3.0, 100.0, 130.0, 0.0, 97.0, 60.0, 20.0};
    int          unknowns = 0;
    int          points = 0;

    agoring_counter dut (.*);

    always #(CLK_PERIOD_NS / 2) clk = ~clk;

    // -------------------------------------------------------------------------
    // Ring models
    // -------------------------------------------------------------------------
    // A ring set to 0 MHz never runs.
    for (genvar i = 0; i < 8; i++) begin : ring
        always begin
            wait (ring_en[i]);
            if (ring_mhz[i] > 0.0) begin
                #(0.37 * 500.0 / ring_mhz[i]);
                while (ring_en[i]) begin
                    ring_out[i] = ~ring_out[i];
                    #(500.0 / ring_mhz[i]);
                end
                ring_out[i] = 1'b0;
            end
            wait (!ring_en[i]);
        end
    end

    // -------------------------------------------------------------------------
    // Helpers
    // -------------------------------------------------------------------------
    // $isunknown is not reliable in Icarus 13, so each bit goes through a
    // reduction XOR, which turns z into x as well.
    task automatic check_known(input string point);
        logic [23:0] outputs = {ring_en, busy, done, error, response, count};
        int          found = 0;
        for (int k = 0; k < 24; k++)
            if ((^outputs[k]) === 1'bx) found++;
        points++;
        unknowns += found;
        if (found != 0)
            $display("UNKNOWN  %s at %0t ps: %0d bits, ring_en %b busy %b done %b error %b response %b count %b",
                     point, $time, found, ring_en, busy, done, error, response, count);
    endtask

    task automatic drive_unknown();
        start          = 1'bx;
        sel_a          = 3'bx;
        sel_b          = 3'bx;
        test_mode      = 1'bx;
        long_window    = 1'bx;
        challenge_mode = 1'bx;
        challenge      = 'x;
        load           = 1'bx;
    endtask

    task automatic drive_idle();
        start          = 1'b0;
        sel_a          = 3'd0;
        sel_b          = 3'd0;
        test_mode      = 1'b0;
        long_window    = 1'b0;
        challenge_mode = 1'b0;
        challenge      = '0;
        load           = 1'b0;
    endtask

    // Inputs go known before rst_n rises, and every output is checked in each
    // cycle of the synchronised release.
    task automatic release_reset(input string point);
        @(negedge clk);
        drive_idle();
        #1 rst_n = 1'b1;
        repeat (4) begin
            @(negedge clk);
            check_known({point, ", after release"});
        end
    endtask

    // Reset is asserted a few nanoseconds after a falling edge, checked before
    // the next rising edge, and held for three cycles with unknown inputs.
    task automatic reset_now(input string point);
        #3 rst_n = 1'b0;
        drive_unknown();
        #1 check_known({point, ", at once"});
        repeat (3) begin
            @(negedge clk);
            check_known({point, ", held"});
        end
        release_reset(point);
    endtask

    task automatic start_with(input logic [2:0] a, input logic [2:0] b, input logic test, input logic long,
                              input logic pick);
        @(negedge clk);
        sel_a          = a;
        sel_b          = b;
        test_mode      = test;
        long_window    = long;
        challenge_mode = pick;
        start          = 1'b1;
        @(negedge clk);
        start          = 1'b0;
    endtask

    task automatic start_run(input logic [2:0] a, input logic [2:0] b, input logic test);
        start_with(a, b, test, 1'b0, 1'b0);
    endtask

    task automatic reset_in_run(input logic [2:0] a, input logic [2:0] b, input logic test, input int cycles,
                                input string point);
        start_run(a, b, test);
        repeat (cycles) @(negedge clk);
        reset_now(point);
    endtask

    task automatic load_seed(input logic [15:0] value);
        @(negedge clk);
        challenge = value;
        load      = 1'b1;
        @(negedge clk);
        load      = 1'b0;
        check_known("load");
    endtask

    task automatic wait_idle();
        repeat (1300) begin
            @(negedge clk);
            if (busy === 1'b0) break;
        end
        repeat (2) @(negedge clk);
    endtask

    // -------------------------------------------------------------------------
    // Cases
    // -------------------------------------------------------------------------
    initial begin
        // asserted at time zero, before the rings rest and any clock edge
        rst_n    = 1'b0;
        ring_out = 'x;
        drive_unknown();
        #1 check_known("time zero, before the first clock edge");
        #4 ring_out = '0;
        repeat (3) begin
            @(negedge clk);
            check_known("time zero, held");
        end
        release_reset("time zero");

        // a challenge pair drawn from the reset state of the register
        start_with(3'd1, 3'd1, 1'b0, 1'b0, 1'b1);
        repeat (12) begin
            @(negedge clk);
            check_known("challenge from the reset state");
        end
        reset_now("challenge from the reset state");

        // asserted in each step of an evaluation
        reset_in_run(3'd2, 3'd5, 1'b0, 3,   "settle");
        reset_in_run(3'd2, 3'd5, 1'b0, 10,  "warm-up");
        reset_in_run(3'd1, 3'd3, 1'b0, 30,  "warm-up of a slow ring");
        reset_in_run(3'd2, 3'd5, 1'b0, 60,  "window");
        reset_in_run(3'd3, 3'd0, 1'b0, 145, "drain");
        reset_in_run(3'd6, 3'd6, 1'b1, 80,  "test mode");
        reset_in_run(3'd2, 3'd4, 1'b0, 40,  "timeout wait of a stopped ring");

        // asserted while idle with a result or an error held
        start_run(3'd2, 3'd5, 1'b0);
        wait_idle();
        check_known("done");
        reset_now("done held");
        start_run(3'd4, 3'd2, 1'b0);
        wait_idle();
        check_known("timeout");
        reset_now("error held");
        start_run(3'd7, 3'd7, 1'b0);
        wait_idle();
        reset_now("refused start held");

        // long window, challenge mode and loads
        start_with(3'd2, 3'd5, 1'b0, 1'b1, 1'b0);
        repeat (600) @(negedge clk);
        reset_now("long window");
        load_seed(16'h2341);
        start_with(3'd7, 3'd7, 1'b0, 1'b0, 1'b1);
        repeat (50) @(negedge clk);
        reset_now("challenge pair");
        start_with(3'd6, 3'd1, 1'b1, 1'b1, 1'b1);
        repeat (20) @(negedge clk);
        reset_now("challenge in test mode");
        load_seed(16'h0000);
        reset_now("zero load held");
        load_seed(16'hBEEF);
        reset_now("load held");
        start_run(3'd0, 3'd2, 1'b0);
        @(negedge clk);
        challenge = 16'h0001;
        load      = 1'b1;
        repeat (30) @(negedge clk);
        reset_now("load while busy");

        // a run straight after a reset
        start_run(3'd0, 3'd5, 1'b0);
        wait_idle();
        check_known("first run after reset");
        start_with(3'd3, 3'd3, 1'b0, 1'b1, 1'b1);
        wait_idle();
        check_known("first challenge run after reset");

        $display("checks: %0d points of 24 output bits", points);
        if (points == 0) $fatal(1, "agoring_counter_reset: nothing was checked");
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

    // watchdog
    initial begin
        #2_000_000;
        $fatal(1, "agoring_counter_reset: cases did not finish");
    end

endmodule
