`timescale 1ns/1ps

module tb_loop_dac;

    logic              clk = 1'b0;
    logic              rst_n = 1'b0;
    logic [5:0]        fill = 6'd32;
    logic [2:0]        shift = 3'd3;
    logic              load = 1'b0;
    logic [4:0]        load_code = '0;
    logic              track = 1'b0;
    logic              fold = 1'b0;
    logic              follow = 1'b0;
    logic              hold = 1'b0;
    logic [4:0]        dac_code;
    logic [4:0]        base_code;
    logic signed [6:0] correction;

    loop_dac #(.SpreadCycles(16)) dut (
        .clk        (clk),
        .rst_n      (rst_n),
        .fill       (fill),
        .shift      (shift),
        .load       (load),
        .load_code  (load_code),
        .track      (track),
        .fold       (fold),
        .follow     (follow),
        .hold       (hold),
        .dac_code   (dac_code),
        .base_code  (base_code),
        .correction (correction)
    );

    always #4 clk = ~clk;

    string path;
    int    file;
    int    values [8];

    // one line a cycle: load, load code, track, fold, follow, shift, fill, hold
    initial begin
        if (!$value$plusargs("stimulus=%s", path))
            $fatal(1, "no +stimulus");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open %s", path);

        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        while ($fscanf(file, "%d %d %d %d %d %d %d %d\n", values[0], values[1], values[2],
                       values[3], values[4], values[5], values[6], values[7]) == 8) begin
            load      = values[0];
            load_code = values[1];
            track     = values[2];
            fold      = values[3];
            follow    = values[4];
            shift     = values[5];
            fill      = values[6];
            hold      = values[7];
            #1 $display("correction %0d", correction);
            @(negedge clk);
            $display("code %0d %0d", dac_code, base_code);
        end
        $display("end");
        $finish(0);
    end

endmodule
