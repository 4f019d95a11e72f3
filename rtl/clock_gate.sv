module clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated
);

`ifdef SYNTHESIS
    // the kit's integrated gate, so the tree builder balances the gated
    // clock against the registers on clk
    sky130_fd_sc_hd__dlclkp_4 latch_gate (
        .CLK  (clk),
        .GATE (enable),
        .GCLK (gated)
    );
`else
    logic enable_latched;

    always_latch
        if (!clk)
            enable_latched = enable;

    assign gated = clk & enable_latched;
`endif

endmodule
