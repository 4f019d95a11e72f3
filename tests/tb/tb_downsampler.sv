`timescale 1ns/1ps

module tb_downsampler;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [39:0] window = '0;
    logic        window_valid = 1'b0;
    logic [4:0]  phase = 5'b00001;
    logic [8:0]  bits;
    logic [3:0]  count;

    downsampler dut (
        .clk          (clk),
        .rst_n        (rst_n),
        .window       (window),
        .window_valid (window_valid),
        .phase        (phase),
        .bits         (bits),
        .count        (count)
    );

    always #4 clk = ~clk;

    string       path;
    int          file;
    logic        valid_value;
    logic [4:0]  phase_value;
    logic [39:0] window_value;

    // one line a cycle: valid, one-hot phase, window
    initial begin
        if (!$value$plusargs("stimulus=%s", path))
            $fatal(1, "no +stimulus");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open %s", path);

        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        while ($fscanf(file, "%b %b %h\n", valid_value, phase_value, window_value) == 3) begin
            window_valid = valid_value;
            phase        = phase_value;
            window       = window_value;
            @(negedge clk);
            $display("pick %0d %b", count, bits);
        end
        $display("end");
        $finish(0);
    end

endmodule
