module prbs7_check (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        restart,
    input  logic        clear,
    input  logic [7:0]  word,
    input  logic        word_valid,
    output logic        locked,
    output logic [31:0] bit_count,
    output logic [15:0] error_count
);

    localparam int SegmentLength = 127;
    localparam int MinimumOnes = 48;
    localparam int LongestRun = 7;

    logic [6:0] history;
    logic [6:0] segment_length;
    logic [6:0] segment_ones;
    logic [3:0] run_length;

    logic [6:0] next_history;
    logic [6:0] next_segment_length;
    logic [6:0] next_segment_ones;
    logic [3:0] next_run_length;
    logic       next_locked;
    logic [3:0] word_errors;

    // bit-serial recursion over the word, x^7 + x^6 + 1
    always_comb begin
        logic error;
        next_history        = history;
        next_segment_length = segment_length;
        next_segment_ones   = segment_ones;
        next_run_length     = run_length;
        next_locked         = locked;
        word_errors         = '0;
        for (int i = 0; i < 8; i++) begin
            error = word[i] ^ next_history[5] ^ next_history[6];

            if (word[i] == next_history[0]) begin
                if (next_run_length <= 4'(LongestRun))
                    next_run_length = next_run_length + 4'd1;
            end else begin
                next_run_length = 4'd1;
            end

            // lock needs a clean segment with enough ones, since all-zero data
            // also satisfies the recursion
            if (!next_locked) begin
                if (error || next_run_length > 4'(LongestRun)) begin
                    next_segment_length = '0;
                    next_segment_ones   = '0;
                end else begin
                    next_segment_length = next_segment_length + 7'd1;
                    next_segment_ones   = next_segment_ones + 7'(word[i]);
                    if (next_segment_length == 7'(SegmentLength)) begin
                        if (next_segment_ones >= 7'(MinimumOnes))
                            next_locked = 1'b1;
                        next_segment_length = '0;
                        next_segment_ones   = '0;
                    end
                end
            end else begin
                word_errors = word_errors + 4'(error);
            end

            next_history = {next_history[5:0], word[i]};
        end
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            history        <= '0;
            segment_length <= '0;
            segment_ones   <= '0;
            run_length     <= '0;
            locked         <= 1'b0;
            bit_count      <= '0;
            error_count    <= '0;
        end else if (restart) begin
            segment_length <= '0;
            segment_ones   <= '0;
            run_length     <= '0;
            locked         <= 1'b0;
            bit_count      <= '0;
            error_count    <= '0;
        end else if (clear) begin
            bit_count   <= '0;
            error_count <= '0;
        end else if (word_valid) begin
            history        <= next_history;
            segment_length <= next_segment_length;
            segment_ones   <= next_segment_ones;
            run_length     <= next_run_length;
            locked         <= next_locked;
            if (locked && bit_count <= 32'hffff_fff7)
                bit_count <= bit_count + 32'd8;
            error_count <= (17'(error_count) + 17'(word_errors) > 17'h0ffff)
                         ? 16'hffff : error_count + 16'(word_errors);
        end

endmodule
