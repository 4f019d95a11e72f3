`timescale 1ns/1ps

module tb_watchdog;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        enable = 1'b0;
    logic [39:0] window = '0;
    logic        window_valid = 1'b0;
    logic        expired;

    watchdog dut (
        .clk          (clk),
        .rst_n        (rst_n),
        .enable       (enable),
        .window       (window),
        .window_valid (window_valid),
        .expired      (expired)
    );

    always #4 clk = ~clk;

    string       path;
    int          file;
    logic        enable_value;
    logic [39:0] window_value;

    // one line a cycle: enable, window with sample 0 as bit 0
    initial begin
        if (!$value$plusargs("stimulus=%s", path))
            $fatal(1, "no +stimulus");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open %s", path);

        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        while ($fscanf(file, "%b %h\n", enable_value, window_value) == 2) begin
            enable       = enable_value;
            window       = window_value;
            window_valid = 1'b1;
            @(negedge clk);
            $display("expired %b", expired);
        end
        $display("end");
        $finish(0);
    end

endmodule
