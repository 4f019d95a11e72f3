`timescale 1ns/1ps

module tb_fine_phase_compares;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic [4:0]  phase;
    logic [19:0] transition_counts;
    logic [39:0] window_out;
    logic        window_out_valid;

    fine_phase dut (
        .clk               (clk),
        .rst_n             (rst_n),
        .window            ('0),
        .window_valid      (1'b0),
        .phase             (phase),
        .transition_counts (transition_counts),
        .window_out        (window_out),
        .window_out_valid  (window_out_valid)
    );

    // Every set of five counts of 0 to 8 is forced into the first stage's
    // registers, and after one edge each frame's four compares are checked
    // against the side sums of the detector of commit be4218f.
    int counts [5];
    int errors = 0;
    int cases = 0;

    function automatic int count_at(int index);
        return counts[(index % 5 + 5) % 5];
    endfunction

    initial begin
        for (int value = 0; value < 59049; value++) begin
            logic [19:0] packed_counts;
            int          rest;
            int          left_two [5], right_two [5], left_far [5], right_far [5];

            rest = value;
            for (int n = 0; n < 5; n++) begin
                counts[n] = rest % 9;
                rest      = rest / 9;
                packed_counts[4 * n +: 4] = 4'(counts[n]);
            end
            force dut.counts_q         = packed_counts;
            force dut.counts_compare_q = packed_counts;
            #1 clk = 1'b1;
            #1 clk = 1'b0;
            #1;

            for (int b = 0; b < 5; b++) begin
                left_two[b]  = count_at(b + 4) + 3 * count_at(b + 3);
                right_two[b] = count_at(b) + 3 * count_at(b + 1);
                left_far[b]  = count_at(b + 4) - 56 + 4 * (15 - count_at(b + 2)) + 4 * (15 - count_at(b + 3));
                right_far[b] = count_at(b) - 56 + 4 * (15 - count_at(b + 1)) + 4 * (15 - count_at(b + 2));
            end
            for (int f = 0; f < 5; f++) begin
                logic [4:1] expected;
                expected[1] = left_far[(f + 4) % 5] <= 64 + right_two[(f + 4) % 5];
                expected[2] = right_two[f] + 4 * count_at(f + 2) - left_two[f] >= 0;
                expected[3] = left_two[(f + 1) % 5] + 4 * count_at(f + 3) - right_two[(f + 1) % 5] < 0;
                expected[4] = 64 + left_two[(f + 2) % 5] < right_far[(f + 2) % 5];
                cases++;
                if (dut.nearer[f] !== expected) begin
                    errors++;
                    if (errors <= 10)
                        $display("error counts %0d %0d %0d %0d %0d frame %0d nearer %b expected %b", counts[0],
                                 counts[1], counts[2], counts[3], counts[4], f, dut.nearer[f], expected);
                end
            end
        end
        $display("cases %0d errors %0d", cases, errors);
        $display("end");
        $finish(0);
    end

endmodule
