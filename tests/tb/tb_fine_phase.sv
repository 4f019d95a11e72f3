`timescale 1ns/1ps

module tb_fine_phase;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [39:0] window = '0;
    logic        window_valid = 1'b0;
    logic [4:0]  phase;
    logic [39:0] window_out;
    logic        window_out_valid;

    fine_phase dut (
        .clk              (clk),
        .rst_n            (rst_n),
        .window           (window),
        .window_valid     (window_valid),
        .phase            (phase),
        .window_out       (window_out),
        .window_out_valid (window_out_valid)
    );

    always #4 clk = ~clk;

    string       path;
    int          file;
    logic [39:0] value;

    // one window a cycle, phase printed after every edge
    initial begin
        if (!$value$plusargs("stimulus=%s", path))
            $fatal(1, "no +stimulus");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open %s", path);

        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        while ($fscanf(file, "%h\n", value) == 1) begin
            window       = value;
            window_valid = 1'b1;
            @(negedge clk);
            $display("phase %b", phase);
        end

        window_valid = 1'b0;
        repeat (3) begin
            @(negedge clk);
            $display("phase %b", phase);
        end
        $display("end");
        $finish(0);
    end

endmodule
