module capture (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [19:0] samples_in,
    output logic [19:0] samples
);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            samples <= '0;
        else
            samples <= samples_in;

endmodule
