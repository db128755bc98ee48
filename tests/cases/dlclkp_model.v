// =============================================================================
// dlclkp_model.v            Behavioural clock gate for Icarus
// =============================================================================
module sky130_fd_sc_hd__dlclkp_1 (input CLK, input GATE, output GCLK);

    reg enable;

    always @(CLK or GATE)
        if (!CLK) enable = GATE;

    assign GCLK = CLK & enable;

endmodule
