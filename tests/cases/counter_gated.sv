// =============================================================================
// counter_gated.sv            Small counter with a library clock gate
// =============================================================================
`timescale 1ns / 1ps

module agoring_counter (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic [1:0] ring_out,
    output logic       busy,
    output logic [1:0] count
);

    logic gated;

    sky130_fd_sc_hd__dlclkp_1 busy_gate (.CLK(clk), .GATE(start | busy), .GCLK(gated));

    always_ff @(posedge gated or negedge rst_n)
        if (!rst_n) busy <= 1'b0;
        else        busy <= ~busy;

    always_ff @(posedge ring_out[0] or negedge rst_n)
        if (!rst_n) count <= '0;
        else        count <= count + 1'b1;

endmodule
