`timescale 1ns/1ps

module tb_fine_phase_exact;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic [39:0] window = '0;
    logic        window_valid = 1'b0;

    logic [4:0]  phase [2];
    logic [19:0] transition_counts [2];
    logic [39:0] window_out [2];
    logic        window_out_valid [2];

    fine_phase dut (
        .clk               (clk),
        .rst_n             (rst_n),
        .window            (window),
        .window_valid      (window_valid),
        .phase             (phase[0]),
        .transition_counts (transition_counts[0]),
        .window_out        (window_out[0]),
        .window_out_valid  (window_out_valid[0])
    );

    fine_phase_before earlier (
        .clk               (clk),
        .rst_n             (rst_n),
        .window            (window),
        .window_valid      (window_valid),
        .phase             (phase[1]),
        .transition_counts (transition_counts[1]),
        .window_out        (window_out[1]),
        .window_out_valid  (window_out_valid[1])
    );

    always #4 clk = ~clk;

    // windows
    // Data windows sample a random NRZ stream five times a bit at an offset
    // that drifts by one phase now and then, with a sample near an edge
    // flipped at random. Idle windows repeat the last sample.
    int          seed;
    int          cycles;
    int          mode = 0;
    int          offset = 0;
    logic        last_bit = 1'b0;
    logic        last_sample = 1'b0;
    logic [39:0] next_window;

    function automatic logic [39:0] data_window();
        logic [39:0] samples;
        logic        bits [10];
        for (int b = 0; b < 10; b++)
            bits[b] = (b == 0) ? last_bit : 1'($random(seed));
        for (int j = 0; j < 40; j++) begin
            samples[j] = bits[(j + offset) / 5];
            if ((j + offset) % 5 == 0 && $random(seed) % 6 == 0)
                samples[j] = !samples[j];
        end
        last_bit = bits[(39 + offset) / 5];
        return samples;
    endfunction

    int mismatches = 0;
    int cycle = 0;

    initial begin
        if (!$value$plusargs("seed=%d", seed) || !$value$plusargs("cycles=%d", cycles))
            $fatal(1, "no +seed or +cycles");

        #1 rst_n = 1'b0;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;

        for (cycle = 0; cycle < cycles; cycle++) begin
            // a new mode every few hundred cycles, and a reset now and then
            if ($unsigned($random(seed)) % 300 == 0)
                mode = $unsigned($random(seed)) % 3;
            if ($unsigned($random(seed)) % 64 == 0)
                offset = (offset + (($random(seed) & 1) ? 1 : 4)) % 5;

            case (mode)
                0: next_window = {$random(seed), $random(seed)};
                1: next_window = {40{last_sample}} ^ (($unsigned($random(seed)) % 16 == 0)
                                 ? 40'(1) << ($unsigned($random(seed)) % 40) : '0);
                default: next_window = data_window();
            endcase
            window       = next_window;
            window_valid = $unsigned($random(seed)) % 12 != 0;
            last_sample  = window[39];
            rst_n        = $unsigned($random(seed)) % 5000 != 0;

            @(posedge clk);
            #1;
            if (phase[0] !== phase[1] || transition_counts[0] !== transition_counts[1]
                    || window_out[0] !== window_out[1] || window_out_valid[0] !== window_out_valid[1]
                    || (^{phase[0], transition_counts[0], window_out[0], window_out_valid[0]}) === 1'bx) begin
                mismatches++;
                if (mismatches <= 10)
                    $display("mismatch %0d phase %b %b counts %h %h valid %b %b", cycle,
                             phase[0], phase[1], transition_counts[0], transition_counts[1],
                             window_out_valid[0], window_out_valid[1]);
            end
            @(negedge clk);
        end

        $display("cycles %0d mismatches %0d", cycle, mismatches);
        $display("end");
        $finish(0);
    end

endmodule
