`timescale 1ns/1ps

module tb_watchdog;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        enable = 1'b0;
    logic [39:0] window = '0;
    logic        window_valid = 1'b0;
    logic [19:0] transition_counts = '0;
    logic [8:0]  bits = '0;
    logic [3:0]  count = '0;
    logic        counting;
    logic        expired;

    watchdog dut (
        .clk               (clk),
        .rst_n             (rst_n),
        .enable            (enable),
        .window            (window),
        .window_valid      (window_valid),
        .transition_counts (transition_counts),
        .bits              (bits),
        .count             (count),
        .counting          (counting),
        .expired           (expired)
    );

    always #4 clk = ~clk;

    string       path;
    int          file;
    logic        enable_value;
    logic [39:0] window_value;
    logic [19:0] counts_value;
    logic [8:0]  bits_value;
    int          count_value;
    logic [19:0] counts_delay;
    logic [8:0]  bits_delay [4];
    logic [3:0]  count_delay [4];

    // one line a window: enable, window with sample 0 as bit 0, the detector's
    // counts, the picked bits and their number. The counts reach the watchdog
    // one cycle after the window and the bits four, as in rx_logic.
    initial begin
        if (!$value$plusargs("stimulus=%s", path))
            $fatal(1, "no +stimulus");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open %s", path);

        counts_delay = '0;
        for (int k = 0; k < 4; k++) begin
            bits_delay[k]  = '0;
            count_delay[k] = '0;
        end

        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        while ($fscanf(file, "%b %h %h %h %d\n", enable_value, window_value, counts_value,
                       bits_value, count_value) == 5) begin
            enable            = enable_value;
            window            = window_value;
            window_valid      = 1'b1;
            transition_counts = counts_delay;
            bits              = bits_delay[3];
            count             = count_delay[3];
            counts_delay      = counts_value;
            for (int k = 3; k > 0; k--) begin
                bits_delay[k]  = bits_delay[k - 1];
                count_delay[k] = count_delay[k - 1];
            end
            bits_delay[0]     = bits_value;
            count_delay[0]    = 4'(count_value);
            @(negedge clk);
            $display("watch %b %b %0d", expired, counting, dut.idle_windows);
        end
        $display("end");
        $finish(0);
    end

endmodule
