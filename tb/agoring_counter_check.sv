// =============================================================================
// agoring_counter_check.sv      Self-checking testbench of the pair counter
// =============================================================================
`timescale 1ns / 1ps

module agoring_counter_check;

    localparam int     CLK_PS         = 20_000;
    localparam int     WINDOW_CYCLES  = 128;
    localparam int     TIMEOUT_CYCLES = 64;
    localparam int     SETTLE_CYCLES  = 8;
    localparam longint WINDOW_PS      = longint'(WINDOW_CYCLES) * CLK_PS;

    localparam int     RANDOM_RUNS    = 1500;
    localparam int     RUN_LIMIT      = 400;
    localparam int     REPORT_LIMIT   = 40;

    // Ring models run from 3 to 130 MHz, a quarter of them below 20 MHz.
    localparam int     SLOWEST_KHZ    = 3_000;
    localparam int     SLOW_KHZ       = 20_000;
    localparam int     FASTEST_KHZ    = 130_000;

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

    agoring_counter dut (.*);

    always #(CLK_PS / 2000.0) clk = ~clk;

    int          seed = 20_240_611;
    int          failures = 0;
    int          run = 0;
    string       run_name = "reset";

    function automatic longint now_ps();
        return longint'($realtime * 1000.0);
    endfunction

    function automatic longint edge_ps(input longint cycle_index);
        return CLK_PS / 2 + cycle_index * CLK_PS;
    endfunction

    task automatic fail(input string message);
        failures++;
        if (failures <= REPORT_LIMIT)
            $display("FAIL  %s: %s", run_name, message);
        else if (failures == REPORT_LIMIT + 1)
            $display("FAIL  further mismatches are counted but not printed");
    endtask

    // =========================================================================
    // Ring models
    // =========================================================================
    // Each ring starts ring_offset_ps after its enable and toggles every
    // ring_half_ps until it is disabled or killed, then rests low. Delays are
    // whole picoseconds, which lets the reference model place every edge.
    int          ring_half_ps   [8];
    int          ring_offset_ps [8];
    longint      ring_first_ps  [8];
    logic [7:0]  ring_stopped = '0;
    logic [7:0]  ring_dying   = '0;
    logic [7:0]  ring_dead    = '0;
    logic [7:0]  ring_running = '0;

    for (genvar i = 0; i < 8; i++) begin : ring
        always begin
            wait (ring_en[i]);
            ring_running[i]  = 1'b1;
            ring_first_ps[i] = -1;
            if (!ring_stopped[i]) begin
                #(ring_offset_ps[i] / 1000.0);
                while (ring_en[i] && !ring_dead[i]) begin
                    ring_out[i] = ~ring_out[i];
                    if (ring_out[i] && ring_first_ps[i] < 0) ring_first_ps[i] = now_ps();
                    #(ring_half_ps[i] / 1000.0);
                end
                ring_out[i] = 1'b0;
            end
            wait (!ring_en[i]);
            ring_running[i] = 1'b0;
        end
    end

    // =========================================================================
    // Reference model
    // =========================================================================
    // A count is the number of ring rising edges inside a window of exactly
    // WINDOW_PS. Each end of the window can take or lose the edge nearest to
    // it, so the count lies within one of frequency x window.
    function automatic int count_high(input int half_ps);
        return int'(WINDOW_PS / (2 * longint'(half_ps))) + 1;
    endfunction

    function automatic int count_low(input int half_ps);
        longint period = 2 * longint'(half_ps);
        return int'(WINDOW_PS / period) - (WINDOW_PS % period == 0 ? 1 : 0);
    endfunction

    // First rising edge of a ring at or after (inclusive) or after time_ps
    function automatic longint ring_edge_after(input int i, input longint time_ps, input bit inclusive);
        longint period = 2 * longint'(ring_half_ps[i]);
        longint first  = ring_first_ps[i];
        longint found;
        if (first > time_ps) return first;
        found = first + ((time_ps - first) / period) * period;
        if (found == time_ps && inclusive) return found;
        return found + period;
    endfunction

    // First clk edge at or after (inclusive) or after time_ps
    function automatic longint clk_edge_after(input longint time_ps, input bit inclusive);
        longint offset = time_ps - CLK_PS / 2;
        longint index  = offset / CLK_PS;
        if (index * CLK_PS < offset || (!inclusive && index * CLK_PS == offset)) index++;
        return index;
    endfunction

    // Cycle of the last acknowledge through a ring and its clk synchroniser.
    // The ring takes its n-th rising edge after the request, and clk takes
    // that result at the next edge. A tie between edges can resolve either
    // way, so the inclusive call gives the earliest cycle and the other the
    // latest.
    function automatic longint acknowledge_cycle(input logic [7:0] rings, input longint request_cycle,
                                                 input int ring_edges, input bit earliest);
        longint latest_cycle = 0;
        longint edge_time, cycle_index;
        for (int i = 0; i < 8; i++)
            if (rings[i]) begin
                edge_time   = ring_edge_after(i, edge_ps(request_cycle), earliest)
                            + (ring_edges - 1) * 2 * longint'(ring_half_ps[i]);
                cycle_index = clk_edge_after(edge_time, earliest);
                if (cycle_index > latest_cycle) latest_cycle = cycle_index;
            end
        return latest_cycle;
    endfunction

    // =========================================================================
    // Monitor and scoreboard
    // =========================================================================
    typedef enum logic {IDLE, BUSY} phase_t;

    // Inputs as taken at the last clk edge
    longint      cycle = -1;
    int          released_edges = 0;
    logic        start_seen, active_seen, test_seen;
    logic [2:0]  sel_a_seen, sel_b_seen;

    always @(negedge rst_n) released_edges = 0;

    always @(posedge clk) begin
        cycle++;
        start_seen  = start;
        sel_a_seen  = sel_a;
        sel_b_seen  = sel_b;
        test_seen   = test_mode;
        active_seen = rst_n && released_edges >= 2;
        if (!rst_n)                   released_edges = 0;
        else if (released_edges < 3)  released_edges++;
    end

    // Model state
    phase_t      phase = IDLE;
    logic        held_done = 1'b0, held_error = 1'b0, held_response = 1'b0;
    logic [11:0] held_count = '0;
    logic [7:0]  stale = '0;
    int          closed_runs = 0;

    // Evaluation in flight
    logic [2:0]  run_a, run_b;
    logic        run_test, run_stale;
    logic [7:0]  run_rings;
    longint      start_cycle, open_cycle, close_cycle, count_cycle;
    int          window_opens;
    logic        gate_before = 1'b0;

    // Coverage of the model's predictions
    int          runs_done = 0, runs_stopped = 0, runs_dying = 0, runs_refused = 0;
    int          runs_test = 0, runs_test_equal = 0, runs_reset = 0, runs_stale = 0;
    int          runs_close = 0, runs_slow = 0, runs_fast = 0;

    function automatic string outputs_text();
        return $sformatf("ring_en %b busy %b done %b error %b response %b count %0d",
                         ring_en, busy, done, error, response, count);
    endfunction

    task automatic expect_idle();
        if (busy !== 1'b0 || ring_en !== '0 || done !== held_done || error !== held_error ||
            response !== held_response || count !== held_count)
            fail($sformatf("idle outputs moved: %s, held done %b error %b response %b count %0d",
                           outputs_text(), held_done, held_error, held_response, held_count));
    endtask

    task automatic open_run();
        start_cycle  = cycle;
        run_a        = sel_a_seen;
        run_b        = sel_b_seen;
        run_test     = test_seen;
        run_rings    = (8'd1 << run_a) | (run_test ? 8'd0 : 8'd1 << run_b);
        run_stale    = |(stale & run_rings);
        window_opens = 0;
        open_cycle   = -1;
        close_cycle  = -1;
        count_cycle  = -1;
        if (run_test) run_name = $sformatf("run %0d (%0d/%0d test)", run, run_a, run_b);
        else          run_name = $sformatf("run %0d (%0d/%0d)", run, run_a, run_b);

        if (!run_test && run_a == run_b) begin
            runs_refused++;
            if (busy !== 1'b0 || ring_en !== '0 || done !== 1'b0 || error !== 1'b1 ||
                response !== 1'b0 || count !== '0)
                fail($sformatf("equal selects not refused: %s", outputs_text()));
            held_done     = 1'b0;
            held_error    = 1'b1;
            held_response = 1'b0;
            held_count    = '0;
            closed_runs++;
        end else begin
            if (run_test)           runs_test++;
            if (run_test && run_a == run_b) runs_test_equal++;
            if (run_stale)          runs_stale++;
            if (busy !== 1'b1 || ring_en !== run_rings || done !== 1'b0 || error !== 1'b0 ||
                response !== 1'b0 || count !== '0)
                fail($sformatf("start: %s, expected ring_en %b", outputs_text(), run_rings));
            phase = BUSY;
        end
    endtask

    task automatic check_window();
        longint earliest, latest;

        // The window opens after the settle step, one flush cycle and the
        // clear acknowledge (three ring edges, then two clk flops and the
        // sequencer).
        earliest = acknowledge_cycle(run_rings, start_cycle + SETTLE_CYCLES + 1, 3, 1'b1) + 2;
        latest   = acknowledge_cycle(run_rings, start_cycle + SETTLE_CYCLES + 1, 3, 1'b0) + 2;
        if (window_opens != 1)
            fail($sformatf("window opened %0d times", window_opens));
        else if (open_cycle < earliest)
            fail($sformatf("window opened %0d cycles after the enables, before settle and warm-up allow (%0d)",
                           open_cycle - start_cycle, earliest - start_cycle));
        else if (!run_stale && open_cycle > latest)
            fail($sformatf("window opened %0d cycles after the enables, expected %0d",
                           open_cycle - start_cycle, latest - start_cycle));
        else if (close_cycle - open_cycle != WINDOW_CYCLES)
            fail($sformatf("window lasted %0d cycles", close_cycle - open_cycle));
    endtask

    task automatic close_run(input longint end_cycle);
        logic        stopped, dying;
        int          low_a, high_a, low_b, high_b;
        logic [11:0] count_b;
        longint      earliest, latest;

        stopped = |(ring_stopped & run_rings);
        dying   = |(ring_dying & run_rings);
        count_b = dut.count_b;

        if (ring_en !== '0)
            fail($sformatf("enables still high at the end: %s", outputs_text()));

        // stopped ring
        if (stopped) begin
            runs_stopped++;
            if (done !== 1'b0 || error !== 1'b1 || response !== 1'b0 || count !== '0)
                fail($sformatf("stopped ring not reported: %s", outputs_text()));
            if (window_opens != 0)
                fail("window opened with a stopped ring");
            // After a timeout the flush can wait too, and time out itself.
            earliest = start_cycle + SETTLE_CYCLES + 1 + TIMEOUT_CYCLES;
            latest   = earliest;
            if (run_stale) begin
                earliest = earliest - 1;
                latest   = latest + TIMEOUT_CYCLES;
            end
            if (end_cycle < earliest || end_cycle > latest)
                fail($sformatf("stopped ring ended the run %0d cycles after start, expected %0d..%0d",
                               end_cycle - start_cycle, earliest - start_cycle, latest - start_cycle));

        // ring dies in the window
        end else if (dying) begin
            runs_dying++;
            if (done !== 1'b0 || error !== 1'b1 || response !== 1'b0 || count !== '0)
                fail($sformatf("dead ring not reported: %s", outputs_text()));
            check_window();
            if (window_opens == 1 && end_cycle - close_cycle != TIMEOUT_CYCLES)
                fail($sformatf("dead ring ended the run %0d cycles after the window, expected %0d",
                               end_cycle - close_cycle, TIMEOUT_CYCLES));

        // complete evaluation
        end else begin
            runs_done++;
            low_a  = count_low(ring_half_ps[run_a]);
            high_a = count_high(ring_half_ps[run_a]);
            low_b  = count_low(ring_half_ps[run_b]);
            high_b = count_high(ring_half_ps[run_b]);
            if (done !== 1'b1 || error !== 1'b0)
                fail($sformatf("evaluation not done: %s", outputs_text()));
            if (count < low_a || count > high_a)
                fail($sformatf("count %0d of ring %0d outside %0d..%0d", count, run_a, low_a, high_a));
            if (count_cycle != end_cycle - 1)
                fail($sformatf("count changed %0d cycles before done", end_cycle - count_cycle));

            if (run_test) begin
                if (response !== 1'b0 || count_b !== '0)
                    fail($sformatf("test mode: response %b, second count %0d", response, count_b));
            end else begin
                if (count_b < low_b || count_b > high_b)
                    fail($sformatf("count %0d of ring %0d outside %0d..%0d", count_b, run_b, low_b, high_b));
                if (low_a > high_b && response !== 1'b1)
                    fail($sformatf("response %b, expected 1 (%0d vs %0d counts)", response, count, count_b));
                if (high_a <= low_b && response !== 1'b0)
                    fail($sformatf("response %b, expected 0 (%0d vs %0d counts)", response, count, count_b));
                if (response !== (count > count_b))
                    fail($sformatf("response %b from counts %0d and %0d", response, count, count_b));
                if (low_a <= high_b && high_a >= low_b) runs_close++;
            end
            if (ring_half_ps[run_a] > half_of(10_000) || (!run_test && ring_half_ps[run_b] > half_of(10_000)))
                runs_slow++;
            if (ring_half_ps[run_a] < half_of(100_000) || (!run_test && ring_half_ps[run_b] < half_of(100_000)))
                runs_fast++;

            // Done follows the second ring edge after the window by two clk
            // flops, the sequencer, the latch and the result cycle.
            check_window();
            if (window_opens == 1) begin
                earliest = acknowledge_cycle(run_rings, close_cycle, 2, 1'b1) + 4;
                latest   = acknowledge_cycle(run_rings, close_cycle, 2, 1'b0) + 4;
                if (end_cycle < earliest || end_cycle > latest)
                    fail($sformatf("done %0d cycles after the window, expected %0d..%0d",
                                   end_cycle - close_cycle, earliest - close_cycle, latest - close_cycle));
            end
        end

        // A timeout in the warm-up leaves the running rings cleared, and one in
        // the drain leaves the dead ring counting. Either state must be
        // flushed by the next run of that ring, which delays its window.
        if (stopped)    stale = stale | (run_rings & ~ring_stopped);
        else if (dying) stale = (stale & ~run_rings) | (run_rings & ring_dying);
        else            stale = stale & ~run_rings;
        if (error !== (stopped || dying)) stale = stale | run_rings;

        held_done     = done;
        held_error    = error;
        held_response = response;
        held_count    = count;
        phase         = IDLE;
        closed_runs++;
    endtask

    // Outputs are sampled at the falling edge, half a cycle after the rising
    // edge that the model steps over.
    always @(negedge clk) begin
        if (!rst_n) begin
            if ({ring_en, busy, done, error, response, count} !== '0)
                fail($sformatf("reset held, outputs %s", outputs_text()));
            if (phase == BUSY) begin
                runs_reset++;
                closed_runs++;
            end
            phase         = IDLE;
            held_done     = 1'b0;
            held_error    = 1'b0;
            held_response = 1'b0;
            held_count    = '0;
            stale         = '0;
            gate_before   = 1'b0;
        end else begin
            // window monitor
            if (dut.gate && !gate_before) begin
                window_opens++;
                open_cycle = cycle;
            end
            if (!dut.gate && gate_before) close_cycle = cycle;
            if (dut.gate && phase != BUSY) fail("gate high while idle");
            gate_before = dut.gate;

            if (phase == IDLE) begin
                if (start_seen && active_seen) open_run();
                else                           expect_idle();
            end else if (busy === 1'b1) begin
                if (ring_en !== run_rings || done !== 1'b0 || error !== 1'b0 || response !== 1'b0)
                    fail($sformatf("busy, outputs %s, expected ring_en %b", outputs_text(), run_rings));
                if (count !== '0 && count_cycle < 0) count_cycle = cycle;
            end else begin
                close_run(cycle);
            end
        end
    end

    // =========================================================================
    // Stimulus
    // =========================================================================
    function automatic int random_range(input int low, input int high);
        return low + int'($unsigned($random(seed)) % (high - low + 1));
    endfunction

    function automatic bit chance(input int percent);
        return random_range(0, 99) < percent;
    endfunction

    // Half periods are rounded up to keep each ring at or below its frequency.
    function automatic int half_of(input int khz);
        return (500_000_000 + khz - 1) / khz;
    endfunction

    // A ring set to 0 MHz never runs, and an offset of 0 draws one.
    task automatic set_ring(input int i, input int mhz, input int offset_ps);
        ring_half_ps[i]   = mhz > 0 ? half_of(1000 * mhz) : half_of(FASTEST_KHZ);
        ring_offset_ps[i] = offset_ps > 0 ? offset_ps : random_range(1, 2 * ring_half_ps[i] - 1);
        ring_stopped[i]   = mhz == 0;
        ring_dying[i]     = 1'b0;
    endtask

    task automatic randomise_rings();
        for (int i = 0; i < 8; i++) begin
            if (chance(25)) ring_half_ps[i] = half_of(random_range(SLOWEST_KHZ, SLOW_KHZ));
            else            ring_half_ps[i] = half_of(random_range(SLOW_KHZ, FASTEST_KHZ));
            ring_offset_ps[i] = random_range(1, 2 * ring_half_ps[i] - 1);
            ring_stopped[i]   = chance(4);
            ring_dying[i]     = !ring_stopped[i] && chance(4);
        end
    endtask

    task automatic next_cycle();
        @(negedge clk);
        #1;
    endtask

    task automatic apply_reset(input int offset_ps, input int hold_cycles);
        #(offset_ps / 1000.0) rst_n = 1'b0;
        #1;
        if ({ring_en, busy, done, error, response, count} !== '0)
            fail($sformatf("reset asserted, outputs not cleared at once: %s", outputs_text()));
        repeat (hold_cycles) @(negedge clk);
        #1 rst_n = 1'b1;
        repeat (4) next_cycle();
    endtask

    // One evaluation. A ring marked dying stops die_cycles into the window,
    // and reset_cycles > 0 asserts reset that many cycles after the start.
    task automatic evaluate(input logic [2:0] a, input logic [2:0] b, input logic test,
                            input int die_cycles, input int reset_cycles);
        int closed_before, window_cycles;
        bit reset_done;

        run++;
        wait (ring_running == '0);
        next_cycle();
        closed_before = closed_runs;
        window_cycles = 0;
        reset_done    = 1'b0;
        sel_a         = a;
        sel_b         = b;
        test_mode     = test;
        start         = 1'b1;
        next_cycle();
        start         = 1'b0;

        // held inputs move during the run
        for (int cycles = 1; cycles <= RUN_LIMIT && closed_runs == closed_before; cycles++) begin
            sel_a     = 3'(random_range(0, 7));
            sel_b     = 3'(random_range(0, 7));
            test_mode = chance(50);
            if (dut.gate) window_cycles++;
            if (die_cycles > 0 && window_cycles == die_cycles) ring_dead = ring_dying;
            if (cycles == reset_cycles) begin
                apply_reset(random_range(1, CLK_PS - 1), random_range(1, 3));
                reset_done = 1'b1;
                break;
            end
            next_cycle();
        end

        if (closed_runs == closed_before && !reset_done) begin
            fail($sformatf("no end within %0d cycles: %s", RUN_LIMIT, outputs_text()));
            apply_reset(1_000, 2);
        end
        ring_dead = '0;
        repeat (random_range(1, 4)) next_cycle();
    endtask

    // =========================================================================
    // Cases
    // =========================================================================
    initial begin
        if ($value$plusargs("seed=%d", seed)) $display("seed %0d", seed);
        for (int i = 0; i < 8; i++) set_ring(i, 100, 0);

        // reset from time zero
        repeat (3) @(negedge clk);
        #1 rst_n = 1'b1;
        repeat (4) next_cycle();

        // normal pairs, both orders
        set_ring(2, 100, 0);
        set_ring(5, 97, 0);
        evaluate(3'd2, 3'd5, 1'b0, 0, 0);
        evaluate(3'd5, 3'd2, 1'b0, 0, 0);

        // slowest and fastest rings
        set_ring(3, 3, 0);
        set_ring(6, 130, 0);
        evaluate(3'd3, 3'd6, 1'b0, 0, 0);
        evaluate(3'd6, 3'd3, 1'b0, 0, 0);
        set_ring(3, 3, 2 * half_of(3_000) - 1);
        evaluate(3'd6, 3'd3, 1'b0, 0, 0);

        // Equal rings on one phase, and rings on the clock edges, put every
        // synchroniser on a tie.
        set_ring(0, 100, 1_234);
        set_ring(1, 100, 1_234);
        evaluate(3'd0, 3'd1, 1'b0, 0, 0);
        set_ring(0, 100, 10_000);
        set_ring(1, 100, 10_000);
        evaluate(3'd1, 3'd0, 1'b0, 0, 0);
        set_ring(4, 50, 20_000);
        evaluate(3'd4, 3'd0, 1'b0, 0, 0);

        // stopped ring, then the same rings again
        set_ring(7, 0, 0);
        evaluate(3'd2, 3'd7, 1'b0, 0, 0);
        set_ring(7, 4, 0);
        evaluate(3'd7, 3'd2, 1'b0, 0, 0);
        set_ring(2, 0, 0);
        evaluate(3'd2, 3'd5, 1'b0, 0, 0);
        set_ring(2, 100, 0);

        // dying ring, then revived
        ring_dying[5] = 1'b1;
        evaluate(3'd2, 3'd5, 1'b0, 2, 0);
        evaluate(3'd5, 3'd2, 1'b0, 120, 0);
        ring_dying[5] = 1'b0;
        evaluate(3'd2, 3'd5, 1'b0, 0, 0);

        // equal selects, outside and in test mode
        evaluate(3'd4, 3'd4, 1'b0, 0, 0);
        evaluate(3'd4, 3'd4, 1'b1, 0, 0);
        evaluate(3'd5, 3'd2, 1'b1, 0, 0);
        set_ring(6, 0, 0);
        evaluate(3'd5, 3'd6, 1'b1, 0, 0);
        evaluate(3'd6, 3'd5, 1'b1, 0, 0);
        set_ring(6, 130, 0);

        // reset mid-run and while idle
        evaluate(3'd2, 3'd5, 1'b0, 0, 4);
        evaluate(3'd2, 3'd5, 1'b0, 0, 11);
        evaluate(3'd2, 3'd5, 1'b0, 0, 80);
        evaluate(3'd2, 3'd5, 1'b0, 0, 150);
        evaluate(3'd2, 3'd5, 1'b0, 0, 0);
        apply_reset(3_000, 1);
        evaluate(3'd5, 3'd2, 1'b0, 0, 0);

        // random runs
        for (int n = 0; n < RANDOM_RUNS; n++) begin
            logic [2:0] a, b;
            randomise_rings();
            a = 3'(random_range(0, 7));
            b = 3'(random_range(0, 7));
            if (chance(10)) begin
                ring_half_ps[b] = ring_half_ps[a];
                if (chance(50)) ring_offset_ps[b] = ring_offset_ps[a];
            end
            evaluate(a, b, chance(20), random_range(2, 120), chance(3) ? random_range(1, 280) : 0);
        end

        run_name = "summary";
        $display("runs: %0d done, %0d stopped ring, %0d dead ring, %0d refused, %0d reset mid-run",
                 runs_done, runs_stopped, runs_dying, runs_refused, runs_reset);
        $display("also: %0d in test mode (%0d with equal selects), %0d after a timeout, %0d close pairs, %0d with a slow ring, %0d with a fast ring",
                 runs_test, runs_test_equal, runs_stale, runs_close, runs_slow, runs_fast);
        if (runs_done == 0 || runs_stopped == 0 || runs_dying == 0 || runs_refused == 0 || runs_reset == 0 ||
            runs_test_equal == 0 || runs_stale == 0 || runs_close == 0 || runs_slow == 0 || runs_fast == 0)
            $fatal(1, "agoring_counter_check: a class of runs was never reached");
        $display("failures = %0d", failures);
        $finish;
    end

    // watchdog
    initial begin
        #((RANDOM_RUNS + 100) * RUN_LIMIT * CLK_PS / 1000.0);
        $fatal(1, "agoring_counter_check: cases did not finish");
    end

endmodule
