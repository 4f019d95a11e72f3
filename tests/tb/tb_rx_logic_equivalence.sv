`timescale 1ns/1ps

// rx_logic beside its version with the ungated checker (rx_logic_before),
// on the same samples, compared after every ckl edge and on every falling
// edge.
module tb_rx_logic_equivalence;

    logic        ckl = 1'b0;
    logic        rst_n = 1'b0;
    logic [19:0] s = '0;
    logic        recentre = 1'b0;
    logic        prbs_restart = 1'b0;
    logic        count_clear = 1'b0;

    always #2 ckl = ~ckl;

    int cycles = 150000;
    int seed = 1;
    int mismatches = 0;

    typedef struct packed {
        logic        clk_half;
        logic        reset_n;
        logic [39:0] window;
        logic        window_valid;
        logic [7:0]  word;
        logic        word_valid;
        logic [5:0]  fill;
        logic        overflow;
        logic        underflow;
        logic        prbs_locked;
        logic [31:0] prbs_bits;
        logic [15:0] prbs_errors;
        logic [4:0]  phase;
        logic [19:0] transition_counts;
        logic [8:0]  picked_bits;
        logic [3:0]  picked_count;
    } outputs;

    outputs updated, ungated;

    `define RX_LOGIC(name, out) \
        name u_``out ( \
            .ckl (ckl), .rst_n (rst_n), .s (s), .recentre (recentre), \
            .prbs_restart (prbs_restart), .count_clear (count_clear), \
            .clk_half (out.clk_half), .reset_n (out.reset_n), .window (out.window), \
            .window_valid (out.window_valid), .word (out.word), .word_valid (out.word_valid), \
            .fill (out.fill), .overflow (out.overflow), .underflow (out.underflow), \
            .prbs_locked (out.prbs_locked), .prbs_bits (out.prbs_bits), \
            .prbs_errors (out.prbs_errors), .phase (out.phase), \
            .transition_counts (out.transition_counts), .picked_bits (out.picked_bits), \
            .picked_count (out.picked_count));

    `RX_LOGIC(rx_logic, updated)
    `RX_LOGIC(rx_logic_before, ungated)

    function automatic int chance(int per_million);
        return $urandom_range(999999) < per_million;
    endfunction

    // PRBS7 bits of five samples each, with slips of one sample, stretches of
    // drift, bit errors, noisy samples near the edges and idle stretches
    logic [6:0] sequence_state = 7'h7f;
    logic       bit_value = 1'b0;
    int         samples_left = 0;
    int         line = 0;
    int         drift = 0;

    function automatic logic next_sample();
        if (samples_left == 0) begin
            bit_value    = sequence_state[6] ^ sequence_state[5];
            sequence_state = {sequence_state[5:0], bit_value};
            if (chance(2000))
                bit_value = ~bit_value;
            samples_left = 5;
            if (chance(20000))
                samples_left = $urandom_range(1) ? 4 : 6;
            else if (drift != 0 && chance(40000))
                samples_left = 5 + drift;
        end
        samples_left--;
        case (line)
            0: return bit_value ^ (samples_left == 0 && chance(50000));
            1: return 1'b0;
            default: return 1'($urandom);
        endcase
    endfunction

    task automatic compare(string edge_name);
        if (updated !== ungated) begin
            if (mismatches < 10)
                $display("differs at %0t (%s): %h %h", $time, edge_name, updated, ungated);
            mismatches++;
        end
    endtask

    int   locks = 0;
    int   resets = 0;
    int   recentres = 0;
    int   fifo_errors = 0;
    logic locked_q = 1'b0;
    logic error_q = 1'b0;
    int   reset_left = 0;

    always @(posedge ckl) begin
        #0.5 compare("rise");
    end

    initial begin
        void'($value$plusargs("cycles=%d", cycles));
        void'($value$plusargs("seed=%d", seed));
        void'($urandom(seed));

        repeat (3) @(negedge ckl);
        rst_n = 1'b1;
        for (int cycle = 0; cycle < cycles; cycle++) begin
            @(negedge ckl);
            compare("fall");
            locks       += updated.prbs_locked && !locked_q;
            fifo_errors += (updated.overflow || updated.underflow) && !error_q;
            locked_q     = updated.prbs_locked;
            error_q      = updated.overflow || updated.underflow;

            if (reset_left > 0) begin
                reset_left--;
                if (reset_left == 0)
                    #($urandom_range(1)) rst_n = 1'b1;
            end else if (chance(60)) begin
                #($urandom_range(1)) rst_n = 1'b0;
                reset_left = 1 + $urandom_range(5);
                resets++;
            end

            if (chance(300))
                line = chance(700000) ? 0 : $urandom_range(1, 2);
            if (chance(200))
                drift = $urandom_range(2) - 1;
            for (int k = 0; k < 20; k++)
                s[k] = next_sample();
            recentre     = chance(400) || (error_q && chance(100000));
            recentres   += recentre;
            prbs_restart = chance(150);
            count_clear  = chance(150);
        end
        $display("cycles %0d mismatches %0d", cycles, mismatches);
        $display("coverage locks %0d fifo_errors %0d recentres %0d resets %0d",
                 locks, fifo_errors, recentres, resets);
        $finish;
    end

endmodule
