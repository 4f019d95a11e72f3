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
    logic [39:0] window_q [2];
    logic [1:0]  valid_q;

    assign transition_counts = counts_q;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            last_sample <= 1'b0;
            counts_q    <= '0;
            window_q[0] <= '0;
            valid_q[0]  <= 1'b0;
        end else begin
            last_sample <= window[39];
            counts_q    <= window_valid ? counts : '0;
            window_q[0] <= window;
            valid_q[0]  <= window_valid;
        end

    // Stage k of the frame centred on phase f lies on boundary b = f + k - 2.
    // It beats stage k - 1 when the counts on its left, weighed 1, 3, 4, 4
    // outwards as far as the frame reaches, are the lighter (a tie goes to the
    // centre), and the estimate is the number of stages that beat their
    // predecessor. No compare depends on the frame, so all four of every frame
    // are formed here and only chosen once the frame is known. Each is the
    // sign of a weighted sum of five counts.
    logic [3:0] count [5];
    logic [8:0] balance [5][4];
    logic [4:1] nearer [5];

    for (genvar n = 0; n < 5; n++) begin : counts_of_phase
        assign count[n] = counts_q[4 * n +: 4];
    end

    for (genvar f = 0; f < 5; f++) begin : compares
        localparam int Before = (f + 4) % 5;
        localparam int Far    = (f + 3) % 5;
        localparam int After  = (f + 1) % 5;
        localparam int Next   = (f + 2) % 5;

        assign balance[f][0] = 9'(count[Far]) - 9'(count[Before]) - 9'(3 * count[f])
                             - 9'(4 * count[After]) - 9'(4 * count[Next]);
        assign balance[f][1] = 9'(count[f]) + 9'(3 * count[After]) + 9'(4 * count[Next])
                             - 9'(count[Before]) - 9'(3 * count[Far]);
        assign balance[f][2] = 9'(count[f]) + 9'(3 * count[Before]) + 9'(4 * count[Far])
                             - 9'(count[After]) - 9'(3 * count[Next]);
        assign balance[f][3] = 9'(count[After]) + 9'(3 * count[f]) + 9'(4 * count[Far])
                             + 9'(4 * count[Before]) - 9'(count[Next]);

        assign nearer[f][1] = balance[f][0][8] || balance[f][0] == '0;
        assign nearer[f][2] = !balance[f][1][8];
        assign nearer[f][3] = balance[f][2][8];
        assign nearer[f][4] = balance[f][3][8];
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

    // the compares reset to those of a window without transitions
    logic [4:1] nearer_q [5];
    logic       moving_q;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            for (int f = 0; f < 5; f++)
                nearer_q[f] <= 4'b0011;
        end else begin
            for (int f = 0; f < 5; f++)
                nearer_q[f] <= nearer[f];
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

    // estimate in every frame, back in absolute phase as (k + f - 2) mod 5
    logic [5:0] stages [5];
    logic [4:0] estimate [5];

    for (genvar f = 0; f < 5; f++) begin : frames
        assign stages[f] = {1'b0, nearer_q[f], 1'b1};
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
