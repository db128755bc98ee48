// =============================================================================
// agoring_counter.sv            Pair counter of the ring array
// =============================================================================

`timescale 1ns / 1ps

module agoring_counter (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [2:0]  sel_a,
    input  logic [2:0]  sel_b,
    input  logic        test_mode,
    input  logic [7:0]  ring_out,
    output logic [7:0]  ring_en,
    output logic        busy,
    output logic        done,
    output logic        error,
    output logic        response,
    output logic [11:0] count,
    input  logic        long_window,
    input  logic        challenge_mode,
    input  logic [15:0] challenge,
    input  logic        load
);

    localparam int          SHORT_WINDOW_CYCLES = 128;
    localparam int          LONG_WINDOW_CYCLES  = 1024;
    localparam int          WINDOW_BITS         = $clog2(LONG_WINDOW_CYCLES) + 1;
    localparam int          TIMEOUT_CYCLES      = 64;
    // Two rings starting draw a step of current from the ring supply, which
    // dips by about 1.5% and is back within 1% of its target some 150 ns
    // later (function bench, tt). The ring domains are therefore released no
    // earlier than eight cycles after the enables rise.
    localparam int          SETTLE_CYCLES       = 8;

    localparam logic [15:0] CHALLENGE_TAPS      = 16'hB400;
    localparam logic [15:0] CHALLENGE_RESET     = 16'h0001;

    typedef enum logic [2:0] {
        IDLE, SETTLE, WARMUP, WINDOW, DRAIN, LATCH, RESULT
    } state_t;

    // -------------------------------------------------------------------------
    // Challenge
    // -------------------------------------------------------------------------
    function automatic logic [15:0] challenge_next(input logic [15:0] state);
        return {1'b0, state[15:1]} ^ (state[0] ? CHALLENGE_TAPS : 16'h0000);
    endfunction

    // Index n is the n-th pair a < b in the order (0,1) (0,2) ... (0,7) (1,2)
    // ... (6,7).
    function automatic logic [5:0] challenge_pair(input logic [4:0] index);
        logic [5:0] pair;
        int         n;
        pair = '0;
        n    = 0;
        for (int a = 0; a < 8; a++)
            for (int b = a + 1; b < 8; b++) begin
                if (index == 5'(n)) pair = {3'(a), 3'(b)};
                n++;
            end
        return pair;
    endfunction

    state_t                 state;
    logic [5:0]             timer;
    logic [2:0]             sel_a_held, sel_b_held;
    logic                   test_held, long_held;
    logic [15:0]            challenge_state;
    logic                   gate, hold_n;
    logic [1:0]             seen;
    logic [11:0]            count_b;

    logic                   reset_meta_n, reset_n;
    logic [1:0]             ready_meta, ready_sync;
    logic [1:0]             counting_meta, counting_sync;
    logic [7:0]             ring_ready, ring_counting;
    logic [7:0][11:0]       ring_count;
    logic [WINDOW_BITS-1:0] window_count;
    logic [1:0]             window_end_sync;
    logic                   window_last, window_end;

    logic                   sequencer_clock, result_clock, window_clock;
    logic                   sequencer_enable, result_enable;

    // -------------------------------------------------------------------------
    // Ring domains
    // -------------------------------------------------------------------------
    // hold_n clears every ring domain while idle, through the settle step and
    // after an abort, so no run inherits a domain left mid-way. It is
    // released while the gate is low and the count clock is gated off, so a
    // release close to a ring edge can move only the ready flop, which feeds
    // a synchroniser.
    for (genvar i = 0; i < 8; i++) begin : ring
        logic [1:0] gate_sync;
        logic       ready;
        logic       count_clock;

        always_ff @(posedge ring_out[i] or negedge hold_n)
            if (!hold_n) begin
                gate_sync <= 2'b00;
                ready     <= 1'b0;
            end else begin
                gate_sync <= {gate_sync[0], gate};
                ready     <= 1'b1;
            end

        // The counter changes only on edges that pass this gate, and the
        // gate's enable is already in the ring domain.
        sky130_fd_sc_hd__dlclkp_1 count_gate (
            .CLK  (ring_out[i]),
            .GATE (gate_sync[1]),
            .GCLK (count_clock)
        );

        agoring_ripple #(.WIDTH(12)) counter (
            .clock   (count_clock),
            .reset_n (hold_n),
            .value   (ring_count[i])
        );

        assign ring_ready[i]    = ready;
        assign ring_counting[i] = gate_sync[1];
    end

    // -------------------------------------------------------------------------
    // Clock gates
    // -------------------------------------------------------------------------
    sky130_fd_sc_hd__dlclkp_1 sequencer_gate (
        .CLK  (clk),
        .GATE (sequencer_enable),
        .GCLK (sequencer_clock)
    );

    sky130_fd_sc_hd__dlclkp_1 result_gate (
        .CLK  (clk),
        .GATE (result_enable),
        .GCLK (result_clock)
    );

    sky130_fd_sc_hd__dlclkp_1 window_gate (
        .CLK  (clk),
        .GATE (gate),
        .GCLK (window_clock)
    );

    // -------------------------------------------------------------------------
    // Window counter
    // -------------------------------------------------------------------------
    // The counter counts the clk edges after the one that raised the gate.
    // Its ripple is not timed, so the window ends on one bit that rises once
    // (bit 7 at 128, bit 10 at 1024) and crosses through two flops. The
    // counter starts at 3 to pay for those two flops and the sequencer's
    // cycle, so the gate falls exactly 128 or 1024 cycles after it rose.
    agoring_ripple #(.WIDTH(WINDOW_BITS), .RESET_VALUE(WINDOW_BITS'(3))) window_counter (
        .clock   (window_clock),
        .reset_n (gate),
        .value   (window_count)
    );

    assign window_last = long_held ? window_count[$clog2(LONG_WINDOW_CYCLES)]
                                   : window_count[$clog2(SHORT_WINDOW_CYCLES)];

    always_ff @(posedge window_clock or negedge gate)
        if (!gate) window_end_sync <= 2'b00;
        else       window_end_sync <= {window_end_sync[0], window_last};

    assign window_end = window_end_sync[1];

    // -------------------------------------------------------------------------
    // Reset synchroniser
    // -------------------------------------------------------------------------
    always_ff @(posedge sequencer_clock or negedge rst_n)
        if (!rst_n) {reset_n, reset_meta_n} <= 2'b00;
        else        {reset_n, reset_meta_n} <= {reset_meta_n, 1'b1};

    // -------------------------------------------------------------------------
    // Acknowledge synchronisers
    // -------------------------------------------------------------------------
    // Channel 0 follows ring sel_a and channel 1 ring sel_b. The selects are
    // static through a run and change only while every ring domain is held
    // clear, so each channel sees one ring and no select glitch.
    logic [7:0] select_a, select_b;
    logic [1:0] ready_channel, counting_channel;

    assign select_a         = 8'd1 << sel_a_held;
    assign select_b         = 8'd1 << sel_b_held;
    assign ready_channel    = {|(ring_ready & select_b), |(ring_ready & select_a)};
    assign counting_channel = {|(ring_counting & select_b), |(ring_counting & select_a)};

    always_ff @(posedge sequencer_clock or negedge reset_n)
        if (!reset_n) begin
            ready_meta    <= '0;
            ready_sync    <= '0;
            counting_meta <= '0;
            counting_sync <= '0;
        end else begin
            ready_meta    <= ready_channel;
            ready_sync    <= ready_meta;
            counting_meta <= counting_channel;
            counting_sync <= counting_meta;
        end

    // -------------------------------------------------------------------------
    // Sequencer
    // -------------------------------------------------------------------------
    // Channel 1 counts as acknowledged in test mode.
    logic armed, counting_seen, stopped, acknowledged, abort, refused;

    assign armed         = ready_sync[0] & (test_held | ready_sync[1]);
    assign counting_seen = seen[0] & (test_held | seen[1]);
    assign stopped       = counting_seen & ~counting_sync[0] & (test_held | ~counting_sync[1]);
    assign refused       = !test_mode && !challenge_mode && sel_a == sel_b;

    always_comb
        case (state)
            WARMUP:  acknowledged = armed;
            DRAIN:   acknowledged = stopped;
            default: acknowledged = 1'b1;
        endcase

    assign abort = !acknowledged && timer == 6'(TIMEOUT_CYCLES - 1);

    // The sequencer clock stops once both rings are seen counting in the
    // window and runs again for its last cycle. The result clock runs only
    // in the cycles that change a result, a held input or the challenge.
    always_comb begin
        case (state)
            IDLE:    sequencer_enable = start;
            WINDOW:  sequencer_enable = !counting_seen || window_end;
            default: sequencer_enable = 1'b1;
        endcase
        sequencer_enable = sequencer_enable || !reset_n;
    end

    assign result_enable = (state == IDLE && (start || load)) || state == LATCH || state == RESULT || abort;

    always_ff @(posedge sequencer_clock or negedge reset_n)
        if (!reset_n) begin
            state  <= IDLE;
            timer  <= '0;
            gate   <= 1'b0;
            hold_n <= 1'b0;
            seen   <= '0;
        end else if (abort) begin
            state  <= IDLE;
            gate   <= 1'b0;
            hold_n <= 1'b0;
        end else begin
            case (state)
                IDLE:
                    if (start && !refused) begin
                        timer <= '0;
                        seen  <= '0;
                        state <= SETTLE;
                    end

                // The ring supply recovers from the rings' start.
                SETTLE:
                    if (timer == 6'(SETTLE_CYCLES - 1)) begin
                        hold_n <= 1'b1;
                        timer  <= '0;
                        state  <= WARMUP;
                    end else begin
                        timer <= timer + 1'b1;
                    end

                WARMUP:
                    if (armed) begin
                        gate  <= 1'b1;
                        state <= WINDOW;
                    end else begin
                        timer <= timer + 1'b1;
                    end

                WINDOW: begin
                    seen <= seen | counting_sync;
                    if (window_end) begin
                        gate  <= 1'b0;
                        timer <= '0;
                        state <= DRAIN;
                    end
                end

                DRAIN: begin
                    seen  <= seen | counting_sync;
                    timer <= timer + 1'b1;
                    if (stopped) state <= LATCH;
                end

                LATCH:
                    state <= RESULT;

                RESULT: begin
                    hold_n <= 1'b0;
                    state  <= IDLE;
                end

                default:
                    state <= IDLE;
            endcase
        end

    // -------------------------------------------------------------------------
    // Results, held inputs and challenge
    // -------------------------------------------------------------------------
    // The pair index is (state * 28) >> 16, which spreads the 65535 states
    // over the 28 pairs as evenly as they allow.
    logic [20:0] challenge_scaled;
    logic [4:0]  challenge_index;
    logic [2:0]  pick_a, pick_b;

    assign challenge_scaled = {challenge_state, 5'd0} - {3'd0, challenge_state, 2'd0};
    assign challenge_index  = challenge_scaled[20:16];

    always_comb
        if (challenge_mode && !test_mode) {pick_a, pick_b} = challenge_pair(challenge_index);
        else                              {pick_a, pick_b} = {sel_a, sel_b};

    always_ff @(posedge result_clock or negedge reset_n)
        if (!reset_n) begin
            sel_a_held      <= '0;
            sel_b_held      <= '0;
            test_held       <= 1'b0;
            long_held       <= 1'b0;
            challenge_state <= CHALLENGE_RESET;
            ring_en         <= '0;
            busy            <= 1'b0;
            done            <= 1'b0;
            error           <= 1'b0;
            response        <= 1'b0;
            count           <= '0;
            count_b         <= '0;
        end else if (abort) begin
            error   <= 1'b1;
            busy    <= 1'b0;
            ring_en <= '0;
        end else begin
            case (state)
                // done and the result hold until the next start
                IDLE:
                    if (start) begin
                        done       <= 1'b0;
                        response   <= 1'b0;
                        count      <= '0;
                        count_b    <= '0;
                        sel_a_held <= pick_a;
                        sel_b_held <= pick_b;
                        test_held  <= test_mode;
                        long_held  <= long_window;
                        if (challenge_mode && !test_mode)
                            challenge_state <= challenge_next(challenge_state);

                        // Test mode runs ring sel_a alone and ignores sel_b,
                        // and challenge pairs are never equal, so equal
                        // selects are refused only outside both.
                        if (refused) begin
                            error <= 1'b1;
                        end else begin
                            error   <= 1'b0;
                            busy    <= 1'b1;
                            ring_en <= (8'd1 << pick_a) | (test_mode ? 8'd0 : 8'd1 << pick_b);
                        end
                    end else if (load) begin
                        // A zero state would lock the register.
                        if (challenge != '0) begin
                            challenge_state <= challenge;
                            error           <= 1'b0;
                        end else begin
                            error <= 1'b1;
                        end
                    end

                // The counts are static here, so they cross without a
                // synchroniser and the paths are false in timing.
                LATCH: begin
                    count   <= ring_count[sel_a_held];
                    count_b <= test_held ? 12'd0 : ring_count[sel_b_held];
                end

                RESULT: begin
                    response <= !test_held && count > count_b;
                    done     <= 1'b1;
                    busy     <= 1'b0;
                    ring_en  <= '0;
                end

                default: ;
            endcase
        end

endmodule

// =============================================================================
// Ripple counter
// =============================================================================
// Each stage toggles on the fall of the one below it. The value settles some
// stage delays after the clock edge and is read only once it is static.
module agoring_ripple #(
    parameter int               WIDTH       = 12,
    parameter logic [WIDTH-1:0] RESET_VALUE = '0
) (
    input  logic             clock,
    input  logic             reset_n,
    output logic [WIDTH-1:0] value
);

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) value[0] <= RESET_VALUE[0];
        else          value[0] <= ~value[0];

    for (genvar k = 1; k < WIDTH; k++) begin : stage
        always_ff @(negedge value[k-1] or negedge reset_n)
            if (!reset_n) value[k] <= RESET_VALUE[k];
            else          value[k] <= ~value[k];
    end

endmodule
