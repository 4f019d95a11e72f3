module rx_logic (
    input  logic        ckl,
    input  logic        rst_n,
    input  logic [19:0] s,
    input  logic        recentre,
    input  logic        prbs_restart,
    input  logic        count_clear,
    output logic        clk_half,
    output logic        reset_n,
    output logic [39:0] window,
    output logic        window_valid,
    output logic [7:0]  word,
    output logic        word_valid,
    output logic [5:0]  fill,
    output logic        overflow,
    output logic        underflow,
    output logic        prbs_locked,
    output logic [31:0] prbs_bits,
    output logic [15:0] prbs_errors,
    output logic [4:0]  phase,
    output logic [19:0] transition_counts,
    output logic [8:0]  picked_bits,
    output logic [3:0]  picked_count
);

    // reset release synchronised to ckl
    logic [1:0] reset_sync;

    always_ff @(posedge ckl or negedge rst_n)
        if (!rst_n)
            reset_sync <= '0;
        else
            reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // The 125 MHz domain is released by its own synchroniser on clk_half, so
    // that its reset tree has a whole clk_half period instead of one ckl
    // period. It releases two clk_half cycles after reset_n.
    logic [1:0] half_reset_sync;
    logic       half_reset_n;

    always_ff @(posedge clk_half or negedge reset_n)
        if (!reset_n)
            half_reset_sync <= '0;
        else
            half_reset_sync <= {half_reset_sync[0], 1'b1};

    assign half_reset_n = half_reset_sync[1];

    // 250 MHz
    logic [19:0] samples;

    capture capture (
        .clk        (ckl),
        .rst_n      (reset_n),
        .samples_in (s),
        .samples    (samples)
    );

    // the 125 MHz clock passes each ckl edge on which the deserialiser's
    // phase is low, the edges on which a divided clock would rise, and
    // stops in reset as the divider did
    logic half_phase;

    deserialiser deserialiser (
        .clk          (ckl),
        .rst_n        (reset_n),
        .half_clock   (clk_half),
        .half_rst_n   (half_reset_n),
        .samples      (samples),
        .clk_half     (half_phase),
        .window       (window),
        .window_valid (window_valid)
    );

    // The gate's enable is a register of its own, set for the next edge when
    // reset_n will then be high and the divider low, because reset_n's tree
    // is too slow for the gate's setup.
    logic half_enable;

    always_ff @(posedge ckl or negedge rst_n)
        if (!rst_n)
            half_enable <= 1'b0;
        else
            half_enable <= reset_sync[0] && (!reset_sync[1] || half_phase);

    clock_gate half_gate (
        .clk    (ckl),
        .enable (half_enable),
        .gated  (clk_half)
    );

    // 125 MHz
    logic [39:0] phased_window;
    logic        phased_valid;

    fine_phase fine_phase (
        .clk               (clk_half),
        .rst_n             (half_reset_n),
        .window            (window),
        .window_valid      (window_valid),
        .phase             (phase),
        .transition_counts (transition_counts),
        .window_out        (phased_window),
        .window_out_valid  (phased_valid)
    );

    downsampler downsampler (
        .clk          (clk_half),
        .rst_n        (half_reset_n),
        .window       (phased_window),
        .window_valid (phased_valid),
        .phase        (phase),
        .bits         (picked_bits),
        .count        (picked_count)
    );

    elastic_fifo elastic_fifo (
        .clk        (clk_half),
        .rst_n      (half_reset_n),
        .bits       (picked_bits),
        .count      (picked_count),
        .recentre   (recentre),
        .word       (word),
        .word_valid (word_valid),
        .fill       (fill),
        .overflow   (overflow),
        .underflow  (underflow)
    );

    prbs7_check prbs7_check (
        .clk         (clk_half),
        .rst_n       (half_reset_n),
        .restart     (prbs_restart),
        .clear       (count_clear),
        .word        (word),
        .word_valid  (word_valid),
        .locked      (prbs_locked),
        .bit_count   (prbs_bits),
        .error_count (prbs_errors)
    );

endmodule
