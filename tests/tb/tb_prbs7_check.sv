`timescale 1ns/1ps

module tb_prbs7_check;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        restart = 1'b0;
    logic        clear = 1'b0;
    logic [7:0]  word = '0;
    logic        word_valid = 1'b0;
    logic        locked;
    logic [31:0] bit_count;
    logic [15:0] error_count;

    prbs7_check dut (
        .clk         (clk),
        .rst_n       (rst_n),
        .restart     (restart),
        .clear       (clear),
        .word        (word),
        .word_valid  (word_valid),
        .locked      (locked),
        .bit_count   (bit_count),
        .error_count (error_count)
    );

    always #4 clk = ~clk;

    string path;
    int    file;
    int    values [4];

    // one line a cycle: valid, restart, clear, word
    initial begin
        if (!$value$plusargs("stimulus=%s", path))
            $fatal(1, "no +stimulus");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open %s", path);

        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        while ($fscanf(file, "%d %d %d %d\n", values[0], values[1], values[2], values[3]) == 4)
        begin
            word_valid = values[0];
            restart    = values[1];
            clear      = values[2];
            word       = values[3];
            @(negedge clk);
            $display("out %b %0d %0d", locked, bit_count, error_count);
        end
        $display("end");
        $finish(0);
    end

endmodule
