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

    // transition counts, four bits for each of the five phases. The masked
    // vectors are variables because Icarus 13 miscounts $countones of an expression.
    function automatic logic [19:0] count_transitions(input logic [39:0] samples, input logic last);
        logic [39:0] transitions;
        logic [39:0] phase_transitions [5];
        transitions = samples ^ {samples[38:0], last};
        for (int n = 0; n < 5; n++)
            phase_transitions[n] = transitions & (40'h08421_08421 << n);
        return {4'($countones(phase_transitions[4])), 4'($countones(phase_transitions[3])),
                4'($countones(phase_transitions[2])), 4'($countones(phase_transitions[1])),
                4'($countones(phase_transitions[0]))};
    endfunction

    // the first window after reset has no previous phase, and a frame that
    // happens to sit opposite the edges would balance there, so the largest
    // count is the centre instead
    function automatic logic [4:0] largest_count(input logic [19:0] counts);
        logic [4:0] largest;
        for (int n = 0; n < 5; n++) begin
            largest[n] = 1'b1;
            for (int m = 0; m < 5; m++)
                if (m < n && counts[4 * m +: 4] >= counts[4 * n +: 4])
                    largest[n] = 1'b0;
                else if (m > n && counts[4 * m +: 4] > counts[4 * n +: 4])
                    largest[n] = 1'b0;
        end
        return largest;
    endfunction

    function automatic logic [4:0] estimate(input logic [19:0] counts, input logic [4:0] frame);
        logic [39:0]       doubled;
        logic [19:0]       centred;
        logic [8:0]        c0, c1, c2, c3, c4;
        logic signed [8:0] balance [5];
        logic [4:0]        chosen;
        logic [2:0]        rotation;

        // counts in the frame, the previous phase at the centre
        doubled = {counts, counts};
        case (frame)
            5'b00001: rotation = 3'd3;
            5'b00010: rotation = 3'd4;
            5'b00100: rotation = 3'd0;
            5'b01000: rotation = 3'd1;
            default:  rotation = 3'd2;
        endcase
        centred = 20'(doubled >> (4 * rotation));
        c0 = 9'(centred[3:0]);
        c1 = 9'(centred[7:4]);
        c2 = 9'(centred[11:8]);
        c3 = 9'(centred[15:12]);
        c4 = 9'(centred[19:16]);

        // partial sums from both sides, weight 2^(d-1) up to distance 2 and 2 beyond
        balance[0] = -$signed(c1 + 2 * (c2 + c3 + c4));
        balance[1] = $signed(c0) - $signed(c2 + 2 * (c3 + c4));
        balance[2] = $signed(c1 + 2 * c0) - $signed(c3 + 2 * c4);
        balance[3] = $signed(c2 + 2 * (c0 + c1)) - $signed(c4);
        balance[4] = $signed(c3 + 2 * (c0 + c1 + c2));

        // stage where the sign flips, nearer side wins, ties go to the centre
        chosen = '0;
        for (int k = 0; k < 5; k++)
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

        // back to absolute phase, (k + previous - 2) mod 5
        return 5'(({5'b00000, chosen, chosen} << rotation) >> 5);
    endfunction

    logic [19:0] counts;
    logic [19:0] counts_q;
    logic        last_sample;
    logic [39:0] window_q;
    logic        valid_q;

    assign counts            = count_transitions(window, last_sample);
    assign transition_counts = counts_q;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            last_sample <= 1'b0;
            counts_q    <= '0;
            window_q    <= '0;
            valid_q     <= 1'b0;
        end else begin
            last_sample <= window[39];
            counts_q    <= window_valid ? counts : '0;
            window_q    <= window;
            valid_q     <= window_valid;
        end

    // frame centre, the previous phase once acquired
    logic       acquired;
    logic [4:0] frame;
    logic [4:0] next_phase;
    logic       any_transition;

    always_comb
        if (acquired)
            frame = phase;
        else
            frame = largest_count(counts_q);

    assign next_phase     = estimate(counts_q, frame);
    assign any_transition = counts_q != '0;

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
