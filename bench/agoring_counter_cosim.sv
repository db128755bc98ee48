// =============================================================================
// agoring_counter_cosim.sv      Pair counter wrapper for ngspice d_cosim
// =============================================================================
`timescale 1ns / 1ps

// The ports are one vector each way because the co-simulation shim maps ports
// by position. ngspice connects the first node of each d_cosim vector to the
// most significant bit, so a deck lists din[18] first and din[0] last.
//
//   din[0]       clk            dout[7:0]    ring_en[7:0]
//   din[1]       rst_n          dout[8]      busy
//   din[2]       start          dout[9]      done
//   din[5:3]     sel_a[2:0]     dout[10]     error
//   din[8:6]     sel_b[2:0]     dout[11]     response
//   din[9]       test_mode      dout[23:12]  count[11:0]
//   din[17:10]   ring_out[7:0]
//   din[18]      long_window
module agoring_counter_cosim (
    input  logic [18:0] din,
    output logic [23:0] dout
);

    logic [7:0]  ring_en;
    logic        busy, done, error, response;
    logic [11:0] count;

    // The whole-circuit bench runs the fixed pairs, so the challenge and
    // load inputs are tied low.
    agoring_counter counter (
        .clk            (din[0]),
        .rst_n          (din[1]),
        .start          (din[2]),
        .sel_a          (din[5:3]),
        .sel_b          (din[8:6]),
        .test_mode      (din[9]),
        .ring_out       (din[17:10]),
        .ring_en        (ring_en),
        .busy           (busy),
        .done           (done),
        .error          (error),
        .response       (response),
        .count          (count),
        .long_window    (din[18]),
        .challenge_mode (1'b0),
        .challenge      (16'h0000),
        .load           (1'b0)
    );

    assign dout = {count, response, error, done, busy, ring_en};

    // -------------------------------------------------------------------------
    // Result line
    // -------------------------------------------------------------------------
    // One line is printed for every start that the counter takes, when it
    // ends in done or error. A refused start ends in the cycle after it, and
    // two errors in a row still give two lines although error stays high.
    logic pending = 1'b0;

    always @(posedge din[0])
        if (!counter.reset_n)               pending <= 1'b0;
        else if (din[2] && !busy && !pending) pending <= 1'b1;

    always @(negedge din[0])
        if (pending && !busy && (done || error)) begin
            $display("agoring_counter: t_ns=%0.3f sel_a=%0d sel_b=%0d count_a=%0d count_b=%0d response=%0d error=%0d",
                     $realtime, counter.sel_a_held, counter.sel_b_held,
                     count, counter.count_b, response, error);
            pending <= 1'b0;
        end

    // -------------------------------------------------------------------------
    // Window line
    // -------------------------------------------------------------------------
    // The bench checks vring at the time that each counting window opens.
    always @(posedge counter.gate)
        $display("agoring_window: t_ns=%0.3f sel_a=%0d sel_b=%0d",
                 $realtime, counter.sel_a_held, counter.sel_b_held);

endmodule
