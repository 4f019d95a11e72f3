module deserialiser (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [19:0] samples,
    output logic        clk_half,
    output logic [39:0] window,
    output logic        window_valid
);

    logic        load;
    logic [19:0] early;
    logic        primed;

    // divider
    // clk_half is the enable of the 125 MHz clock gate. The window's load
    // enable toggles in a register of its own that stays in step with it, so
    // neither net carries both loads.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            clk_half <= 1'b0;
        else
            clk_half <= ~clk_half;

    // The window is loaded on the edge between two edges of the 125 MHz clock,
    // so it is stable for a ckl period on either side of the edge that takes
    // it. The 125 MHz tree reaches its registers later than ckl's own.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            load         <= 1'b0;
            early        <= '0;
            window       <= '0;
            primed       <= 1'b0;
            window_valid <= 1'b0;
        end else begin
            load  <= ~load;
            early <= samples;
            if (load) begin
                window <= {samples, early};

                // the first window after reset carries the capture's reset value
                primed       <= 1'b1;
                window_valid <= primed;
            end
        end

endmodule
