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

    // a segment started after bit i of a word ends on bit SegmentLength - 8 + i
    // counted from the next word
    localparam int Restarted = SegmentLength - 8;

    // word figures
    logic [6:0]      previous;
    logic [3:0]      run_length;
    logic [14:0]     stream;
    logic [7:0]      error;
    logic [7:0]      leading;
    logic [7:0]      bad;
    logic [7:0]      last_bad;
    logic [3:0]      trailing;
    logic [7:0][2:0] nibble_ones_through;
    logic [7:0][1:0] nibble_ones_after;
    logic [7:0][1:0] nibble_errors_after;
    logic [7:0][3:0] ones_through;
    logic [7:0][2:0] ones_after;
    logic [8:0]      word_ones;
    logic [2:0]      errors_low;
    logic [2:0]      errors_high;
    logic [7:0]      clean_through;
    logic [7:0]      search_word;
    logic [7:0]      search_error;

    // The lock search's clock stops once locked, so its figures read a word
    // and errors held at zero then, and hold still. A restart clears
    // run_length on the edge that starts the search again.
    logic searching;

    assign stream      = {word, previous};
    assign search_word = word & {8{searching}};

    always_comb begin
        logic [2:0] ones;
        logic [2:0] errors;
        logic       later;

        // x^7 + x^6 + 1 against the previous seven bits
        for (int i = 0; i < 8; i++)
            error[i] = stream[i + 7] ^ stream[i + 1] ^ stream[i];
        search_error = error & {8{searching}};

        // a leading run continues the last word's run of run_length bits
        leading[0] = search_word[0] == previous[6];
        for (int i = 1; i < 8; i++)
            leading[i] = leading[i - 1] && search_word[i] == search_word[i - 1];
        for (int i = 0; i < 7; i++)
            bad[i] = search_error[i] || (leading[i] && run_length >= 4'(LongestRun - i));
        // eight equal bits are a long run by themselves
        bad[7] = search_error[7] || search_word == 8'h00 || search_word == 8'hff;

        trailing = 4'd1;
        for (int i = 6; i >= 0; i--)
            if (search_word[i] == search_word[7] && trailing == 4'(7 - i))
                trailing = trailing + 4'd1;

        // counts within each nibble, because chains over the whole word miss
        // the slow corner
        for (int n = 0; n < 8; n += 4) begin
            ones = '0;
            for (int k = 0; k < 4; k++) begin
                ones = ones + 3'(search_word[n + k]);
                nibble_ones_through[n + k] = ones;
            end
            ones   = '0;
            errors = '0;
            for (int k = 3; k >= 0; k--) begin
                nibble_ones_after[n + k]   = 2'(ones);
                nibble_errors_after[n + k] = 2'(errors);
                ones   = ones + 3'(search_word[n + k]);
                errors = errors + 3'(search_error[n + k]);
            end
            errors = '0;
            for (int k = 0; k < 4; k++)
                errors = errors + 3'(error[n + k]);
            if (n == 0)
                errors_low = errors;
            else
                errors_high = errors;
        end

        for (int i = 0; i < 4; i++) begin
            ones_through[i]     = 4'(nibble_ones_through[i]);
            ones_through[i + 4] = 4'(nibble_ones_through[3]) + 4'(nibble_ones_through[i + 4]);
            ones_after[i]       = nibble_ones_through[7] + 3'(nibble_ones_after[i]);
            ones_after[i + 4]   = 3'(nibble_ones_after[i + 4]);
        end

        word_ones = '0;
        for (int low = 0; low <= 4; low++)
            for (int high = 0; high <= 4; high++)
                word_ones[low + high] = word_ones[low + high]
                    || (nibble_ones_through[3] == 3'(low) && nibble_ones_through[7] == 3'(high));

        // clean bits and the last bad bit
        clean_through[0] = !bad[0];
        for (int i = 1; i < 8; i++)
            clean_through[i] = clean_through[i - 1] && !bad[i];
        later = 1'b0;
        for (int i = 7; i >= 0; i--) begin
            last_bad[i] = bad[i] && !later;
            later       = later || bad[i];
        end
    end

    logic            taken;
    logic [7:0][3:0] taken_ones_through;
    logic [7:0][2:0] taken_ones_after;
    logic [8:0]      taken_word_ones;
    logic [7:0][1:0] taken_errors_after;
    logic [2:0]      taken_errors_low;
    logic [2:0]      taken_errors_high;
    logic [7:0]      taken_clean_through;
    logic [7:0]      taken_last_bad;

    // The lock search is clocked only while the checker is not locked, since
    // nothing reads it until a restart. A restart that finds its clock
    // stopped takes effect on the next edge, through resume, when the words in
    // flight are dropped in any case.
    logic resume;
    logic search_clock;

    clock_gate search_gate (
        .clk    (clk),
        .enable (searching),
        .gated  (search_clock)
    );

    // word stage
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            previous   <= '0;
            run_length <= '0;
            taken      <= 1'b0;
        end else begin
            taken      <= word_valid && !restart && !clear;
            if (restart)
                run_length <= '0;
            else if (word_valid && !clear) begin
                previous   <= word[7:1];
                run_length <= trailing;
            end
        end

    always_ff @(posedge search_clock or negedge rst_n)
        if (!rst_n) begin
            taken_ones_through  <= '0;
            taken_ones_after    <= '0;
            taken_word_ones     <= '0;
            taken_errors_after  <= '0;
            taken_clean_through <= '0;
            taken_last_bad      <= '0;
        end else begin
            taken_ones_through  <= ones_through;
            taken_ones_after    <= ones_after;
            taken_word_ones     <= word_ones;
            taken_errors_after  <= nibble_errors_after;
            taken_clean_through <= clean_through;
            taken_last_bad      <= last_bad;
        end

    // segment and lock
    logic [3:0]        segment_words;
    logic              segment_ending;
    logic [7:0]        segment_finish;
    logic signed [7:0] ones_needed;
    logic [3:0]        next_segment_words;
    logic              next_segment_ending;
    logic [7:0]        next_segment_finish;
    logic signed [7:0] next_ones_needed;
    logic              complete;
    logic [7:0]        ones_met;
    logic              lock_ready;
    logic [7:0][2:0]   errors_after;
    logic [3:0]        errors_total;
    logic [2:0]        errors_after_finish;
    logic [2:0]        low_less;
    logic              borrow;
    logic [4:0]        high_less;
    logic [7:0]        restart_after;
    logic [3:0]        restart_words;
    logic [7:0]        restart_finish;
    logic [2:0]        restart_ones;
    logic              segment_valid;
    logic              segment_broken;

    assign segment_valid = segment_finish != '0 && (segment_finish & (segment_finish - 8'd1)) == '0;

    // the segment ends segment_words whole words on (segment_ending in this
    // word), on the bit set in segment_finish, and it lacks ones_needed ones
    // (48 less its ones, negative once it has enough), so neither the lock
    // test nor the step needs an adder
    always_comb begin
        logic [3:0] ones;

        complete = segment_ending && (segment_finish & taken_clean_through) != '0;

        for (int i = 0; i < 8; i++) begin
            ones = taken_ones_through[i];
            if (ones_needed[7])
                ones_met[i] = 1'b1;
            else if (ones_needed[6:4] != '0)
                ones_met[i] = 1'b0;
            else if (ones_needed[3])
                ones_met[i] = ones[3] && ones_needed[2:0] == '0;
            else
                ones_met[i] = ones[3] || ones[2:0] >= ones_needed[2:0];
        end
        lock_ready = segment_ending && (segment_finish & taken_clean_through & ones_met) != '0;

        for (int i = 0; i < 4; i++) begin
            errors_after[i]     = taken_errors_high + 3'(taken_errors_after[i]);
            errors_after[i + 4] = 3'(taken_errors_after[i + 4]);
        end
        errors_total = 4'(taken_errors_high) + 4'(taken_errors_low);

        errors_after_finish = '0;
        for (int i = 0; i < 8; i++)
            errors_after_finish = errors_after_finish | (errors_after[i] & {3{segment_finish[i]}});

        // the word's ones come one-hot, so the borrow from the low three bits
        // needs no ripple
        low_less = '0;
        borrow   = taken_word_ones[8];
        for (int i = 0; i < 8; i++) begin
            low_less = low_less | ((ones_needed[2:0] - 3'(i)) & {3{taken_word_ones[i]}});
            borrow   = borrow | (taken_word_ones[i] && ones_needed[2:0] < 3'(i));
        end
        if (taken_word_ones[8])
            low_less = ones_needed[2:0];
        high_less = borrow ? ones_needed[7:3] - 5'd1 : ones_needed[7:3];

        // a bad bit or the segment's last bit starts a new segment after it
        restart_after  = taken_clean_through[7] ? segment_finish : taken_last_bad;
        restart_words  = 4'((Restarted + 7) / 8);
        restart_finish = '0;
        restart_ones   = '0;
        for (int i = 0; i < 8; i++) begin
            if (restart_after[i] && (Restarted + i) / 8 != (Restarted + 7) / 8)
                restart_words = 4'((Restarted + i) / 8);
            restart_finish[(Restarted + i) % 8] = restart_after[i];
            restart_ones = restart_ones | (taken_ones_after[i] & {3{restart_after[i]}});
        end

        // the segment runs on after lock, because nothing reads it until a restart
        if (!taken_clean_through[7] || complete) begin
            next_segment_words  = restart_words;
            next_segment_ending = 1'b0;
            next_segment_finish = restart_finish;
            next_ones_needed    = 8'(MinimumOnes) - 8'(restart_ones);
        end else begin
            next_segment_words  = segment_words - 4'd1;
            next_segment_ending = segment_words == 4'd1;
            next_segment_finish = segment_finish;
            next_ones_needed    = {high_less, low_less};
        end
    end

    logic       tally;
    logic       tally_lock;
    logic       tally_locked;
    logic       tally_checked;
    logic [8:0] tally_errors;
    logic       locked_before;
    logic       error_pending;

    // the word ahead in the count stage may lock, so this word is counted
    // if either has locked
    assign locked_before = locked || tally_lock;

    // restart and clear act in the cycle they are asserted and drop the words
    // in flight, so a cleared count never holds a word from before the clear
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            searching     <= 1'b1;
            resume        <= 1'b0;
            tally         <= 1'b0;
            tally_lock    <= 1'b0;
            tally_locked  <= 1'b0;
            tally_checked <= 1'b0;
            error_pending <= 1'b0;
        end else begin
            searching     <= restart || !locked_before;
            resume        <= !searching;
            tally         <= taken && !restart && !clear;
            tally_lock    <= taken && !restart && lock_ready;
            tally_locked  <= locked_before;
            tally_checked <= locked_before || lock_ready;
            error_pending <= taken && (locked_before ? errors_total != '0
                                                     : lock_ready && errors_after_finish != '0);
        end

    // Once locked and without bit errors the word's error counts stay zero and
    // their one-hot sum one, so they are clocked only before lock, on a word
    // with errors, or while a count or the sum has not settled there. The
    // enable is formed from the error bits and registers rather than from the
    // next values, whose compare misses the gate's setup.
    logic [8:0] next_tally_errors;
    logic       errors_clock;

    assign next_tally_errors = locked_before ? 9'(1) << errors_total : 9'(1) << errors_after_finish;

    clock_gate errors_gate (
        .clk    (clk),
        .enable (!locked_before || error != '0 || taken_errors_low != '0
                 || taken_errors_high != '0 || tally_errors != 9'd1),
        .gated  (errors_clock)
    );

    always_ff @(posedge errors_clock or negedge rst_n)
        if (!rst_n) begin
            taken_errors_low  <= '0;
            taken_errors_high <= '0;
            tally_errors      <= '0;
        end else begin
            taken_errors_low  <= errors_low;
            taken_errors_high <= errors_high;
            tally_errors      <= next_tally_errors;
        end

    // A restart, the first edge after the search's clock was stopped, or a
    // segment end that is not one-hot starts a new segment. The last is
    // registered first to keep it off the segment's own path.
    always_ff @(posedge search_clock or negedge rst_n)
        if (!rst_n)
            segment_broken <= 1'b0;
        else
            segment_broken <= !segment_valid;

    always_ff @(posedge search_clock or negedge rst_n)
        if (!rst_n) begin
            segment_words  <= 4'((SegmentLength - 1) / 8);
            segment_ending <= 1'b0;
            segment_finish <= 8'(1) << ((SegmentLength - 1) % 8);
            ones_needed    <= 8'(MinimumOnes);
        end else if (restart || resume || segment_broken) begin
            segment_words  <= 4'((SegmentLength - 1) / 8);
            segment_ending <= 1'b0;
            segment_finish <= 8'(1) << ((SegmentLength - 1) % 8);
            ones_needed    <= 8'(MinimumOnes);
        end else if (taken) begin
            segment_words  <= next_segment_words;
            segment_ending <= next_segment_ending;
            segment_finish <= next_segment_finish;
            ones_needed    <= next_ones_needed;
        end

    // lock and counts
    logic [8:0]  errors_added;
    logic [4:0]  error_low;
    logic        error_full;
    logic [7:0]  word_count_low;
    logic [20:0] word_count_high;
    logic        low_full;
    logic [1:0]  high_full;
    logic [2:0]  byte_full;
    logic [3:0]  byte_carry;

    assign bit_count = {word_count_high, word_count_low, 3'd0};
    assign byte_full = {high_full, low_full};

    // errors count from the bit after the lock, and come one-hot, so the low
    // nibble takes them without an adder and the upper bits take its carry
    always_comb begin
        errors_added = tally_checked ? tally_errors : 9'd1;
        error_low    = '0;
        for (int i = 0; i <= 8; i++)
            error_low = error_low | ((5'(error_count[3:0]) + 5'(i)) & {5{errors_added[i]}});
        error_full = error_low[4] && &error_count[15:4];
    end

    // the word count (bit_count[31:3]) is kept in bytes with a registered
    // all-ones flag each, so a carry never waits for a long and
    always_comb begin
        byte_carry[0] = tally && tally_locked && !(&byte_full && &bit_count[31:27]);
        for (int i = 1; i < 4; i++)
            byte_carry[i] = byte_carry[i - 1] && byte_full[i - 1];
    end

    // The upper bytes move only when the low byte is full, and the error
    // count only when a word brings errors, so both are clocked then and on a
    // restart or clear.
    logic high_clock;
    logic error_clock;

    clock_gate high_gate (
        .clk    (clk),
        .enable (low_full || restart || clear),
        .gated  (high_clock)
    );

    clock_gate error_gate (
        .clk    (clk),
        .enable (error_pending || restart || clear),
        .gated  (error_clock)
    );

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            locked         <= 1'b0;
            word_count_low <= '0;
            low_full       <= 1'b0;
        end else if (restart) begin
            locked         <= 1'b0;
            word_count_low <= '0;
            low_full       <= 1'b0;
        end else if (clear) begin
            locked         <= locked || tally_lock;
            word_count_low <= '0;
            low_full       <= 1'b0;
        end else begin
            locked <= locked || tally_lock;
            if (byte_carry[0]) begin
                word_count_low <= word_count_low + 8'd1;
                low_full       <= word_count_low == 8'hfe;
            end
        end

    always_ff @(posedge high_clock or negedge rst_n)
        if (!rst_n) begin
            word_count_high <= '0;
            high_full       <= '0;
        end else if (restart || clear) begin
            word_count_high <= '0;
            high_full       <= '0;
        end else begin
            for (int i = 0; i < 2; i++)
                if (byte_carry[i + 1]) begin
                    word_count_high[8 * i +: 8] <= word_count_high[8 * i +: 8] + 8'd1;
                    high_full[i]                <= word_count_high[8 * i +: 8] == 8'hfe;
                end
            if (byte_carry[3])
                word_count_high[20:16] <= word_count_high[20:16] + 5'd1;
        end

    always_ff @(posedge error_clock or negedge rst_n)
        if (!rst_n)
            error_count <= '0;
        else if (restart || clear)
            error_count <= '0;
        else if (tally) begin
            if (error_full)
                error_count <= 16'hffff;
            else if (error_low[4])
                error_count <= {error_count[15:4] + 12'd1, error_low[3:0]};
            else
                error_count[3:0] <= error_low[3:0];
        end

endmodule
