module deserialiser (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        half_clock,
    input  logic        half_rst_n,
    input  logic [19:0] samples,
    output logic        clk_half,
    output logic [39:0] window,
    output logic        window_valid
);

    logic [19:0] early;

    // divider
    // clk_half is the enable of the 125 MHz clock gate
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            clk_half <= 1'b0;
        else
            clk_half <= ~clk_half;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            early <= '0;
        else
            early <= samples;

    // The window is taken on the 125 MHz clock itself, so the detector's first
    // stage has a whole 125 MHz period and the window needs no hold mux. It
    // has no reset, because its readers stay in reset until after its first
    // load.
    always_ff @(posedge half_clock)
        window <= {samples, early};

    always_ff @(posedge half_clock or negedge half_rst_n)
        if (!half_rst_n)
            window_valid <= 1'b0;
        else
            window_valid <= 1'b1;

endmodule
