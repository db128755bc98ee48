// =============================================================================
// agoring_counter_check.sv      Self-checking testbench of the pair counter
// =============================================================================
`timescale 1ns / 1ps

module agoring_counter_check;

    localparam int     CLK_PS         = 20_000;
    localparam int     SHORT_CYCLES   = 128;
    localparam int     LONG_CYCLES    = 1024;
    localparam int     TIMEOUT_CYCLES = 64;
    localparam int     SETTLE_CYCLES  = 8;

    localparam int     RANDOM_RUNS    = 1500;
    localparam int     RUN_LIMIT      = 1300;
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
    logic        long_window = 1'b0;
    logic        challenge_mode = 1'b0;
    logic [15:0] challenge = '0;
    logic        load = 1'b0;

    agoring_counter dut (.*);

    always #(CLK_PS / 2000.0) clk = ~clk;

    int          seed = 20_240_611;
    int          failures = 0;
    int          run = 0;
    int          evaluations = 0;
    int          load_pulses = 0;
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
    // window_cycles clk periods. Each end of the window can take or lose the
    // edge nearest to it, so the count lies within one of frequency x window.
    function automatic int count_high(input int half_ps, input int window_cycles);
        longint window_ps = longint'(window_cycles) * CLK_PS;
        return int'(window_ps / (2 * longint'(half_ps))) + 1;
    endfunction

    function automatic int count_low(input int half_ps, input int window_cycles);
        longint window_ps = longint'(window_cycles) * CLK_PS;
        longint period    = 2 * longint'(half_ps);
        return int'(window_ps / period) - (window_ps % period == 0 ? 1 : 0);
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

    // -------------------------------------------------------------------------
    // Challenge register
    // -------------------------------------------------------------------------
    // Galois form with the feedback mask 0xB400, stepping right.
    function automatic logic [15:0] lfsr_next(input logic [15:0] state);
        logic [15:0] shifted = state >> 1;
        return state[0] ? shifted ^ 16'hB400 : shifted;
    endfunction

    // Index (state * 28) >> 16 counted through the pairs a < b, a first.
    function automatic logic [7:0] lfsr_rings(input logic [15:0] state);
        int remaining = (int'(state) * 28) >> 16;
        for (int a = 0; a < 7; a++) begin
            if (remaining < 7 - a) return (8'd1 << a) | (8'd1 << (a + 1 + remaining));
            remaining -= 7 - a;
        end
        return '0;
    endfunction

    function automatic int ring_of(input logic [7:0] rings, input bit upper);
        int found = -1;
        for (int i = 0; i < 8; i++)
            if (rings[i] && (found < 0 || upper)) found = i;
        return found;
    endfunction

    // The model is only as good as its register, so its period, its pair
    // spread and the named pairs are checked first.
    task automatic check_reference();
        logic [15:0] state = 16'h0001;
        int          period = 0;
        int          per_pair [28];
        int          low = 65_535, high = 0, index;
        for (int n = 0; n < 28; n++) per_pair[n] = 0;
        do begin
            index = (int'(state) * 28) >> 16;
            per_pair[index]++;
            state = lfsr_next(state);
            period++;
        end while (state != 16'h0001 && period <= 65_535);
        for (int n = 0; n < 28; n++) begin
            if (per_pair[n] < low)  low  = per_pair[n];
            if (per_pair[n] > high) high = per_pair[n];
        end
        if (period != 65_535) fail($sformatf("reference register period %0d", period));
        if (low != 2340 || high != 2341) fail($sformatf("reference pairs hold %0d to %0d states", low, high));
        if (lfsr_rings(16'd1) != 8'b0000_0011 || lfsr_rings(16'd14_044) != 8'b1000_0001 ||
            lfsr_rings(16'd16_384) != 8'b0000_0110 || lfsr_rings(16'hFFFF) != 8'b1100_0000)
            fail("reference pair order");
    endtask

    // =========================================================================
    // Monitor and scoreboard
    // =========================================================================
    typedef enum logic {IDLE, BUSY} phase_t;

    // Inputs as taken at the last clk edge
    longint      cycle = -1;
    int          released_edges = 0;
    logic        start_seen, active_seen, test_seen, long_seen, pick_seen, load_seen;
    logic [2:0]  sel_a_seen, sel_b_seen;
    logic [15:0] challenge_seen;

    always @(negedge rst_n) released_edges = 0;

    always @(posedge clk) begin
        cycle++;
        start_seen     = start;
        sel_a_seen     = sel_a;
        sel_b_seen     = sel_b;
        test_seen      = test_mode;
        long_seen      = long_window;
        pick_seen      = challenge_mode;
        load_seen      = load;
        challenge_seen = challenge;
        active_seen    = rst_n && released_edges >= 2;
        if (!rst_n)                   released_edges = 0;
        else if (released_edges < 3)  released_edges++;
    end

    // Model state
    phase_t      phase = IDLE;
    logic        held_done = 1'b0, held_error = 1'b0, held_response = 1'b0;
    logic [11:0] held_count = '0;
    logic [15:0] lfsr = 16'h0001;
    logic [7:0]  failed_rings = '0;
    int          closed_runs = 0;

    // Evaluation in flight
    logic [2:0]  run_a, run_b;
    logic        run_test, run_pick;
    logic [7:0]  run_rings;
    int          run_cycles;
    longint      start_cycle, open_cycle, close_cycle, count_cycle;
    int          window_opens;
    logic        gate_before = 1'b0;

    // Coverage of the model's predictions
    int          runs_done = 0, runs_stopped = 0, runs_dying = 0, runs_refused = 0;
    int          runs_test = 0, runs_test_equal = 0, runs_reset = 0, runs_after_error = 0;
    int          runs_close = 0, runs_slow = 0, runs_fast = 0;
    int          runs_long = 0, runs_pick = 0, runs_pick_test = 0, runs_pick_equal = 0;
    int          loads_taken = 0, loads_zero = 0, loads_busy = 0, loads_with_start = 0;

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

    // A load is taken only while idle and without a start in the same cycle.
    task automatic take_load();
        loads_taken++;
        if (challenge_seen != '0) begin
            lfsr       = challenge_seen;
            held_error = 1'b0;
        end else begin
            loads_zero++;
            held_error = 1'b1;
        end
    endtask

    task automatic open_run();
        if (load_seen) loads_with_start++;
        start_cycle  = cycle;
        run_test     = test_seen;
        run_pick     = pick_seen && !test_seen;
        run_cycles   = long_seen ? LONG_CYCLES : SHORT_CYCLES;
        if (run_pick) begin
            run_rings = lfsr_rings(lfsr);
            run_a     = 3'(ring_of(run_rings, 1'b0));
            run_b     = 3'(ring_of(run_rings, 1'b1));
            lfsr      = lfsr_next(lfsr);
        end else begin
            run_a     = sel_a_seen;
            run_b     = sel_b_seen;
            run_rings = (8'd1 << run_a) | (run_test ? 8'd0 : 8'd1 << run_b);
        end
        window_opens = 0;
        open_cycle   = -1;
        close_cycle  = -1;
        count_cycle  = -1;
        run_name     = $sformatf("run %0d (%0d/%0d", run, run_a, run_b);
        if (run_test)  run_name = {run_name, " test"};
        if (run_pick)  run_name = {run_name, " challenge"};
        if (long_seen) run_name = {run_name, " long"};
        run_name     = {run_name, ")"};

        if (!run_test && !pick_seen && run_a == run_b) begin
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
            if (run_test)                      runs_test++;
            if (run_test && run_a == run_b)    runs_test_equal++;
            if (run_test && pick_seen)         runs_pick_test++;
            if (run_pick)                      runs_pick++;
            if (run_pick && sel_a_seen == sel_b_seen) runs_pick_equal++;
            if (long_seen)                     runs_long++;
            if (|(failed_rings & run_rings))   runs_after_error++;
            if (busy !== 1'b1 || ring_en !== run_rings || done !== 1'b0 || error !== 1'b0 ||
                response !== 1'b0 || count !== '0)
                fail($sformatf("start: %s, expected ring_en %b", outputs_text(), run_rings));
            phase = BUSY;
        end
    endtask

    task automatic check_window();
        longint earliest, latest;

        // The window opens after the settle step and the warm-up acknowledge
        // (one ring edge after the release, then two clk flops and the
        // sequencer).
        earliest = acknowledge_cycle(run_rings, start_cycle + SETTLE_CYCLES, 1, 1'b1) + 2;
        latest   = acknowledge_cycle(run_rings, start_cycle + SETTLE_CYCLES, 1, 1'b0) + 2;
        if (window_opens != 1)
            fail($sformatf("window opened %0d times", window_opens));
        else if (open_cycle < earliest || open_cycle > latest)
            fail($sformatf("window opened %0d cycles after the enables, expected %0d..%0d",
                           open_cycle - start_cycle, earliest - start_cycle, latest - start_cycle));
        else if (close_cycle - open_cycle != run_cycles)
            fail($sformatf("window lasted %0d cycles, expected %0d", close_cycle - open_cycle, run_cycles));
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
            if (end_cycle != start_cycle + SETTLE_CYCLES + TIMEOUT_CYCLES)
                fail($sformatf("stopped ring ended the run %0d cycles after start, expected %0d",
                               end_cycle - start_cycle, SETTLE_CYCLES + TIMEOUT_CYCLES));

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
            low_a  = count_low(ring_half_ps[run_a], run_cycles);
            high_a = count_high(ring_half_ps[run_a], run_cycles);
            low_b  = count_low(ring_half_ps[run_b], run_cycles);
            high_b = count_high(ring_half_ps[run_b], run_cycles);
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

        if (error === 1'b1) failed_rings = run_rings;
        else                failed_rings = '0;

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
            lfsr          = 16'h0001;
            failed_rings  = '0;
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
                if (start_seen && active_seen) begin
                    open_run();
                end else begin
                    if (load_seen && active_seen) take_load();
                    expect_idle();
                end
            end else if (busy === 1'b1) begin
                if (load_seen) loads_busy++;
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

    task automatic quiet_inputs();
        start          = 1'b0;
        long_window    = 1'b0;
        challenge_mode = 1'b0;
        challenge      = '0;
        load           = 1'b0;
    endtask

    task automatic apply_reset(input int offset_ps, input int hold_cycles);
        #(offset_ps / 1000.0) rst_n = 1'b0;
        #1;
        if ({ring_en, busy, done, error, response, count} !== '0)
            fail($sformatf("reset asserted, outputs not cleared at once: %s", outputs_text()));
        repeat (hold_cycles) @(negedge clk);
        #1 rst_n = 1'b1;
        quiet_inputs();
        repeat (4) next_cycle();
    endtask

    // One load pulse while idle
    task automatic load_seed(input logic [15:0] value);
        run++;
        load_pulses++;
        run_name = $sformatf("run %0d (load %04h)", run, value);
        wait (ring_running == '0);
        next_cycle();
        challenge = value;
        load      = 1'b1;
        next_cycle();
        quiet_inputs();
        next_cycle();
    endtask

    // One evaluation. A ring marked dying stops die_cycles into the window,
    // reset_cycles > 0 asserts reset that many cycles after the start, noisy
    // drives load and start at random during the run, and beside raises load
    // in the start cycle.
    task automatic evaluate_with(input logic [2:0] a, input logic [2:0] b, input logic test, input logic long,
                                 input logic pick, input int die_cycles, input int reset_cycles, input bit noisy,
                                 input bit beside = 1'b0);
        int closed_before, window_cycles;
        bit reset_done;

        run++;
        evaluations++;
        wait (ring_running == '0);
        next_cycle();
        closed_before  = closed_runs;
        window_cycles  = 0;
        reset_done     = 1'b0;
        sel_a          = a;
        sel_b          = b;
        test_mode      = test;
        long_window    = long;
        challenge_mode = pick;
        challenge      = beside ? 16'h1234 : 16'h0000;
        load           = beside;
        start          = 1'b1;
        next_cycle();
        start          = 1'b0;
        load           = 1'b0;

        // held inputs move during the run
        for (int cycles = 1; cycles <= RUN_LIMIT && closed_runs == closed_before; cycles++) begin
            sel_a          = 3'(random_range(0, 7));
            sel_b          = 3'(random_range(0, 7));
            test_mode      = chance(50);
            long_window    = chance(50);
            challenge_mode = chance(50);
            if (noisy) begin
                challenge = chance(30) ? '0 : 16'(random_range(0, 65_535));
                load      = chance(30);
                start     = chance(10);
            end
            if (dut.gate) window_cycles++;
            if (die_cycles > 0 && window_cycles == die_cycles) ring_dead = ring_dying;
            if (cycles == reset_cycles) begin
                apply_reset(random_range(1, CLK_PS - 1), random_range(1, 3));
                reset_done = 1'b1;
                break;
            end
            next_cycle();
        end
        quiet_inputs();

        if (closed_runs == closed_before && !reset_done) begin
            fail($sformatf("no end within %0d cycles: %s", RUN_LIMIT, outputs_text()));
            apply_reset(1_000, 2);
        end
        ring_dead = '0;
        repeat (random_range(1, 4)) next_cycle();
    endtask

    task automatic evaluate(input logic [2:0] a, input logic [2:0] b, input logic test,
                            input int die_cycles, input int reset_cycles);
        evaluate_with(a, b, test, 1'b0, 1'b0, die_cycles, reset_cycles, 1'b0);
    endtask

    task automatic evaluate_long(input logic [2:0] a, input logic [2:0] b, input logic test, input int die_cycles);
        evaluate_with(a, b, test, 1'b1, 1'b0, die_cycles, 0, 1'b0);
    endtask

    task automatic evaluate_challenge(input logic [2:0] a, input logic [2:0] b, input logic test);
        evaluate_with(a, b, test, 1'b0, 1'b1, 0, 0, 1'b0);
    endtask

    // =========================================================================
    // Cases
    // =========================================================================
    int directed_evaluations = 0;
    int directed_loads = 0;

    initial begin
        if ($value$plusargs("seed=%d", seed)) $display("seed %0d", seed);
        check_reference();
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

        // long window: a close pair both ways, a slow ring, test mode, a ring
        // that dies near the end, a stopped ring, and short windows after it
        set_ring(0, 100, 0);
        set_ring(1, 99, 0);
        evaluate_long(3'd0, 3'd1, 1'b0, 0);
        evaluate_long(3'd1, 3'd0, 1'b0, 0);
        evaluate_long(3'd3, 3'd2, 1'b0, 0);
        evaluate_long(3'd6, 3'd6, 1'b1, 0);
        ring_dying[5] = 1'b1;
        evaluate_long(3'd2, 3'd5, 1'b0, 1_000);
        ring_dying[5] = 1'b0;
        set_ring(7, 0, 0);
        evaluate_long(3'd7, 3'd2, 1'b0, 0);
        set_ring(7, 4, 0);
        evaluate(3'd0, 3'd1, 1'b0, 0, 0);

        // Challenge mode from the reset state, then named pairs at the ends
        // of the index range and on both sides of two boundaries. The
        // selects are equal on purpose, and a challenge start is never
        // refused.
        for (int i = 0; i < 8; i++) set_ring(i, 90 + 3 * i, 0);
        apply_reset(5_000, 1);
        evaluate_challenge(3'd3, 3'd3, 1'b0);
        load_seed(16'hFFFF);
        evaluate_challenge(3'd3, 3'd3, 1'b0);
        load_seed(16'd14_043);
        evaluate_challenge(3'd0, 3'd0, 1'b0);
        load_seed(16'd14_044);
        evaluate_challenge(3'd0, 3'd0, 1'b0);
        load_seed(16'd16_383);
        evaluate_challenge(3'd0, 3'd0, 1'b0);
        load_seed(16'd16_384);
        evaluate_challenge(3'd0, 3'd0, 1'b0);

        // one step a start, over a sequence of evaluations
        load_seed(16'hACE1);
        repeat (6) evaluate_challenge(3'd1, 3'd4, 1'b0);

        // load with zero, then the state it kept
        load_seed(16'h0000);
        evaluate_challenge(3'd1, 3'd4, 1'b0);

        // load while busy, with and without zero, and a load beside a start
        evaluate_with(3'd1, 3'd4, 1'b0, 1'b0, 1'b1, 0, 0, 1'b1);
        evaluate_with(3'd2, 3'd6, 1'b0, 1'b1, 1'b0, 0, 0, 1'b1);
        evaluate_with(3'd1, 3'd4, 1'b0, 1'b0, 1'b1, 0, 0, 1'b0, 1'b1);
        evaluate_challenge(3'd1, 3'd4, 1'b0);

        // test mode takes precedence and leaves the register alone
        evaluate_challenge(3'd6, 3'd6, 1'b1);
        evaluate_challenge(3'd2, 3'd5, 1'b1);
        evaluate_challenge(3'd1, 3'd4, 1'b0);

        // challenge with a long window, and a stopped ring in a challenge pair
        evaluate_with(3'd0, 3'd0, 1'b0, 1'b1, 1'b1, 0, 0, 1'b0);
        load_seed(16'd1);
        set_ring(1, 0, 0);
        evaluate_challenge(3'd0, 3'd0, 1'b0);
        set_ring(1, 99, 0);
        evaluate_challenge(3'd0, 3'd0, 1'b0);
        directed_evaluations = evaluations;
        directed_loads       = load_pulses;

        // random runs
        for (int n = 0; n < RANDOM_RUNS; n++) begin
            logic [2:0] a, b;
            logic       long;
            randomise_rings();
            a = 3'(random_range(0, 7));
            b = 3'(random_range(0, 7));
            if (chance(10)) begin
                ring_half_ps[b] = ring_half_ps[a];
                if (chance(50)) ring_offset_ps[b] = ring_offset_ps[a];
            end
            if (chance(15)) load_seed(chance(15) ? 16'h0000 : 16'(random_range(1, 65_535)));
            long = chance(10);
            evaluate_with(a, b, chance(20), long, chance(30), random_range(2, long ? 1_020 : 120),
                          chance(3) ? random_range(1, long ? 1_150 : 280) : 0, chance(20));
        end

        run_name = "summary";
        $display("runs: %0d directed evaluations and %0d directed loads, %0d random evaluations and %0d random loads",
                 directed_evaluations, directed_loads, evaluations - directed_evaluations,
                 load_pulses - directed_loads);
        $display("runs: %0d done, %0d stopped ring, %0d dead ring, %0d refused, %0d reset mid-run",
                 runs_done, runs_stopped, runs_dying, runs_refused, runs_reset);
        $display("also: %0d in test mode (%0d with equal selects), %0d after an error, %0d close pairs, %0d with a slow ring, %0d with a fast ring",
                 runs_test, runs_test_equal, runs_after_error, runs_close, runs_slow, runs_fast);
        $display("also: %0d long windows, %0d challenge pairs (%0d with equal selects), %0d challenge starts in test mode",
                 runs_long, runs_pick, runs_pick_equal, runs_pick_test);
        $display("also: %0d loads taken (%0d of zero), %0d load cycles while busy, %0d beside a start",
                 loads_taken, loads_zero, loads_busy, loads_with_start);
        if (runs_done == 0 || runs_stopped == 0 || runs_dying == 0 || runs_refused == 0 || runs_reset == 0 ||
            runs_test_equal == 0 || runs_after_error == 0 || runs_close == 0 || runs_slow == 0 || runs_fast == 0 ||
            runs_long == 0 || runs_pick == 0 || runs_pick_equal == 0 || runs_pick_test == 0 || loads_taken == 0 ||
            loads_zero == 0 || loads_busy == 0 || loads_with_start == 0)
            $fatal(1, "agoring_counter_check: a class of runs was never reached");
        $display("failures = %0d", failures);
        $finish;
    end

    // watchdog
    initial begin
        #(real'(RANDOM_RUNS + 200) * RUN_LIMIT * CLK_PS / 1000.0);
        $fatal(1, "agoring_counter_check: cases did not finish");
    end

endmodule
