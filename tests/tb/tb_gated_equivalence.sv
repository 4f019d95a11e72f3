`timescale 1ns/1ps

// Each gated module runs beside its ungated version (the same module renamed
// with the suffix _before) on the same stimulus, and every output is compared
// on every falling edge.
module tb_gated_equivalence;

    logic clk = 1'b0;
    logic rst_n = 1'b0;

    always #4 clk = ~clk;

    int cycles = 200000;
    int seed = 1;
    int mismatches = 0;

    // loop
    logic [5:0] fill = 6'd32;
    logic [2:0] shift = 3'd3;
    logic       load = 1'b0;
    logic [4:0] load_code = 5'd16;
    logic       track = 1'b0;
    logic       fold = 1'b0;
    logic       follow = 1'b0;
    logic       hold = 1'b0;

    // training
    logic overflow = 1'b0;
    logic underflow = 1'b0;
    logic prbs_locked = 1'b0;
    logic idle_expired = 1'b0;

    // watchdog
    logic        watch = 1'b0;
    logic [39:0] window = '0;
    logic        window_valid = 1'b0;
    logic [19:0] transition_counts = '0;
    logic [8:0]  bits = '0;
    logic [3:0]  count = 4'd8;

    // checker
    logic       restart = 1'b0;
    logic       clear = 1'b0;
    logic [7:0] word = '0;
    logic       word_valid = 1'b0;

    typedef struct packed {
        logic [4:0]        dac_code;
        logic              loaded;
        logic [4:0]        base_code;
        logic signed [6:0] correction;
    } loop_outputs;

    typedef struct packed {
        logic [2:0] state;
        logic [2:0] cause;
        logic       recentre;
        logic       prbs_restart;
        logic       load;
        logic       track;
        logic       fold;
        logic       follow;
        logic       watch;
        logic [7:0] fifo_events;
    } training_outputs;

    typedef struct packed {
        logic        locked;
        logic [31:0] bit_count;
        logic [15:0] error_count;
    } checker_outputs;

    loop_outputs     loop_short, loop_short_before, loop_long, loop_long_before;
    training_outputs steps_short, steps_short_before, steps_long, steps_long_before;
    checker_outputs  words, words_before;
    logic [1:0]      idle, idle_before;

    `define LOOP(name, spread, out) \
        name #(.SpreadCycles(spread)) u_``out ( \
            .clk (clk), .rst_n (rst_n), .fill (fill), .shift (shift), .load (load), \
            .load_code (load_code), .track (track), .fold (fold), .follow (follow), \
            .hold (hold), .dac_code (out.dac_code), .loaded (out.loaded), \
            .base_code (out.base_code), .correction (out.correction));

    `LOOP(loop_dac, 64, loop_short)
    `LOOP(loop_dac_before, 64, loop_short_before)
    `LOOP(loop_dac, 4096, loop_long)
    `LOOP(loop_dac_before, 4096, loop_long_before)

    `define TRAINING(name, track_cycles, timeout, spread, out) \
        name #(.TrackCycles(track_cycles), .LockTimeout(timeout), .SpreadCycles(spread)) u_``out ( \
            .clk (clk), .rst_n (rst_n), .overflow (overflow), .underflow (underflow), \
            .prbs_locked (prbs_locked), .idle_expired (idle_expired), .state (out.state), \
            .cause (out.cause), .recentre (out.recentre), .prbs_restart (out.prbs_restart), \
            .load (out.load), .track (out.track), .fold (out.fold), .follow (out.follow), \
            .watch (out.watch), .fifo_events (out.fifo_events));

    `TRAINING(training, 64, 300, 128, steps_short)
    `TRAINING(training_before, 64, 300, 128, steps_short_before)
    `TRAINING(training, 1024, 4096, 4096, steps_long)
    `TRAINING(training_before, 1024, 4096, 4096, steps_long_before)

    `define WATCHDOG(name, out) \
        name u_``out ( \
            .clk (clk), .rst_n (rst_n), .enable (watch), .window (window), \
            .window_valid (window_valid), .transition_counts (transition_counts), \
            .bits (bits), .count (count), .counting (out[1]), .expired (out[0]));

    `WATCHDOG(watchdog, idle)
    `WATCHDOG(watchdog_before, idle_before)

    `define CHECKER(name, out) \
        name u_``out ( \
            .clk (clk), .rst_n (rst_n), .restart (restart), .clear (clear), .word (word), \
            .word_valid (word_valid), .locked (out.locked), .bit_count (out.bit_count), \
            .error_count (out.error_count));

    `CHECKER(prbs7_check, words)
    `CHECKER(prbs7_check_before, words_before)

    // stimulus
    int          mode_left = 0;
    int          mode = 0;
    int          line = 0;
    int          reset_left = 0;
    logic [6:0]  sequence_state = 7'h7f;
    logic        sample = 1'b0;
    int          run_left = 5;

    function automatic int chance(int per_million);
        return $urandom_range(999999) < per_million;
    endfunction

    // data windows hold runs of about five samples, noise windows short runs
    function automatic logic [39:0] next_window(int kind);
        logic [39:0] value;
        case (kind)
            0: value = {40{sample}};
            1: value = {$urandom, $urandom};
            default: begin
                for (int k = 0; k < 40; k++) begin
                    if (run_left == 0) begin
                        sample   = ~sample;
                        run_left = 4 + $urandom_range(2);
                        if (chance(20000))
                            run_left = 1 + $urandom_range(1);
                    end
                    value[k] = sample;
                    run_left--;
                end
            end
        endcase
        return value;
    endfunction

    function automatic logic [7:0] prbs_word();
        logic [7:0] value;
        for (int k = 0; k < 8; k++) begin
            value[k] = sequence_state[6] ^ sequence_state[5];
            sequence_state = {sequence_state[5:0], value[k]};
        end
        return value;
    endfunction

    task automatic drive();
        // training-like control modes of random length
        if (mode_left == 0) begin
            mode      = $urandom_range(5);
            mode_left = 1 + $urandom_range(mode == 4 ? 20000 : 3000);
            if (chance(300000))
                load_code = $urandom;
            if (chance(100000))
                shift = $urandom;
        end
        mode_left--;
        load   = mode == 0 || (mode != 5 && chance(500));
        track  = mode != 0 && mode != 5;
        fold   = (mode == 2 && chance(50000)) || chance(300);
        follow = mode == 4 || (mode == 3 && chance(100000));
        if (chance(mode == 4 ? 300 : 5000))
            hold = ~hold;

        // fill wanders around the centre with rare jumps
        if (chance(200000))
            fill = fill + ($urandom_range(1) ? 6'd1 : 6'h3f);
        if (chance(2000))
            fill = $urandom;
        if (mode == 5 && chance(20000))
            fill = $urandom;

        overflow     = chance(mode == 4 ? 300 : 3000);
        underflow    = chance(mode == 4 ? 300 : 3000);
        idle_expired = chance(20);
        if (chance(mode == 4 ? 200 : 5000))
            prbs_locked = ~prbs_locked;

        if (chance(1000))
            watch = ~watch;
        if (chance(500))
            line = $urandom_range(2);
        window       = next_window(line == 2 ? 2 : line);
        window_valid = !chance(30000);
        transition_counts = chance(50000) ? 20'($urandom) : (20'hf << (4 * $urandom_range(2)));
        count        = 4'd7 + 4'($urandom_range(2));
        bits         = chance(30000) ? 9'h1ff : chance(30000) ? '0 : 9'($urandom);

        // PRBS7 words with rare bit errors, idle stretches and restarts
        restart    = chance(300);
        clear      = chance(300);
        word_valid = !chance(20000);
        word       = prbs_word();
        if (chance(3000))
            word = word ^ (8'd1 << $urandom_range(7));
        if (line == 0 && chance(300000))
            word = '0;
    endtask

    task automatic compare();
        if (loop_short !== loop_short_before || loop_long !== loop_long_before) begin
            if (mismatches < 10)
                $display("loop differs at %0t: %h %h, %h %h", $time, loop_short,
                         loop_short_before, loop_long, loop_long_before);
            mismatches++;
        end
        if (steps_short !== steps_short_before || steps_long !== steps_long_before) begin
            if (mismatches < 10)
                $display("training differs at %0t: %h %h, %h %h", $time, steps_short,
                         steps_short_before, steps_long, steps_long_before);
            mismatches++;
        end
        if (idle !== idle_before) begin
            if (mismatches < 10)
                $display("watchdog differs at %0t: %b %b", $time, idle, idle_before);
            mismatches++;
        end
        if (words !== words_before) begin
            if (mismatches < 10)
                $display("checker differs at %0t: %h %h", $time, words, words_before);
            mismatches++;
        end
    endtask

    // coverage of the stimulus
    int locks = 0;
    int expiries = 0;
    int steps = 0;
    int follows = 0;
    int resets = 0;
    logic locked_q = 1'b0;
    logic expired_q = 1'b0;
    logic [4:0] base_q = '0;

    initial begin
        void'($value$plusargs("cycles=%d", cycles));
        void'($value$plusargs("seed=%d", seed));
        void'($urandom(seed));

        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        for (int cycle = 0; cycle < cycles; cycle++) begin
            @(negedge clk);
            compare();
            locks    += words.locked && !locked_q;
            expiries += idle[0] && !expired_q;
            steps    += follow && loop_short.base_code != base_q;
            follows  += steps_short.follow || steps_long.follow;
            locked_q  = words.locked;
            expired_q = idle[0];
            base_q    = loop_short.base_code;

            // asynchronous resets, some of them between clock edges
            if (reset_left > 0) begin
                reset_left--;
                if (reset_left == 0)
                    #($urandom_range(3)) rst_n = 1'b1;
            end else if (chance(100)) begin
                #($urandom_range(3)) rst_n = 1'b0;
                reset_left = 1 + $urandom_range(3);
                resets++;
            end
            drive();
        end
        $display("cycles %0d mismatches %0d", cycles, mismatches);
        $display("coverage locks %0d expiries %0d base_steps %0d locked_cycles %0d resets %0d",
                 locks, expiries, steps, follows, resets);
        $finish;
    end

endmodule
