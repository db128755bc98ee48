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
    output logic [11:0] count
);

    localparam int WINDOW_CYCLES  = 128;
    localparam int TIMEOUT_CYCLES = 64;
    // Two rings starting draw a step of current from the ring supply, which
    // dips by about 1.5% and is back within 1% of its target some 150 ns
    // later (function bench, tt). The window therefore opens no earlier than
    // eight cycles after the enables rise, with the flush and clear after them.
    localparam int SETTLE_CYCLES  = 8;

    typedef enum logic [2:0] {
        IDLE, SETTLE, FLUSH, CLEAR, WINDOW, DRAIN, LATCH, RESULT
    } state_t;

    state_t            state;
    logic [6:0]        timer;
    logic [2:0]        sel_a_held, sel_b_held;
    logic              test_held;
    logic              clear, gate;
    logic [7:0]        gate_seen;
    logic [11:0]       count_b;

    logic              reset_meta_n, reset_n;
    logic [7:0]        cleared, counting;
    logic [7:0]        cleared_meta, cleared_sync;
    logic [7:0]        counting_meta, counting_sync;
    logic [7:0][11:0]  ring_count;

    // -------------------------------------------------------------------------
    // Reset synchroniser
    // -------------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {reset_n, reset_meta_n} <= 2'b00;
        else        {reset_n, reset_meta_n} <= {reset_meta_n, 1'b1};

    // -------------------------------------------------------------------------
    // Ring domains
    // -------------------------------------------------------------------------
    // Reset is released asynchronously to each ring clock. This is safe because
    // the same reset clears ring_en at once, so every ring is stopped by then.
    for (genvar i = 0; i < 8; i++) begin : ring
        logic [1:0] clear_sync, gate_sync;

        always_ff @(posedge ring_out[i] or negedge reset_n)
            if (!reset_n) begin
                clear_sync    <= 2'b00;
                gate_sync     <= 2'b00;
                cleared[i]    <= 1'b0;
                ring_count[i] <= '0;
            end else begin
                clear_sync <= {clear_sync[0], clear};
                gate_sync  <= {gate_sync[0], gate};
                cleared[i] <= clear_sync[1] & ~gate_sync[1];

                // Gate wins over clear, so the change from clear to gate at
                // the start of the window costs no count in either order.
                if (gate_sync[1])       ring_count[i] <= ring_count[i] + 1'b1;
                else if (clear_sync[1]) ring_count[i] <= '0;
            end

        // The counter changes only on edges where this flop is high.
        assign counting[i] = gate_sync[1];
    end

    // -------------------------------------------------------------------------
    // Acknowledge synchronisers
    // -------------------------------------------------------------------------
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            cleared_meta  <= '0;
            cleared_sync  <= '0;
            counting_meta <= '0;
            counting_sync <= '0;
        end else begin
            cleared_meta  <= cleared;
            cleared_sync  <= cleared_meta;
            counting_meta <= counting;
            counting_sync <= counting_meta;
        end

    // -------------------------------------------------------------------------
    // Sequencer
    // -------------------------------------------------------------------------
    // Rings that are not enabled count as acknowledged.
    logic flushed, armed, stopped, acknowledged, abort;

    assign flushed = &(~ring_en | ~(cleared_sync | counting_sync));
    assign armed   = &(~ring_en | cleared_sync);
    assign stopped = &(~ring_en | (gate_seen & ~counting_sync));

    always_comb
        case (state)
            FLUSH:   acknowledged = flushed;
            CLEAR:   acknowledged = armed;
            DRAIN:   acknowledged = stopped;
            default: acknowledged = 1'b1;
        endcase

    assign abort = !acknowledged && timer == 7'(TIMEOUT_CYCLES - 1);

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            state      <= IDLE;
            timer      <= '0;
            sel_a_held <= '0;
            sel_b_held <= '0;
            test_held  <= 1'b0;
            ring_en    <= '0;
            clear      <= 1'b0;
            gate       <= 1'b0;
            gate_seen  <= '0;
            busy       <= 1'b0;
            done       <= 1'b0;
            error      <= 1'b0;
            response   <= 1'b0;
            count      <= '0;
            count_b    <= '0;
        end else if (abort) begin
            state   <= IDLE;
            error   <= 1'b1;
            busy    <= 1'b0;
            ring_en <= '0;
            clear   <= 1'b0;
            gate    <= 1'b0;
        end else begin
            if (state != IDLE) timer <= timer + 1'b1;

            case (state)
                // done and the result hold until the next start
                IDLE:
                    if (start) begin
                        done       <= 1'b0;
                        response   <= 1'b0;
                        count      <= '0;
                        count_b    <= '0;
                        sel_a_held <= sel_a;
                        sel_b_held <= sel_b;
                        test_held  <= test_mode;

                        // Test mode runs ring sel_a alone and ignores sel_b,
                        // so equal selects are refused only outside it.
                        if (!test_mode && sel_a == sel_b) begin
                            error <= 1'b1;
                        end else begin
                            error      <= 1'b0;
                            busy       <= 1'b1;
                            ring_en    <= (8'd1 << sel_a) | (test_mode ? 8'd0 : 8'd1 << sel_b);
                            gate_seen  <= '0;
                            timer      <= '0;
                            state      <= SETTLE;
                        end
                    end

                // The ring supply recovers from the rings' start.
                SETTLE:
                    if (timer == 7'(SETTLE_CYCLES - 1)) begin
                        timer <= '0;
                        state <= FLUSH;
                    end

                // Warm-up waits first for old acknowledges to drop, because a
                // run that ended on a timeout can leave a ring domain mid-way.
                FLUSH:
                    if (flushed) begin
                        clear <= 1'b1;
                        timer <= '0;
                        state <= CLEAR;
                    end

                CLEAR:
                    if (armed) begin
                        clear <= 1'b0;
                        gate  <= 1'b1;
                        timer <= '0;
                        state <= WINDOW;
                    end

                WINDOW: begin
                    gate_seen <= gate_seen | counting_sync;
                    if (timer == 7'(WINDOW_CYCLES - 1)) begin
                        gate  <= 1'b0;
                        timer <= '0;
                        state <= DRAIN;
                    end
                end

                DRAIN: begin
                    gate_seen <= gate_seen | counting_sync;
                    if (stopped) state <= LATCH;
                end

                // The counts are static here, so they cross without a
                // synchroniser and the paths are false in timing.
                LATCH: begin
                    count   <= ring_count[sel_a_held];
                    count_b <= test_held ? 12'd0 : ring_count[sel_b_held];
                    state   <= RESULT;
                end

                RESULT: begin
                    response <= !test_held && count > count_b;
                    done     <= 1'b1;
                    busy     <= 1'b0;
                    ring_en  <= '0;
                    state    <= IDLE;
                end

                default:
                    state <= IDLE;
            endcase
        end

endmodule
