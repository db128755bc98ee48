// =============================================================================
// counter_tiny.v            Small gate netlist on the counter's ports
// =============================================================================
module agoring_counter (clk, rst_n, start, sel_a, sel_b, test_mode, ring_out, ring_en, busy,
    done, error, response, count, long_window, challenge_mode, challenge, load);
  input clk;
  input rst_n;
  input start;
  input [2:0] sel_a;
  input [2:0] sel_b;
  input test_mode;
  input [7:0] ring_out;
  output [7:0] ring_en;
  output busy;
  output done;
  output error;
  output response;
  output [11:0] count;
  input long_window;
  input challenge_mode;
  input [15:0] challenge;
  input load;

  wire low;
  wire busy_next;
  wire half;
  wire half_n;
  wire quarter;
  wire quarter_n;

  // Busy from the first start
  sky130_fd_sc_hd__conb_1 tie (.LO(low));
  sky130_fd_sc_hd__or2_1 busy_hold (.A(start), .B(busy), .X(busy_next));
  sky130_fd_sc_hd__dfrtp_1 busy_flop (.CLK(clk), .D(busy_next), .RESET_B(rst_n), .Q(busy));

  // Ring enables
  sky130_fd_sc_hd__dfrtp_1 ready_a (.CLK(ring_out[0]), .D(busy), .RESET_B(rst_n), .Q(ring_en[0]));
  sky130_fd_sc_hd__dfrtp_1 ready_b (.CLK(ring_out[1]), .D(busy), .RESET_B(rst_n), .Q(ring_en[1]));

  // Two ripple stages on ring 0
  sky130_fd_sc_hd__clkinv_1 half_inv (.A(half), .Y(half_n));
  sky130_fd_sc_hd__dfrtp_1 half_flop (.CLK(ring_out[0]), .D(half_n), .RESET_B(rst_n), .Q(half));
  sky130_fd_sc_hd__clkinv_1 quarter_inv (.A(quarter), .Y(quarter_n));
  sky130_fd_sc_hd__dfrtn_1 quarter_flop (.CLK_N(half), .D(quarter_n), .RESET_B(rst_n), .Q(quarter));

  // Outputs at rest
  assign count[0] = half;
  assign count[1] = quarter;
  assign count[2] = low;
  assign count[3] = low;
  assign count[4] = low;
  assign count[5] = low;
  assign count[6] = low;
  assign count[7] = low;
  assign count[8] = low;
  assign count[9] = low;
  assign count[10] = low;
  assign count[11] = low;
  assign ring_en[2] = low;
  assign ring_en[3] = low;
  assign ring_en[4] = low;
  assign ring_en[5] = low;
  assign ring_en[6] = low;
  assign ring_en[7] = low;
  assign done = low;
  assign error = low;
  assign response = low;
endmodule
