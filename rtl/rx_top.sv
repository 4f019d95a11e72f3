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
    logic        logic_rst_n;
    logic        ring_dead;
    logic        heartbeat;
    logic        enable;
    logic        restart;
    logic        status_owned;
    logic [2:0]  reference_state;
    logic [2:0]  reference_cause;
    logic        acquire_start;
    logic        acquire_done;
    logic        acquire_failed;
    logic        ring_fast;
    logic [1:0]  acquire_band;
    logic [4:0]  acquire_code;
    logic [11:0] acquire_count;
    logic        acquire_count_valid;
    logic        count_request;
    logic        count_acknowledge;
    logic [12:0] ring_count;

    ring_control ring_control (
        .ref_clk        (ref_clk),
        .rst_n          (rst_n),
        .enable         (enable),
        .restart        (restart),
        .heartbeat      (heartbeat),
        .acquire_done   (acquire_done),
        .acquire_failed (acquire_failed),
        .ring_fast      (ring_fast),
        .ring_reset     (ring_reset),
        .logic_rst_n    (logic_rst_n),
        .acquire_start  (acquire_start),
        .ring_dead      (ring_dead),
        .status_owned   (status_owned),
        .state          (reference_state),
        .cause          (reference_cause)
    );

    freq_acq freq_acq (
        .ref_clk     (ref_clk),
        .rst_n       (rst_n),
        .start       (acquire_start),
        .request     (count_request),
        .acknowledge (count_acknowledge),
        .ring_count  (ring_count),
        .band        (acquire_band),
        .code        (acquire_code),
        .done        (acquire_done),
        .failed      (acquire_failed),
        .fast        (ring_fast),
        .count       (acquire_count),
        .count_valid (acquire_count_valid)
    );

    // The ring counter alone runs on ckl during the search, which takes the
    // ring above the timed ckl period, and it runs on as the frequency monitor.
    ring_counter ring_counter (
        .ckl         (ckl),
        .rst_n       (!ring_reset),
        .request     (count_request),
        .acknowledge (count_acknowledge),
        .count       (ring_count),
        .heartbeat   (heartbeat)
    );

    // datapath, held in reset until the search ends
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
    logic       loop_loaded;
    logic [4:0] training_code;
    logic [7:0] fifo_events;

    training training (
        .clk            (clk_half),
        .rst_n          (half_reset_n),
        .overflow       (overflow),
        .underflow      (underflow),
        .prbs_locked    (prbs_locked),
        .idle_expired   (idle_expired),
        .state          (training_state),
        .cause          (training_cause),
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
        .loaded     (loop_loaded),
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

    // the search's code holds the ring until the loop has taken it
    assign training_code = loop_loaded ? loop_code : acquire_code;

    // a dead ring leaves the 125 MHz domain without a clock, so lock is
    // qualified from the reference domain
    assign locked = logic_rst_n && training_state == Locked;

    // word and word_valid change on its rising edge
    assign word_clock = clk_half;

    registers registers (
        .ref_clk         (ref_clk),
        .rst_n           (rst_n),
        .reg_address     (reg_address),
        .reg_write_data  (reg_write_data),
        .reg_write       (reg_write),
        .reg_read_data   (reg_read_data),
        .enable          (enable),
        .restart         (restart),
        .logic_rst_n     (logic_rst_n),
        .ring_reset      (ring_reset),
        .ring_dead       (ring_dead),
        .reference_owned (status_owned),
        .reference_state (reference_state),
        .reference_cause (reference_cause),
        .clk             (clk_half),
        .clk_rst_n       (half_reset_n),
        .state           (training_state),
        .cause           (training_cause),
        .training_band   (acquire_band),
        .training_code   (training_code),
        .base_code       (base_code),
        .fill            (fill),
        .fifo_events     (fifo_events),
        .prbs_locked     (prbs_locked),
        .bit_count       (bit_count),
        .error_count     (error_count),
        .shift           (shift),
        .band            (band),
        .dac_code        (dac_code),
        .count_clear     (count_clear)
    );

endmodule
