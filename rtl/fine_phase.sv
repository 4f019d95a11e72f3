module fine_phase (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [39:0] window,
    input  logic        window_valid,
    output logic [4:0]  phase,
    output logic [19:0] transition_counts,
    output logic [39:0] window_out,
    output logic        window_out_valid
);

    // transitions, sample 5m + n on phase n
    logic        last_sample;
    logic [39:0] transitions;
    logic [4:0]  group [8];

    assign transitions = window ^ {window[38:0], last_sample};

    for (genvar m = 0; m < 8; m++) begin : groups
        assign group[m] = transitions[5 * m +: 5];
    end

    // Counts of eight, one full adder tree for all five phases side by side.
    // A chain of adders, or $countones, leaves too little of the cycle.
    logic [4:0]  sum [3];
    logic [4:0]  carry [3];
    logic [4:0]  ones_carry;
    logic [4:0]  twos_carry;
    logic [4:0]  twos_parity;
    logic [4:0]  count_bit [4];
    logic [19:0] counts;

    assign sum[0]   = group[0] ^ group[1] ^ group[2];
    assign carry[0] = (group[0] & group[1]) | (group[0] & group[2]) | (group[1] & group[2]);
    assign sum[1]   = group[3] ^ group[4] ^ group[5];
    assign carry[1] = (group[3] & group[4]) | (group[3] & group[5]) | (group[4] & group[5]);
    assign sum[2]   = group[6] ^ group[7];
    assign carry[2] = group[6] & group[7];

    assign ones_carry   = (sum[0] & sum[1]) | (sum[0] & sum[2]) | (sum[1] & sum[2]);
    assign twos_carry   = (carry[0] & carry[1]) | (carry[0] & carry[2]) | (carry[1] & carry[2]);
    assign twos_parity  = carry[0] ^ carry[1] ^ carry[2];
    assign count_bit[0] = sum[0] ^ sum[1] ^ sum[2];
    assign count_bit[1] = twos_parity ^ ones_carry;
    assign count_bit[2] = twos_carry ^ (twos_parity & ones_carry);
    assign count_bit[3] = twos_carry & twos_parity & ones_carry;

    for (genvar n = 0; n < 5; n++) begin : pack
        assign counts[4 * n +: 4] = {count_bit[3][n], count_bit[2][n], count_bit[1][n], count_bit[0][n]};
    end

    logic [19:0] counts_q;
    (* keep *) logic [19:0] counts_compare_q;
    logic [39:0] window_q [2];
    logic [1:0]  valid_q;

    assign transition_counts = counts_q;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            last_sample <= 1'b0;
            counts_q    <= '0;
            counts_compare_q <= '0;
            window_q[0] <= '0;
            valid_q[0]  <= 1'b0;
        end else begin
            last_sample <= window[39];
            counts_q    <= window_valid ? counts : '0;
            counts_compare_q <= window_valid ? counts : '0;
            window_q[0] <= window;
            valid_q[0]  <= window_valid;
        end

    // Stage k of the frame centred on phase f lies on boundary b = f + k - 2.
    // It beats stage k - 1 when the counts on its left, weighed 1, 3, 4, 4
    // outwards as far as the frame reaches, are the lighter (a tie goes to the
    // centre), and the estimate is the number of stages that beat their
    // predecessor. No compare depends on the frame, so every frame's compares
    // are formed before the frame is known and only chosen by it.
    //
    // The two inner compares on boundary b weigh lean = c[b] - c[b-1] +
    // 3 (c[b+1] - c[b-2]) against plus and minus four times c[b+2]. Lean is
    // summed here and kept in quarters, and the third stage compares them with
    // the count. The two outer compares weigh the far counts by 3 and 4
    // against one count of at most 8, so they are decided outright once that
    // weight reaches 8, and are otherwise a compare of two counts with a
    // weight of at most 7.
    //
    // Synthesis maps every carry to a majority cell and ripples the sums
    // through them, which leaves too little of the period at the slow corner.
    // Lean's sums are therefore built from the kit's exclusive-or and and-or
    // cells, as two carry-save steps and a carry tree of two levels.
    logic [3:0] count [5];
    logic [4:0] triple [5];
    logic [5:0] triple_inverted [5];
    logic [5:0] triple_inverted_up [5];
    logic [4:0] quarter [5];
    logic [4:0] quarter_up [5];
    logic [1:0] outer [5];

    // 3 c, for a count of at most 8, as a table
    function automatic logic [4:0] times_three(input logic [3:0] value);
        case (value)
            4'd0:    return 5'd0;
            4'd1:    return 5'd3;
            4'd2:    return 5'd6;
            4'd3:    return 5'd9;
            4'd4:    return 5'd12;
            4'd5:    return 5'd15;
            4'd6:    return 5'd18;
            4'd7:    return 5'd21;
            4'd8:    return 5'd24;
            default: return 5'd0;
        endcase
    endfunction

    for (genvar n = 0; n < 5; n++) begin : counts_of_phase
        assign count[n]              = counts_compare_q[4 * n +: 4];
        assign triple[n]             = times_three(count[n]);
        assign triple_inverted[n]    = 6'd45 - 6'(times_three(count[n]));
        assign triple_inverted_up[n] = 6'd48 - 6'(times_three(count[n]));
    end

    // lean + 60 and lean + 63, from the counts subtracted as 15 - c
    for (genvar b = 0; b < 5; b++) begin : leans
        logic [3:0] first, second;
        logic [4:0] third;
        logic [5:0] fourth [2];
        logic [3:0] half, carry;
        logic [4:0] sum;

        assign first     = count[b];
        assign second    = ~count[(b + 4) % 5];
        assign third     = triple[(b + 1) % 5];
        assign fourth[0] = triple_inverted[(b + 3) % 5];
        assign fourth[1] = triple_inverted_up[(b + 3) % 5];

        // first carry-save step, columns 0 to 3
        for (genvar i = 0; i < 4; i++) begin : first_step
