`timescale 1ns/1ps

module rx_cosim (
    input  [21:0] din,
    output [15:0] dout
);

    wire [7:0] word;
    wire       word_valid;
    wire [5:0] fill;
    wire       overflow;
    wire       underflow;
    wire       prbs_locked;
    wire [15:0] prbs_errors;
    wire [4:0] phase;

    rx_logic core (
        .ckl          (din[20]),
        .rst_n        (din[21]),
        .s            (din[19:0]),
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

    assign dout = {fill, prbs_locked, word_valid, word};

    // logs in the working folder, flushed every line so a crash keeps them
    integer words_file;
    integer windows_file;
    integer phase_index;
    logic   running = 1'b0;

    initial begin
        words_file  = $fopen("words.txt", "w");
        windows_file = $fopen("windows.txt", "w");
    end

    // the reset drives clk_half low at time zero, which is no cycle
    always @(posedge core.clk_half)
        running <= 1'b1;

    // half a 125 MHz period after the edge, outputs are settled
    always @(negedge core.clk_half) if (running) begin
        phase_index = 0;
        for (int k = 0; k < 5; k++)
            if (phase[k])
                phase_index = k;
        // the picker's bit count lags the phase by one window
        $fdisplay(windows_file, "%0d %0d %0d", $rtoi($realtime * 1000.0), phase_index,
                  core.downsampler.count);
        $fflush(windows_file);

        if (word_valid) begin
            $fwrite(words_file, "%0d ", $rtoi($realtime * 1000.0));
            for (int k = 0; k < 8; k++)
                $fwrite(words_file, "%b", word[k]);
            $fwrite(words_file, "\n");
            $fflush(words_file);
        end
    end

endmodule
