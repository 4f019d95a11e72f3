`timescale 1ns/1ps

module tb_state_exits;

    logic clk = 1'b0;
    logic ref_clk = 1'b0;
    logic rst_n = 1'b0;

    always #4 clk = ~clk;
    always #20 ref_clk = ~ref_clk;

    // detector, picker and watchdog as rx_logic and rx_top connect them
    logic [39:0] window = '0;
    logic        window_valid = 1'b0;
    logic [4:0]  phase;
    logic [19:0] transition_counts;
    logic [39:0] phased_window;
    logic        phased_valid;
    logic [8:0]  picked_bits;
    logic [3:0]  picked_count;
    logic        watch = 1'b0;
    logic        counting;
    logic        expired;

    fine_phase fine_phase (
        .clk               (clk),
        .rst_n             (rst_n),
        .window            (window),
        .window_valid      (window_valid),
        .phase             (phase),
        .transition_counts (transition_counts),
        .window_out        (phased_window),
        .window_out_valid  (phased_valid)
    );

    downsampler downsampler (
        .clk          (clk),
        .rst_n        (rst_n),
        .window       (phased_window),
        .window_valid (phased_valid),
        .phase        (phase),
        .bits         (picked_bits),
        .count        (picked_count)
    );

    watchdog watchdog (
        .clk               (clk),
        .rst_n             (rst_n),
        .enable            (watch),
        .window            (window),
        .window_valid      (window_valid),
        .transition_counts (transition_counts),
        .bits              (picked_bits),
        .count             (picked_count),
        .counting          (counting),
        .expired           (expired)
    );

    // checker
    logic        restart = 1'b0;
    logic [7:0]  word = '0;
    logic        word_valid = 1'b0;
    logic        locked;
    logic [31:0] bit_count;
    logic [15:0] error_count;

    prbs7_check prbs7_check (
        .clk         (clk),
        .rst_n       (rst_n),
        .restart     (restart),
        .clear       (1'b0),
        .word        (word),
        .word_valid  (word_valid),
        .locked      (locked),
        .bit_count   (bit_count),
        .error_count (error_count)
    );

    // FIFO
    logic [3:0] write_count = '0;
    logic       recentre = 1'b0;
    logic [7:0] fifo_word;
    logic       fifo_word_valid;
    logic [5:0] fill;
    logic       overflow;
    logic       underflow;

    elastic_fifo elastic_fifo (
        .clk        (clk),
        .rst_n      (rst_n),
        .bits       (9'h0aa),
        .count      (write_count),
        .recentre   (recentre),
        .word       (fifo_word),
        .word_valid (fifo_word_valid),
        .fill       (fill),
        .overflow   (overflow),
        .underflow  (underflow)
    );

    // register block
    logic [7:0] reg_address = '0;
    logic [7:0] reg_read_data;
    logic [2:0] state = '0;

    registers registers (
        .ref_clk        (ref_clk),
        .rst_n          (rst_n),
        .reg_address    (reg_address),
        .reg_write_data (8'd0),
        .reg_write      (1'b0),
        .reg_read_data  (reg_read_data),
        .enable         (),
        .restart        (),
        .logic_rst_n    (1'b1),
        .ring_reset     (1'b0),
        .ring_dead      (1'b0),
        .reference_owned(1'b0),
        .reference_state(3'd0),
        .reference_cause(3'd0),
        .clk            (clk),
        .clk_rst_n      (rst_n),
        .state          (state),
        .cause          (3'd0),
        .training_band  (2'd0),
        .training_code  (5'd0),
        .base_code      (5'd0),
        .fill           (6'd0),
        .fifo_events    (8'd0),
        .prbs_locked    (1'b0),
        .bit_count      (32'd0),
        .error_count    (16'd0),
        .shift          (),
        .band           (),
        .dac_code       (),
        .count_clear    ()
    );

    // stimulus
    // Data 1010 with its edges on phase 2 gives the same window every cycle.
    // A constant window is an idle line.
    logic [39:0] data_window;
    logic [6:0]  prbs_state = 7'h5a;

    initial
        for (int j = 0; j < 40; j++)
            data_window[j] = ((j + 3) / 5) % 2;

    always @(negedge clk) begin
        for (int i = 0; i < 8; i++) begin
            word[i]    = prbs_state[6] ^ prbs_state[5];
            prbs_state = {prbs_state[5:0], word[i]};
        end
    end

    task automatic start();
        rst_n        = 1'b0;
        window       = data_window;
        window_valid = 1'b1;
        watch        = 1'b1;
        restart      = 1'b0;
        word_valid   = 1'b1;
        write_count  = 4'd8;
        recentre     = 1'b0;
        state        = 3'd0;
        @(negedge ref_clk);
        rst_n = 1'b1;
    endtask

    task automatic cycles(input int number);
        repeat (number) @(negedge clk);
    endtask

    task automatic read_state(output logic [7:0] value);
        @(negedge ref_clk);
        reg_address = 8'h10;
        @(negedge ref_clk);
        value = reg_read_data;
    endtask

    function automatic bit one_hot(input logic [7:0] value);
        return value != '0 && (value & (value - 8'd1)) == '0;
    endfunction

    // Each trial forces one register to a value it never takes in operation,
    // between two clock edges, and prints what follows.
    string       target;
    logic [7:0]  value;
    int          exit_cycle;
    logic [7:0]  read_value;
    logic [7:0]  handshake;

    initial begin
        if (!$value$plusargs("target=%s", target))
            $fatal(1, "no +target");

        if (target == "phase" || target == "largest" || target == "centre") begin
                for (int forced = 0; forced < 32; forced++) begin
                    if (one_hot(8'(forced)))
                        continue;
                    start();
                    cycles(12);
                    if (target == "phase")
                        force fine_phase.phase = 5'(forced);
                    else if (target == "largest")
                        force fine_phase.largest_q = 5'(forced);
                    else
                        force downsampler.centre_old = 5'(forced);
                    #1;
                    release fine_phase.phase;
                    release fine_phase.largest_q;
                    release downsampler.centre_old;
                    exit_cycle = -1;
                    for (int cycle = 1; cycle <= 8 && exit_cycle < 0; cycle++) begin
                        cycles(1);
                        if (target == "phase")
                            value = 8'(fine_phase.phase);
                        else if (target == "largest")
                            value = 8'(fine_phase.largest_q);
                        else
                            value = 8'(downsampler.centre_old);
                        if (one_hot(value))
                            exit_cycle = cycle;
                    end
                    cycles(8);
                    $display("trial %0d %0d %b", forced, exit_cycle, phase);
                end

        end else if (target == "idle_windows") begin
                for (int idle = 0; idle < 2; idle++)
                    for (int forced = 17; forced < 32; forced++) begin
                        start();
                        if (idle)
                            window = '0;
                        cycles(12);
                        force watchdog.idle_windows = 5'(forced);
                        #1;
                        release watchdog.idle_windows;
                        exit_cycle = -1;
                        for (int cycle = 1; cycle <= 40 && exit_cycle < 0; cycle++) begin
                            cycles(1);
                            if (watchdog.idle_windows <= 16)
                                exit_cycle = cycle;
                        end
                        $display("trial %0d %0d %0d", 100 * idle + forced, exit_cycle,
                                 watchdog.idle_windows);
                    end

        end else if (target == "segment_finish" || target == "segment_words") begin
                for (int forced = 0; forced < 256; forced++) begin
                    if (target == "segment_finish" && one_hot(8'(forced)))
                        continue;
                    if (target == "segment_words" && forced >= 32)
                        break;
                    start();
                    cycles(3);
                    if (target == "segment_finish")
                        force prbs7_check.segment_finish = 8'(forced);
                    else begin
                        force prbs7_check.segment_words = 4'(forced);
                        force prbs7_check.segment_ending = forced[4];
                    end
                    #1;
                    release prbs7_check.segment_finish;
                    release prbs7_check.segment_words;
                    release prbs7_check.segment_ending;
                    exit_cycle = -1;
                    for (int cycle = 1; cycle <= 60 && exit_cycle < 0; cycle++) begin
                        cycles(1);
                        if (locked)
                            exit_cycle = cycle;
                    end
                    $display("trial %0d %0d %b", forced, exit_cycle,
                             one_hot(prbs7_check.segment_finish));
                end

        end else if (target == "fill") begin
                for (int forced = 0; forced < 64; forced++) begin
                    start();
                    recentre = 1'b1;
                    cycles(1);
                    recentre = 1'b0;
                    cycles(4);
                    if (6'(forced) == fill)
                        continue;
                    force elastic_fifo.fill = 6'(forced);
                    #1;
                    release elastic_fifo.fill;
                    exit_cycle = -1;
                    for (int cycle = 1; cycle <= 4 && exit_cycle < 0; cycle++) begin
                        cycles(1);
                        if (overflow || underflow)
                            exit_cycle = cycle;
                    end
                    // training re-centres a FIFO that flags an error
                    recentre = 1'b1;
                    cycles(1);
                    recentre = 1'b0;
                    cycles(4);
                    $display("trial %0d %0d %0d %0d %b", forced, exit_cycle, fill,
                             6'(elastic_fifo.write_pointer - elastic_fifo.read_pointer),
                             overflow || underflow);
                end

        end else if (target == "handshake") begin
                for (int forced = 0; forced < 256; forced++) begin
                    start();
                    window_valid = 1'b0;
                    word_valid   = 1'b0;
                    write_count  = 4'd0;
                    state        = 3'd3;
                    repeat (6) @(negedge ref_clk);
                    @(negedge clk);
                    handshake = 8'(forced);
                    force registers.request          = handshake[0];
                    force registers.acknowledge_sync = handshake[2:1];
                    force registers.request_sync     = handshake[4:3];
                    force registers.acknowledge      = handshake[5];
                    force registers.snapshot_load    = handshake[6];
                    force registers.shadow_load      = handshake[7];
                    #1;
                    release registers.request;
                    release registers.acknowledge_sync;
                    release registers.request_sync;
                    release registers.acknowledge;
                    release registers.snapshot_load;
                    release registers.shadow_load;
                    state = 3'd5;
                    repeat (12) @(negedge ref_clk);
                    read_state(read_value);
                    $display("trial %0d %0d %0d", forced, read_value == 8'd5 ? 1 : -1,
                             read_value);
                end

        end else begin
            $fatal(1, "unknown target %s", target);
        end
        $display("end");
        $finish(0);
    end

endmodule