`ifdef SYNTHESIS
            sky130_fd_sc_hd__xor2_1 half_cell (.A(first[i]), .B(second[i]), .X(half[i]));
            sky130_fd_sc_hd__xor2_1 sum_cell (.A(half[i]), .B(third[i]), .X(sum[i]));
            sky130_fd_sc_hd__a22o_1 carry_cell (
                .A1 (first[i]),
                .A2 (second[i]),
                .B1 (third[i]),
                .B2 (half[i]),
                .X  (carry[i])
            );
`else
            assign half[i]  = first[i] ^ second[i];
            assign sum[i]   = half[i] ^ third[i];
            assign carry[i] = (first[i] & second[i]) | (third[i] & half[i]);
`endif
        end
        assign sum[4] = third[4];

        // second step and a sparse prefix adder, once for each offset; the
        // sum's lowest two bits only carry into bit 2
        for (genvar a = 0; a < 2; a++) begin : adders
            logic [5:0] row, half_second, carry_second, other;
            logic [5:0] generate_bits, propagate_bits;
            logic       pair_propagate, low_group, high_group, high_propagate, carry_pair;
            logic [6:2] carry_in, total;

            assign row[0]          = sum[0] ^ fourth[a][0];
            assign carry_second[0] = sum[0] & fourth[a][0];
            for (genvar i = 1; i < 5; i++) begin : second_step
`ifdef SYNTHESIS
                sky130_fd_sc_hd__xor2_1 half_cell (.A(sum[i]), .B(carry[i - 1]), .X(half_second[i]));
                sky130_fd_sc_hd__xor2_1 row_cell (.A(half_second[i]), .B(fourth[a][i]), .X(row[i]));
                sky130_fd_sc_hd__a22o_1 carry_cell (
                    .A1 (sum[i]),
                    .A2 (carry[i - 1]),
                    .B1 (fourth[a][i]),
                    .B2 (half_second[i]),
                    .X  (carry_second[i])
                );
