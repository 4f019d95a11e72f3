module fine_phase (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [39:0] window,
    input  logic        window_valid,
    output logic [4:0]  phase,
    output logic [39:0] window_out,
    output logic        window_out_valid
);

    // transition counts
    logic        last_sample;
    logic [39:0] transitions;
    logic [3:0]  counts [5];

    always_comb begin
        transitions = window ^ {window[38:0], last_sample};
        for (int n = 0; n < 5; n++) begin
            counts[n] = '0;
            for (int j = 0; j < 40; j++)
                if (j % 5 == n)
                    counts[n] = counts[n] + 4'(transitions[j]);
        end
    end

    logic [3:0]  counts_q [5];
    logic [39:0] window_q;
    logic        valid_q;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            last_sample <= 1'b0;
            for (int n = 0; n < 5; n++)
                counts_q[n] <= '0;
            window_q <= '0;
            valid_q  <= 1'b0;
        end else begin
            last_sample <= window[39];
            for (int n = 0; n < 5; n++)
                counts_q[n] <= window_valid ? counts[n] : 4'd0;
            window_q <= window;
            valid_q  <= window_valid;
        end

    // frame centre, the previous phase once acquired
    logic       acquired;
    logic [4:0] largest;
    logic [4:0] frame;

    // the first window after reset has no previous phase, and a frame that
    // happens to sit opposite the edges would balance there, so the largest
    // count is the centre instead
    always_comb begin
        for (int n = 0; n < 5; n++) begin
            largest[n] = 1'b1;
            for (int m = 0; m < 5; m++)
                if (m < n && counts_q[m] >= counts_q[n])
                    largest[n] = 1'b0;
                else if (m > n && counts_q[m] > counts_q[n])
                    largest[n] = 1'b0;
        end
        frame = acquired ? phase : largest;
    end

    // counts in the frame
    logic [3:0] centred [5];

    always_comb
        for (int m = 0; m < 5; m++) begin
            centred[m] = '0;
            for (int p = 0; p < 5; p++)
                if (frame[p])
                    centred[m] = counts_q[(m + p + 3) % 5];
        end

    // partial sums from both sides, weight 2^(d-1) up to distance 2 and 2 beyond
    logic signed [8:0] left  [5];
    logic signed [8:0] right [5];
    logic signed [8:0] balance [5];

    always_comb
        for (int k = 0; k < 5; k++) begin
            left[k]  = '0;
            right[k] = '0;
            for (int j = 0; j < 5; j++)
                if (j == k - 1 || j == k + 1) begin
                    if (j < k)
                        left[k] = left[k] + 9'(centred[j]);
                    else
                        right[k] = right[k] + 9'(centred[j]);
                end else if (j < k) begin
                    left[k] = left[k] + 9'({centred[j], 1'b0});
                end else if (j > k) begin
                    right[k] = right[k] + 9'({centred[j], 1'b0});
                end
            balance[k] = left[k] - right[k];
        end

    // stage where the sign flips, nearer side wins, ties go to the centre
    logic [4:0] chosen;
    logic       any_transition;

    always_comb begin
        chosen = '0;
        for (int k = 0; k < 5; k++) begin
            if (!balance[k][8] && (k == 0 || balance[k - 1][8])) begin
                if (k == 0)
                    chosen[k] = 1'b1;
                else if (balance[k] < -balance[k - 1])
                    chosen[k] = 1'b1;
                else if (balance[k] > -balance[k - 1])
                    chosen[k - 1] = 1'b1;
                else if (k <= 2)
                    chosen[k] = 1'b1;
                else
                    chosen[k - 1] = 1'b1;
            end
        end
        any_transition = |{counts_q[0], counts_q[1], counts_q[2], counts_q[3], counts_q[4]};
    end

    // back to absolute phase, (k + previous - 2) mod 5
    logic [4:0] next_phase;

    always_comb begin
        next_phase = '0;
        for (int p = 0; p < 5; p++)
            if (frame[p])
                for (int k = 0; k < 5; k++)
                    if (chosen[k])
                        next_phase[(k + p + 3) % 5] = 1'b1;
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            phase            <= 5'b00001;
            acquired         <= 1'b0;
            window_out       <= '0;
            window_out_valid <= 1'b0;
        end else begin
            if (any_transition) begin
                phase    <= next_phase;
                acquired <= 1'b1;
            end
            window_out       <= window_q;
            window_out_valid <= valid_q;
        end

endmodule
