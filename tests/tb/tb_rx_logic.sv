`timescale 1ns/1ps

module tb_rx_logic;

    logic        ckl = 1'b0;
    logic        rst_n = 1'b0;
    logic [19:0] s = '0;
    logic [7:0]  word;
    logic        word_valid;
    logic [5:0]  fill;
    logic        overflow;
    logic        underflow;
    logic        prbs_locked;
    logic [15:0] prbs_errors;
    logic [4:0]  phase;

    rx_logic dut (
        .ckl          (ckl),
        .rst_n        (rst_n),
        .s            (s),
        .recentre     (1'b0),
        .prbs_restart (1'b0),
        .count_clear  (1'b0),
        .clk_half     (),
        .reset_n      (),
        .window       (),
        .window_valid (),
        .word         (word),
        .word_valid   (word_valid),
        .fill         (fill),
        .overflow     (overflow),
        .underflow    (underflow),
        .prbs_locked  (prbs_locked),
        .prbs_bits    (),
        .prbs_errors  (prbs_errors),
        .phase        (phase)
    );

    always #2 ckl = ~ckl;

    // Outputs once per 125 MHz cycle, half a period after its edge. The reset
    // drives clk_half low from x, which is no cycle, and the 125 MHz domain
    // takes its reset a few deltas after that fall.
    logic running = 1'b0;

    always @(posedge dut.clk_half)
        running <= 1'b1;

    always @(negedge dut.clk_half)
        if (running)
            $display("out %b %b %0d %b %b %0d %b %b",
                     word_valid, word, fill, phase, prbs_locked, prbs_errors, overflow, underflow);

    string       path;
    int          file;
    int          reset_cycles;
    int          cycle;
    logic [19:0] value;

    // one ring window a ckl cycle, valid only from 1 ns before to 1 ns after
    // the rising edge, so a capture on the wrong edge reads x
    initial begin
        if (!$value$plusargs("stimulus=%s", path))
            $fatal(1, "no +stimulus");
        if (!$value$plusargs("reset_cycles=%d", reset_cycles))
            reset_cycles = 4;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open %s", path);

        cycle = 0;
        while ($fscanf(file, "%h\n", value) == 1) begin
            @(negedge ckl);
            #1 s = value;
            if (cycle == reset_cycles)
                rst_n = 1'b1;
            @(posedge ckl);
            #1 s = 'x;
            cycle++;
        end
        @(negedge ckl);
        $display("end %0d", cycle);
        $finish(0);
    end

endmodule