`else
                assign half_second[i]  = sum[i] ^ carry[i - 1];
                assign row[i]          = half_second[i] ^ fourth[a][i];
                assign carry_second[i] = (sum[i] & carry[i - 1]) | (fourth[a][i] & half_second[i]);
`endif
            end
            assign row[5]          = fourth[a][5];
            assign half_second[0]  = 1'b0;
            assign half_second[5]  = 1'b0;
            assign carry_second[5] = 1'b0;

            assign other          = {carry_second[4:0], 1'b0};
            assign generate_bits  = row & other;
            assign propagate_bits = row ^ other;
            assign pair_propagate = propagate_bits[5] & propagate_bits[4];
            assign high_propagate = propagate_bits[5] & propagate_bits[4] & propagate_bits[3];

            // carries into bits 2 to 6, none into bit 1 because other[0] is 0
            assign carry_in[2] = generate_bits[1];
`ifdef SYNTHESIS
            sky130_fd_sc_hd__a21o_1 low_cell (
                .A1 (propagate_bits[2]),
                .A2 (generate_bits[1]),
                .B1 (generate_bits[2]),
                .X  (low_group)
            );
            sky130_fd_sc_hd__a21o_1 third_cell (
                .A1 (propagate_bits[4]),
                .A2 (generate_bits[3]),
                .B1 (generate_bits[4]),
                .X  (carry_pair)
            );
            sky130_fd_sc_hd__a221o_1 high_cell (
                .A1 (propagate_bits[5]),
                .A2 (generate_bits[4]),
                .B1 (pair_propagate),
                .B2 (generate_bits[3]),
                .C1 (generate_bits[5]),
                .X  (high_group)
            );
            sky130_fd_sc_hd__a21o_1 fourth_cell (
                .A1 (propagate_bits[3]),
                .A2 (low_group),
                .B1 (generate_bits[3]),
                .X  (carry_in[4])
            );
            sky130_fd_sc_hd__a21o_1 fifth_cell (
                .A1 (propagate_bits[4] & propagate_bits[3]),
                .A2 (low_group),
                .B1 (carry_pair),
                .X  (carry_in[5])
            );
            sky130_fd_sc_hd__a21o_1 sixth_cell (
                .A1 (high_propagate),
                .A2 (low_group),
                .B1 (high_group),
                .X  (carry_in[6])
            );
`else
            assign low_group   = generate_bits[2] | (propagate_bits[2] & generate_bits[1]);
            assign carry_pair  = generate_bits[4] | (propagate_bits[4] & generate_bits[3]);
            assign high_group  = generate_bits[5] | (propagate_bits[5] & generate_bits[4])
                               | (pair_propagate & generate_bits[3]);
            assign carry_in[4] = generate_bits[3] | (propagate_bits[3] & low_group);
            assign carry_in[5] = carry_pair | (propagate_bits[4] & propagate_bits[3] & low_group);
            assign carry_in[6] = high_group | (high_propagate & low_group);
`endif
            assign carry_in[3] = low_group;
            assign total       = {carry_in[6], propagate_bits[5:2] ^ carry_in[5:2]};

            if (a == 0) begin : floor_quarter
                assign quarter[b] = total;
            end else begin : ceiling_quarter
                assign quarter_up[b] = total;
            end
        end
    end

    // index of the light weights 0, 3, 4, 6 and 7 from 3 c + 4 o
    function automatic int weight_index(input logic [1:0] centre, input logic outer_count);
        case ({outer_count, centre})
            3'b000:  return 0;
            3'b001:  return 1;
            3'b100:  return 2;
            3'b010:  return 3;
            3'b101:  return 4;
            default: return 0;
        endcase
    endfunction

    for (genvar f = 0; f < 5; f++) begin : outer_compares
        localparam int Before = (f + 4) % 5;
        localparam int Far    = (f + 3) % 5;
        localparam int After  = (f + 1) % 5;
        localparam int Next   = (f + 2) % 5;

        logic       right_one, right_two, right_heavy;
        logic       left_one, left_two, left_heavy;
        logic [4:0] right_within, left_within;

        assign right_one   = count[After] != '0 || count[Next] != '0;
        assign right_two   = count[After] > 4'd1 || count[Next] > 4'd1
                           || (count[After] != '0 && count[Next] != '0);
        assign right_heavy = count[f] > 4'd2 || right_two || (count[f] == 4'd2 && right_one);

        assign left_one    = count[Before] != '0 || count[Far] != '0;
        assign left_two    = count[Before] > 4'd1 || count[Far] > 4'd1
                           || (count[Before] != '0 && count[Far] != '0);
        assign left_heavy  = count[f] > 4'd2 || left_two || (count[f] == 4'd2 && left_one);

        // c[f-2] <= c[f-1] + w and c[f+2] > c[f+1] + w for each weight w the
        // light case leaves (0, 3, 4, 6 or 7), chosen by the weight
        for (genvar w = 0; w < 5; w++) begin : weights
            localparam int Weight = w == 0 ? 0 : w == 1 ? 3 : w == 2 ? 4 : w == 3 ? 6 : 7;

            assign right_within[w] = 5'(count[Far]) <= 5'(count[Before]) + 5'(Weight);
            assign left_within[w]  = 5'(count[Next]) > 5'(count[After]) + 5'(Weight);
        end

        // c[f-2] <= c[f-1] + 3 c[f] + 4 (c[f+1] + c[f+2])
        assign outer[f][0] = right_heavy || right_within[weight_index(count[f][1:0], right_one)];
        // c[f+2] > c[f+1] + 3 c[f] + 4 (c[f-1] + c[f-2])
        assign outer[f][1] = !left_heavy && left_within[weight_index(count[f][1:0], left_one)];
    end

    // The first window after reset has no previous phase, and a frame that
    // happens to sit opposite the edges would balance there, so the largest
    // count (the first of equals) is the centre instead. Its compares read a
    // copy of the counts whose clock stops once the detector has acquired, so
    // that they do not switch with every window. Later only a phase that is
    // not one-hot takes the largest count, and its clock runs again while the
    // largest count itself is not one-hot.
    logic        acquired;
    logic        largest_valid;
    logic        largest_clock;
    logic [19:0] counts_first;
    logic [3:0]  first [5];
    logic [4:0]  beaten_by [5];
    logic [4:0]  largest;
    logic [4:0]  largest_q;

    clock_gate largest_gate (
        .clk    (clk),
        .enable (!acquired || !largest_valid),
        .gated  (largest_clock)
    );

    for (genvar n = 0; n < 5; n++) begin : largest_count
        assign first[n] = counts_first[4 * n +: 4];
        for (genvar m = 0; m < 5; m++) begin : rival
            if (m < n)
                assign beaten_by[n][m] = first[m] >= first[n];
            else if (m > n)
                assign beaten_by[n][m] = first[m] > first[n];
            else
                assign beaten_by[n][m] = 1'b0;
        end
        assign largest[n] = beaten_by[n] == '0;
    end

    assign largest_valid = largest_q != '0 && (largest_q & (largest_q - 5'd1)) == '0;

    always_ff @(posedge largest_clock or negedge rst_n)
        if (!rst_n) begin
            counts_first <= '0;
            largest_q    <= 5'b00001;
        end else begin
            counts_first <= window_valid ? counts : '0;
            largest_q    <= largest;
        end

    // reset to a window without transitions
    logic [4:0]  quarter_q [5];
    logic [4:0]  quarter_up_q [5];
    logic [1:0]  outer_q [5];
    logic [19:0] counts_qq;
    logic        moving_q;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            for (int b = 0; b < 5; b++) begin
                quarter_q[b]    <= 5'd15;
                quarter_up_q[b] <= 5'd15;
                outer_q[b]      <= 2'b01;
            end
            counts_qq <= '0;
        end else begin
            for (int b = 0; b < 5; b++) begin
                quarter_q[b]    <= quarter[b];
                quarter_up_q[b] <= quarter_up[b];
                outer_q[b]      <= outer[b];
            end
            counts_qq <= counts_q;
        end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            moving_q    <= 1'b0;
            window_q[1] <= '0;
            valid_q[1]  <= 1'b0;
        end else begin
            moving_q    <= counts_q != '0;
            window_q[1] <= window_q[0];
            valid_q[1]  <= valid_q[0];
        end

    // Inner compares, lean + 4 c[f+2] >= 0 and lean > 4 c[f+3], with lean
    // held as q = floor(lean / 4) + 15 and u = ceil(lean / 4) + 15, so each is
    // a compare of two counts: q >= 15 - c[f+2] and u >= 16 + c[f+3]. The
    // estimate in every frame is back in absolute phase as (k + f - 2) mod 5.
    logic [3:0] count_held [5];
    logic [4:1] nearer [5];
    logic [5:0] stages [5];
    logic [4:0] estimate [5];

    for (genvar n = 0; n < 5; n++) begin : held
        assign count_held[n] = counts_qq[4 * n +: 4];
    end

    for (genvar f = 0; f < 5; f++) begin : frames
        localparam int After = (f + 1) % 5;

        assign nearer[f][1] = outer_q[f][0];
        assign nearer[f][2] = quarter_q[f][4] || count_held[(f + 2) % 5] >= ~quarter_q[f][3:0];
        assign nearer[f][3] = quarter_up_q[After][4] && quarter_up_q[After][3:0] >= count_held[(f + 3) % 5];
        assign nearer[f][4] = outer_q[f][1];

        assign stages[f] = {1'b0, nearer[f], 1'b1};
        for (genvar k = 0; k < 5; k++) begin : stage
            assign estimate[f][(k + f + 3) % 5] = stages[f][k] && !stages[f][k + 1];
        end
    end

    // Frame centre, the previous phase once acquired. The phase register
    // needs no hold, because a window without transitions balances at the
    // centre of its frame, and before acquisition both the frame and the
    // phase are phase 0.
    logic       phase_valid;
    logic [4:0] frame;
    logic [4:0] next_phase;

    assign frame       = acquired ? phase : largest_q;
    assign next_phase  = ({5{frame[0]}} & estimate[0]) | ({5{frame[1]}} & estimate[1])
                       | ({5{frame[2]}} & estimate[2]) | ({5{frame[3]}} & estimate[3])
                       | ({5{frame[4]}} & estimate[4]);

    // a phase that is not one-hot, such as one captured half-way from one
    // phase to the next, is replaced by the largest count
    assign phase_valid = phase != '0 && (phase & (phase - 5'd1)) == '0;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            phase            <= 5'b00001;
            acquired         <= 1'b0;
            window_out       <= '0;
            window_out_valid <= 1'b0;
        end else begin
            phase            <= phase_valid ? next_phase : largest_q;
            acquired         <= acquired || moving_q;
            window_out       <= window_q[1];
            window_out_valid <= valid_q[1];
        end

endmodule
