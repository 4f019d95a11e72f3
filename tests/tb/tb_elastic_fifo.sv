`timescale 1ns/1ps

module tb_elastic_fifo;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic [8:0] bits = '0;
    logic [3:0] count = '0;
    logic       recentre = 1'b0;
    logic [7:0] word;
    logic       word_valid;
    logic [5:0] fill;
    logic       overflow;
    logic       underflow;

    elastic_fifo dut (
        .clk        (clk),
        .rst_n      (rst_n),
        .bits       (bits),
        .count      (count),
        .recentre   (recentre),
        .word       (word),
        .word_valid (word_valid),
        .fill       (fill),
        .overflow   (overflow),
        .underflow  (underflow)
    );

    always #4 clk = ~clk;

    string      path;
    int         file;
    int         count_value;
    logic [8:0] bits_value;
    logic       recentre_value;

    // one line a cycle: bit count, bits with the earliest as bit 0, re-centre
    initial begin
        if (!$value$plusargs("stimulus=%s", path))
            $fatal(1, "no +stimulus");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open %s", path);

        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        while ($fscanf(file, "%d %b %b\n", count_value, bits_value, recentre_value) == 3) begin
            count    = count_value;
            bits     = bits_value;
            recentre = recentre_value;
            @(negedge clk);
            $display("out %b %b %0d %b %b", word_valid, word, fill, overflow, underflow);
        end
        $display("end");
        $finish(0);
    end

endmodule
