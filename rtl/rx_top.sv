module rx_top (
    input  logic        ckl,
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic [19:0] s,
    input  logic [7:0]  reg_address,
    input  logic [7:0]  reg_write_data,
    input  logic        reg_write,
    output logic [7:0]  reg_read_data,
    output logic        ring_reset,
    output logic [1:0]  band,
    output logic [4:0]  dac_code,
    output logic [7:0]  word,
    output logic        word_valid,
    output logic        word_clock,
    output logic        locked
);

    localparam logic [2:0] Locked = 3'd5;

    // reference domain
    logic logic_rst_n;
    logic ring_dead;
    logic heartbeat;
    logic enable;
    logic restart;

    ring_control ring_control (
        .ref_clk     (ref_clk),
        .rst_n       (rst_n),
        .enable      (enable),
        .restart     (restart),
        .heartbeat   (heartbeat),
        .ring_reset  (ring_reset),
        .logic_rst_n (logic_rst_n),
        .ring_dead   (ring_dead)
    );

    // datapath
    logic        clk_half;
    logic        reset_n;
    logic [39:0] window;
    logic        window_valid;
    logic        recentre;
    logic        prbs_restart;
    logic        overflow;
    logic        underflow;
    logic        prbs_locked;
    logic [4:0]  phase;
    logic [19:0] transition_counts;
    logic [8:0]  picked_bits;
    logic [3:0]  picked_count;
    logic [5:0]  fill;
    logic        count_clear;
    logic [31:0] bit_count;
    logic [15:0] error_count;

    rx_logic rx_logic (
        .ckl               (ckl),
        .rst_n             (logic_rst_n),
        .s                 (s),
        .recentre          (recentre),
        .prbs_restart      (prbs_restart),
        .count_clear       (count_clear),
        .clk_half          (clk_half),
        .reset_n           (reset_n),
        .window            (window),
        .window_valid      (window_valid),
        .word              (word),
        .word_valid        (word_valid),
        .fill              (fill),
        .overflow          (overflow),
        .underflow         (underflow),
        .prbs_locked       (prbs_locked),
        .prbs_bits         (bit_count),
        .prbs_errors       (error_count),
        .phase             (phase),
        .transition_counts (transition_counts),
        .picked_bits       (picked_bits),
        .picked_count      (picked_count)
    );

    // ckl divided by 64 shows the reference domain that the ring runs
    logic [5:0] heartbeat_count;

    always_ff @(posedge ckl or negedge reset_n)
        if (!reset_n)
            heartbeat_count <= '0;
        else
            heartbeat_count <= heartbeat_count + 6'd1;

    assign heartbeat = heartbeat_count[5];

    // acquisition runs on ckl rather than at 125 MHz, so the 25 MHz reference
    // is still sampled twice a period with the ring at its slowest
    logic        acquire_start;
    logic        acquire_done;
    logic        acquire_failed;
    logic [4:0]  acquire_code;
    logic [11:0] acquire_count;
    logic        acquire_count_valid;
    logic [1:0]  acquire_band;

    // The start crosses from a 125 MHz register straight into a ckl register,
    // because the 125 MHz tree reaches its registers later than ckl's own and
    // leaves no time for logic on the way.
    logic acquire_request;
    logic acquire_start_ckl;

    freq_acq freq_acq (
        .ckl         (ckl),
        .rst_n       (reset_n),
        .ref_clk     (ref_clk),
        .start       (acquire_start_ckl),
        .band        (acquire_band),
        .code        (acquire_code),
        .done        (acquire_done),
        .failed      (acquire_failed),
        .count       (acquire_count),
        .count_valid (acquire_count_valid)
    );

    // training, loop and watchdog at 125 MHz, released on the same clk_half
    // edge as the 125 MHz part of rx_logic
    logic [1:0] half_reset_sync;
    logic       half_reset_n;

    always_ff @(posedge clk_half or negedge reset_n)
        if (!reset_n)
            half_reset_sync <= '0;
        else
            half_reset_sync <= {half_reset_sync[0], 1'b1};

    assign half_reset_n = half_reset_sync[1];

    always_ff @(posedge clk_half or negedge half_reset_n)
        if (!half_reset_n)
            acquire_request <= 1'b0;
        else
            acquire_request <= acquire_start;

    always_ff @(posedge ckl or negedge reset_n)
        if (!reset_n)
            acquire_start_ckl <= 1'b0;
        else
            acquire_start_ckl <= acquire_request;

    logic [2:0] training_state;
    logic [2:0] training_cause;
    logic       load;
    logic       track;
    logic       fold;
    logic       follow;
    logic       watch;
    logic       idle_counting;
    logic       idle_expired;
    logic [4:0] base_code;
    logic [6:0] correction;
    logic [2:0] shift;
    logic [4:0] loop_code;
    logic [7:0] fifo_events;

    training training (
        .clk            (clk_half),
        .rst_n          (half_reset_n),
        .acquire_done   (acquire_done),
        .acquire_failed (acquire_failed),
        .overflow       (overflow),
        .underflow      (underflow),
        .prbs_locked    (prbs_locked),
        .idle_expired   (idle_expired),
        .state          (training_state),
        .cause          (training_cause),
        .acquire_start  (acquire_start),
        .recentre       (recentre),
        .prbs_restart   (prbs_restart),
        .load           (load),
        .track          (track),
        .fold           (fold),
        .follow         (follow),
        .watch          (watch),
        .fifo_events    (fifo_events)
    );

    loop_dac loop_dac (
        .clk        (clk_half),
        .rst_n      (half_reset_n),
        .fill       (fill),
        .shift      (shift),
        .load       (load),
        .load_code  (acquire_code),
        .track      (track),
        .fold       (fold),
        .follow     (follow),
        .hold       (idle_counting),
        .dac_code   (loop_code),
        .base_code  (base_code),
        .correction (correction)
    );

    watchdog watchdog (
        .clk               (clk_half),
        .rst_n             (half_reset_n),
        .enable            (watch),
        .window            (window),
        .window_valid      (window_valid),
        .transition_counts (transition_counts),
        .bits              (picked_bits),
        .count             (picked_count),
        .counting          (idle_counting),
        .expired           (idle_expired)
    );

    // a dead ring leaves the 125 MHz domain without a clock, so lock is qualified
    // and the failure reported from the reference domain
    assign locked = !ring_dead && training_state == Locked;

    // word and word_valid change on its rising edge
    assign word_clock = clk_half;

    registers registers (
        .ref_clk        (ref_clk),
        .rst_n          (rst_n),
        .reg_address    (reg_address),
        .reg_write_data (reg_write_data),
        .reg_write      (reg_write),
        .reg_read_data  (reg_read_data),
        .enable         (enable),
        .restart        (restart),
        .logic_rst_n    (logic_rst_n),
        .ring_reset     (ring_reset),
        .ring_dead      (ring_dead),
        .clk            (clk_half),
        .clk_rst_n      (half_reset_n),
        .state          (training_state),
        .cause          (training_cause),
        .training_band  (acquire_band),
        .training_code  (loop_code),
        .base_code      (base_code),
        .fill           (fill),
        .fifo_events    (fifo_events),
        .prbs_locked    (prbs_locked),
        .bit_count      (bit_count),
        .error_count    (error_count),
        .shift          (shift),
        .band           (band),
        .dac_code       (dac_code),
        .count_clear    (count_clear)
    );

endmodule
