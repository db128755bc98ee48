// =============================================================================
// agoring_counter_tb.sv         Icarus testbench of the pair counter
// =============================================================================
`timescale 1ns / 1ps

module agoring_counter_tb;

    localparam real CLK_PERIOD_NS  = 20.0;
    localparam real SHORT_NS       = 128 * CLK_PERIOD_NS;
    localparam real LONG_NS        = 1024 * CLK_PERIOD_NS;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic [2:0]  sel_a = '0;
    logic [2:0]  sel_b = '0;
    logic        test_mode = 1'b0;
    logic [7:0]  ring_out = '0;
    logic [7:0]  ring_en;
    logic        busy, done, error, response;
    logic [11:0] count;
    logic        long_window = 1'b0;
    logic        challenge_mode = 1'b0;
    logic [15:0] challenge = '0;
    logic        load = 1'b0;

    real         ring_mhz [8];
    logic [7:0]  ring_dead = '0;
    logic [7:0]  enabled_seen = '0;
    logic        busy_seen = 1'b0;
    int          passed = 0;
    int          failed = 0;

    agoring_counter dut (.*);

    always #(CLK_PERIOD_NS / 2) clk = ~clk;

    // -------------------------------------------------------------------------
    // Ring models
    // -------------------------------------------------------------------------
    // Each ring starts a fraction of a period after its enable and stops low
    // when disabled. A ring set to 0 MHz never runs, and ring_dead stops one
    // in the middle of a run.
    for (genvar i = 0; i < 8; i++) begin : ring
        always begin
            wait (ring_en[i]);
            if (ring_mhz[i] > 0.0) begin
                #(0.37 * 500.0 / ring_mhz[i]);
                while (ring_en[i] && !ring_dead[i]) begin
                    ring_out[i] = ~ring_out[i];
                    #(500.0 / ring_mhz[i]);
                end
                ring_out[i] = 1'b0;
            end
            wait (!ring_en[i]);
        end
    end

    // The ring counters are cleared with the result, so the last counts of a
    // run are kept here.
    logic [7:0][11:0] final_counts;

    always @(posedge clk) begin
        enabled_seen <= enabled_seen | ring_en;
        busy_seen    <= busy_seen | busy;
    end

    always @(negedge clk)
        if (busy) final_counts <= dut.ring_count;

    // Cycles from the enables rising to the window opening, of the last run
    int settle_count = 0;
    int window_after = -1;
    logic gate_before = 1'b0;
    always @(posedge clk) begin
        gate_before <= dut.gate;
        if (ring_en == '0)                settle_count <= 0;
        else                              settle_count <= settle_count + 1;
        if (dut.gate && !gate_before)     window_after <= settle_count;
    end

    // -------------------------------------------------------------------------
    // Helpers
    // -------------------------------------------------------------------------
    task automatic check(input string name, input bit ok);
        if (ok) begin
            passed++;
            $display("PASS  %s", name);
        end else begin
            failed++;
            $display("FAIL  %s  (busy=%b done=%b error=%b response=%b count=%0d ring_en=%b)",
                     name, busy, done, error, response, count, ring_en);
        end
    endtask

    // One start pulse, then wait for done or error with a bound of 1300
    // cycles.
    task automatic run(input logic [2:0] a, input logic [2:0] b, input logic test, input logic long,
                       input logic pick);
        @(negedge clk);
        enabled_seen   = '0;
        busy_seen      = 1'b0;
        sel_a          = a;
        sel_b          = b;
        test_mode      = test;
        long_window    = long;
        challenge_mode = pick;
        start          = 1'b1;
        @(negedge clk);
        start          = 1'b0;
        long_window    = 1'b0;
        challenge_mode = 1'b0;
        repeat (1300) begin
            @(negedge clk);
            if (!busy) break;
        end
        repeat (2) @(negedge clk);
    endtask

    task automatic evaluate(input logic [2:0] a, input logic [2:0] b, input logic test);
        run(a, b, test, 1'b0, 1'b0);
    endtask

    task automatic load_challenge(input logic [15:0] seed);
        @(negedge clk);
        challenge = seed;
        load      = 1'b1;
        @(negedge clk);
        load      = 1'b0;
        challenge = '0;
        @(negedge clk);
    endtask

    // Challenge register, from its polynomial and pair order
    function automatic logic [15:0] challenge_step(input logic [15:0] state);
        return state[0] ? (state >> 1) ^ 16'hB400 : state >> 1;
    endfunction

    function automatic logic [7:0] challenge_rings(input logic [15:0] state);
        int index = (int'(state) * 28) >> 16;
        for (int a = 0; a < 7; a++) begin
            if (index < 7 - a) return (8'd1 << a) | (8'd1 << (a + 1 + index));
            index -= 7 - a;
        end
        return 'x;
    endfunction

    // $isunknown is not reliable in Icarus 13, so a reduction XOR is used.
    function automatic bit known(input logic [23:0] outputs);
        return (^outputs) !== 1'bx;
    endfunction

    // Each end of the window moves a count by at most one ring period.
    function automatic bit near(input int measured, input real mhz, input bit long = 1'b0);
        real expected = mhz * (long ? LONG_NS : SHORT_NS) / 1000.0;
        return measured >= $floor(expected) - 1 && measured <= $ceil(expected) + 1;
    endfunction

    // -------------------------------------------------------------------------
    // Cases
    // -------------------------------------------------------------------------
    initial begin
        ring_mhz = '{103.0, 0.0, 100.0, 5.0, 0.0, 97.0, 0.0, 0.0};

        // reset
        repeat (3) @(negedge clk);
        check("reset, outputs known",
              known({ring_en, busy, done, error, response, count}));
        check("reset, outputs idle",
              {ring_en, busy, done, error, response, count} == '0);
        rst_n = 1'b1;
        repeat (3) @(negedge clk);

        // normal pair, both orders
        evaluate(3'd2, 3'd5, 1'b0);
        check("100 vs 97 MHz, done", done && !error && !busy && ring_en == '0);
        check("100 vs 97 MHz, window opens 8 or more cycles after the enables",
              window_after >= 8);
        check("100 vs 97 MHz, response 1", response == 1'b1);
        check("100 vs 97 MHz, count of ring 2", near(count, 100.0));
        check("100 vs 97 MHz, count of ring 5", near(dut.count_b, 97.0));
        check("100 vs 97 MHz, final counts read",
              count == final_counts[2] && dut.count_b == final_counts[5]);

        evaluate(3'd5, 3'd2, 1'b0);
        check("97 vs 100 MHz, response 0", done && !error && response == 1'b0);
        check("97 vs 100 MHz, count of ring 5", near(count, 97.0));

        // slow ring
        evaluate(3'd3, 3'd2, 1'b0);
        check("5 vs 100 MHz, done", done && !error);
        check("5 vs 100 MHz, count of ring 3", near(count, 5.0));
        check("5 vs 100 MHz, response 0", response == 1'b0);
        check("5 vs 100 MHz, final count read", count == final_counts[3]);

        // stopped ring
        evaluate(3'd2, 3'd7, 1'b0);
        check("stopped ring, error", error && !done && !busy && ring_en == '0);

        // a good run after the timeout
        evaluate(3'd5, 3'd0, 1'b0);
        check("recovery, 97 vs 103 MHz", done && !error && response == 1'b0 && near(count, 97.0));

        // ring dies in the window, then runs again
        fork
            evaluate(3'd2, 3'd5, 1'b0);
            begin
                repeat (60) @(negedge clk);
                ring_dead[5] = 1'b1;
            end
        join
        check("ring dies in window, error", error && !done && !busy && ring_en == '0);
        ring_dead[5] = 1'b0;

        fork
            evaluate(3'd2, 3'd5, 1'b0);
            begin
                wait (dut.gate);
                ring_dead[5] = 1'b1;
            end
        join
        check("ring dies as window opens, error", error && !done && !busy);
        ring_dead[5] = 1'b0;

        evaluate(3'd2, 3'd5, 1'b0);
        check("revived ring, done", done && !error && response == 1'b1);
        check("revived ring, counts", near(count, 100.0) && near(dut.count_b, 97.0));

        // equal selects outside test mode
        evaluate(3'd4, 3'd4, 1'b0);
        check("equal selects, error", error && !done && !busy);
        check("equal selects, nothing started", enabled_seen == '0 && !busy_seen);

        // test mode
        evaluate(3'd0, 3'd0, 1'b1);
        check("test mode, done", done && !error);
        check("test mode, ring 0 alone", enabled_seen == 8'b0000_0001);
        check("test mode, count of ring 0", near(count, 103.0));

        evaluate(3'd5, 3'd2, 1'b1);
        check("test mode, sel_b ignored", done && !error && enabled_seen == 8'b0010_0000);
        check("test mode, count of ring 5", near(count, 97.0) && response == 1'b0);

        // long window
        run(3'd2, 3'd5, 1'b0, 1'b1, 1'b0);
        check("long window, done", done && !error && response == 1'b1);
        check("long window, count of ring 2", near(count, 100.0, 1'b1));
        check("long window, count of ring 5", near(dut.count_b, 97.0, 1'b1));

        evaluate(3'd2, 3'd5, 1'b0);
        check("short window after a long one", done && near(count, 100.0) && near(dut.count_b, 97.0));

        // challenge mode, from a seed on pair (0,2) and its successor on (3,5)
        load_challenge(16'd2341);
        check("load, error low", !error && !busy);
        run(3'd4, 3'd4, 1'b0, 1'b0, 1'b1);
        check("challenge, pair of the seed", enabled_seen == challenge_rings(16'd2341));
        check("challenge, 103 vs 100 MHz", done && !error && response == 1'b1 && near(count, 103.0));
        run(3'd4, 3'd4, 1'b0, 1'b0, 1'b1);
        check("challenge, pair of the next state",
              enabled_seen == challenge_rings(challenge_step(16'd2341)) && enabled_seen == 8'b0010_1000);
        check("challenge, 5 vs 97 MHz", done && !error && response == 1'b0 && near(count, 5.0));

        load_challenge(16'd0);
        check("load of zero, error", error && !busy);
        load_challenge(16'd2341);
        check("load after zero, error cleared", !error);
        run(3'd0, 3'd1, 1'b1, 1'b0, 1'b1);
        check("challenge in test mode, ring 0 alone", done && enabled_seen == 8'b0000_0001 && near(count, 103.0));
        run(3'd4, 3'd4, 1'b0, 1'b0, 1'b1);
        check("challenge, state kept by test mode", enabled_seen == challenge_rings(16'd2341));

        // reset in the middle of a run
        fork
            evaluate(3'd2, 3'd5, 1'b0);
            begin
                repeat (40) @(negedge clk);
                #3 rst_n = 1'b0;
                #1 check("reset mid-run, enables cleared at once", ring_en == '0 && !busy);
                #30 rst_n = 1'b1;
            end
        join
        check("reset mid-run, outputs known",
              known({ring_en, busy, done, error, response, count}));

        // reset value of the challenge register, pair (0,1)
        run(3'd4, 3'd4, 1'b0, 1'b0, 1'b1);
        check("challenge after reset, pair (0,1)", enabled_seen == 8'b0000_0011 && error);

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "agoring_counter_tb: %0d case(s) failed", failed);
        $finish;
    end

endmodule
