module freq_acq #(
    parameter int TargetCount   = 1280,
    parameter int SettleCycles  = 32,
    parameter int MeasureCycles = 128
) (
    input  logic        ckl,
    input  logic        rst_n,
    input  logic        ref_clk,
    input  logic        start,
    output logic [1:0]  band,
    output logic [4:0]  code,
    output logic        done,
    output logic        failed,
    output logic [11:0] count,
    output logic        count_valid
);

    // 250 MHz against a 25 MHz reference gives 1280 ring cycles in 128 reference cycles
    localparam logic [11:0] Target = 12'(TargetCount);
    localparam logic [11:0] Twice = 12'(2 * TargetCount);
    localparam logic [11:0] Lowest = 12'(TargetCount - TargetCount / 32);
    localparam logic [11:0] Highest = 12'(TargetCount + TargetCount / 32);
    localparam logic [31:0] Dividend = 32'(TargetCount * TargetCount - 1);

    // ckl runs near 340 MHz at the top of the search, so every sum and compare
    // below ripples its borrow one bit a cycle. The holds are the cycles that a
    // step waits for the ripples it reads to settle.
    localparam int EvaluateHold = 17;
    localparam int CaptureHold = 16;
    localparam int RoundHold = 16;
    localparam logic [3:0] DivideHold = 4'd13;

    typedef enum logic [3:0] {
        Idle,
        Settle,
        Measure,
        Evaluate,
        Bands,
        Search,
        Round,
        Finish,
        Done,
        Failed
    } step_t;

    typedef enum logic [1:0] {
        SearchBands,
        SearchBits,
        SearchLower,
        SearchUpper
    } phase_t;

    // nibble by nibble order of a count against a constant, {greater, equal}
    function automatic logic [5:0] order(input logic [11:0] value, input logic [11:0] constant);
        logic [5:0] flags;
        for (int nibble = 0; nibble < 3; nibble++) begin
            flags[nibble + 3] = value[4 * nibble +: 4] > constant[4 * nibble +: 4];
            flags[nibble]     = value[4 * nibble +: 4] == constant[4 * nibble +: 4];
        end
        return flags;
    endfunction

    function automatic logic greater(input logic [5:0] flags);
        return flags[5] || flags[2] && (flags[4] || flags[1] && flags[3]);
    endfunction

    function automatic logic borrow_out(input logic minuend, input logic subtrahend,
                                        input logic borrow_in);
        return !minuend && subtrahend || !(minuend ^ subtrahend) && borrow_in;
    endfunction

    step_t       step;
    phase_t      phase;
    logic [17:0] timer;
    logic        hold_done;
    logic [2:0]  trial_mask;

    // loads of the count and the slots, one cycle after the step that orders them
    logic        capture;
    logic        load_previous;
    logic        load_lower;
    logic        lower_from_previous;
    logic        load_upper;

    // reference synchroniser and edge
    logic [2:0] ref_sync;
    logic       ref_rise;

    always_ff @(posedge ckl or negedge rst_n)
        if (!rst_n)
            ref_sync <= '0;
        else
            ref_sync <= {ref_sync[1:0], ref_clk};

    assign ref_rise = ref_sync[1] && !ref_sync[2];

    // reference cycles since the last window boundary
    // They are counted from the end of a measurement, through the steps that
    // evaluate it, so the next settling period ends on the same reference edge
    // however long the evaluation takes.
    logic [7:0] ref_cycles;
    logic [7:0] ref_next;
    logic       ref_last;
    logic       boundary;

    assign boundary = ref_rise && ref_last;

    always_ff @(posedge ckl or negedge rst_n)
        if (!rst_n) begin
            ref_cycles <= '0;
            ref_next   <= 8'd1;
            ref_last   <= 1'b0;
        end else begin
            if (step == Idle)
                ref_cycles <= '0;
            else if (boundary)
                ref_cycles <= '0;
            else if (ref_rise)
                ref_cycles <= ref_next;

            ref_next <= ref_cycles + 8'd1;
            ref_last <= step == Measure ? ref_cycles == 8'(MeasureCycles - 1)
                                        : ref_cycles == 8'(SettleCycles - 1);
        end

    // ring cycle counter
    // Each nibble passes its carry on through a register, so the count is
    // complete two cycles after counting stops. A carry out of the top nibble
    // saturates the count at 4095.
    logic [11:0] ring_cycles;
    logic [2:0]  ring_carry;
    logic        ring_overflow;

    always_ff @(posedge ckl or negedge rst_n)
        if (!rst_n) begin
            ring_cycles   <= '0;
            ring_carry    <= '0;
            ring_overflow <= 1'b0;
        end else if (step == Settle) begin
            ring_cycles   <= '0;
            ring_carry    <= '0;
            ring_overflow <= 1'b0;
        end else begin
            ring_carry[0] <= step == Measure && !boundary;
            for (int nibble = 0; nibble < 3; nibble++)
                ring_cycles[4 * nibble +: 4] <= ring_cycles[4 * nibble +: 4] + 4'(ring_carry[nibble]);
            for (int nibble = 0; nibble < 2; nibble++)
                ring_carry[nibble + 1] <= ring_carry[nibble] && ring_cycles[4 * nibble +: 4] == 4'hf;
            if (ring_carry[2] && ring_cycles[11:8] == 4'hf)
                ring_overflow <= 1'b1;
        end

    // measured count against the target
    logic [5:0]  target_order;
    logic [5:0]  lowest_order;
    logic [5:0]  highest_order;
    logic        count_above;
    logic        count_far;
    logic [11:0] count_reach;
    logic [12:0] mirror_borrow;

    // count_reach is the target plus the distance of the count from it, so
    // that one compare tells which of two counts lies nearer
    always_ff @(posedge ckl or negedge rst_n)
        if (!rst_n) begin
            target_order  <= '0;
            lowest_order  <= '0;
            highest_order <= '0;
            count_above   <= 1'b0;
            count_far     <= 1'b0;
            count_reach   <= '0;
            mirror_borrow <= '0;
        end else begin
            target_order  <= order(count, Target);
            lowest_order  <= order(count, Lowest - 12'd1);
            highest_order <= order(count, Highest);
            count_above   <= greater(target_order);
            count_far     <= !greater(lowest_order) || greater(highest_order);
            for (int i = 0; i < 12; i++) begin
                count_reach[i]       <= count_above ? count[i] : Twice[i] ^ count[i] ^ mirror_borrow[i];
                mirror_borrow[i + 1] <= borrow_out(Twice[i], count[i], mirror_borrow[i]);
            end
        end

    // band rule
    // count(b-1) x count(b) >= Target^2 holds exactly when count(b) exceeds
    // (Target^2 - 1) / count(b-1). The quotient is formed while band b settles,
    // so the band step needs only a compare. A zero count(b-1) gives a large
    // quotient and never steps back, as the product would not.
    logic [11:0] previous_count;
    logic        dividing;
    logic [4:0]  dividend_bit;
    logic        divide_start;
    logic [4:0]  dividend_next;
    logic        dividend_high;
    logic        dividend_last;
    logic        next_dividend;
    logic [3:0]  divide_hold;
    logic        divide_select;
    logic [12:0] divisor;
    logic [12:0] partial;
    logic [12:0] difference;
    logic [13:0] divide_borrow;
    logic [11:0] quotient;
    logic        quotient_large;
    logic [12:0] product_borrow;
    logic        product_reached;

    always_ff @(posedge ckl or negedge rst_n)
        if (!rst_n) begin
            difference     <= '0;
            divide_borrow  <= '0;
            product_borrow <= '0;
        end else begin
            for (int i = 0; i < 13; i++) begin
                difference[i]        <= partial[i] ^ divisor[i] ^ divide_borrow[i];
                divide_borrow[i + 1] <= borrow_out(partial[i], divisor[i], divide_borrow[i]);
            end
            for (int i = 0; i < 12; i++)
                product_borrow[i + 1] <= borrow_out(quotient[i], count[i], product_borrow[i]);
        end

    assign divisor         = {1'b0, previous_count};
    assign product_reached = !quotient_large && product_borrow[12];

    always_ff @(posedge ckl or negedge rst_n)
        if (!rst_n) begin
            divide_start   <= 1'b0;
            dividing       <= 1'b0;
            dividend_bit   <= '0;
            dividend_next  <= '0;
            dividend_high  <= 1'b0;
            dividend_last  <= 1'b0;
            next_dividend  <= 1'b0;
            divide_hold    <= '0;
            divide_select  <= 1'b0;
            partial        <= '0;
            quotient       <= '0;
            quotient_large <= 1'b0;
        end else begin
            divide_start  <= load_previous;
            dividend_next <= dividend_bit - 5'd1;
            dividend_high <= dividend_bit >= 5'd12;
            dividend_last <= dividend_bit == 5'd0;
            next_dividend <= Dividend[dividend_next];
            divide_select <= dividing && !divide_start && divide_hold == 4'd1;
            if (divide_select)
                quotient <= {quotient[10:0], !divide_borrow[13]};
            if (divide_start || divide_hold == 4'd0)
                divide_hold <= DivideHold;
            else
                divide_hold <= divide_hold - 4'd1;

            // quotient bits above bit 11 only mark the quotient as out of range
            if (divide_start) begin
                dividing       <= 1'b1;
                dividend_bit   <= 5'd23;
                partial        <= 13'(Dividend[23]);
                quotient_large <= 1'b0;
            end else if (divide_select) begin
                partial <= {divide_borrow[13] ? partial[11:0] : difference[11:0], next_dividend};
                if (!divide_borrow[13] && dividend_high)
                    quotient_large <= 1'b1;
                dividend_bit <= dividend_next;
                if (dividend_last)
                    dividing <= 1'b0;
            end
        end

    // codes either side of the target
    logic [11:0] previous_reach;
    logic        previous_far;
    logic [4:0]  lower_code;
    logic [11:0] lower_reach;
    logic        lower_above;
    logic        lower_far;
    logic        lower_known;
    logic [4:0]  upper_code;
    logic [11:0] upper_count;
    logic        upper_above;
    logic        upper_far;
    logic        upper_known;

    always_ff @(posedge ckl or negedge rst_n)
        if (!rst_n) begin
            count          <= '0;
            count_valid    <= 1'b0;
            previous_count <= '0;
            previous_reach <= '0;
            previous_far   <= 1'b0;
            lower_reach    <= '0;
            lower_above    <= 1'b0;
            lower_far      <= 1'b0;
            upper_count    <= '0;
            upper_above    <= 1'b0;
            upper_far      <= 1'b0;
        end else begin
            if (capture)
                count <= ring_overflow ? '1 : ring_cycles;
            count_valid <= capture;

            if (load_previous) begin
                previous_count <= count;
                previous_reach <= count_reach;
                previous_far   <= count_far;
            end

            if (load_lower) begin
                lower_reach <= lower_from_previous ? previous_reach : count_reach;
                lower_above <= !lower_from_previous && count_above;
                lower_far   <= lower_from_previous ? previous_far : count_far;
            end

            if (load_upper) begin
                upper_count <= count;
                upper_above <= count_above;
                upper_far   <= count_far;
            end
        end

    // band step decisions
    logic found;
    logic step_back;

    always_ff @(posedge ckl or negedge rst_n)
        if (!rst_n) begin
            found     <= 1'b0;
            step_back <= 1'b0;
        end else begin
            found     <= count_above || band == 2'd3;
            step_back <= band != 2'd0 && count_above && product_reached;
        end

    // rounding to the nearer code
    logic [4:0]  next_code;
    logic        upper_next;
    logic [12:0] nearer_borrow;
    logic        take_upper;
    logic        measure_lower;
    logic        measure_upper;
    logic [4:0]  final_code;
    logic        final_far;

    always_ff @(posedge ckl or negedge rst_n)
        if (!rst_n) begin
            next_code     <= '0;
            upper_next    <= 1'b0;
            nearer_borrow <= '0;
            take_upper    <= 1'b0;
            measure_lower <= 1'b0;
            measure_upper <= 1'b0;
            final_code    <= '0;
            final_far     <= 1'b0;
        end else begin
            next_code  <= lower_code + 5'd1;
            upper_next <= upper_known && upper_code == next_code;
            for (int i = 0; i < 12; i++)
                nearer_borrow[i + 1] <= borrow_out(upper_count[i], lower_reach[i], nearer_borrow[i]);
            take_upper <= upper_next && upper_above && nearer_borrow[12];

            measure_lower <= !lower_known;
            measure_upper <= !upper_next && lower_code != 5'd31 && !lower_above;
            final_code    <= take_upper ? next_code : lower_code;
            final_far     <= take_upper ? upper_far : lower_far;
        end

    // choices of the next band, search or final step, made while it waits
    logic [4:0] trial_code;
    logic [4:0] finish_code;
    logic       more_trials;
    logic       choose_lower;
    logic       choose_upper;
    logic       keep_band;
    logic [4:0] code_plan;
    logic       code_load;
    logic [4:0] lower_code_plan;
    logic       lower_known_plan;
    logic       lower_load;
    phase_t     phase_plan;
    logic       phase_load;
    logic [1:0] band_plan;
    logic       band_load;

    always_ff @(posedge ckl or negedge rst_n)
        if (!rst_n) begin
            trial_code       <= '0;
            finish_code      <= '0;
            more_trials      <= 1'b0;
            choose_lower     <= 1'b0;
            choose_upper     <= 1'b0;
            keep_band        <= 1'b0;
            code_plan        <= '0;
            code_load        <= 1'b0;
            lower_code_plan  <= '0;
            lower_known_plan <= 1'b0;
            lower_load       <= 1'b0;
            phase_plan       <= SearchBands;
            phase_load       <= 1'b0;
            band_plan        <= '0;
            band_load        <= 1'b0;
        end else begin
            trial_code   <= (count_above ? lower_code : code) | {2'b00, trial_mask};
            finish_code  <= measure_lower ? lower_code : measure_upper ? next_code : final_code;
            more_trials  <= phase == SearchBits && trial_mask != 3'b000;
            choose_lower <= phase == SearchLower || phase == SearchBits && !count_above;
            choose_upper <= phase == SearchUpper || phase == SearchBits && count_above;
            keep_band    <= step_back || !count_above;

            // loaded on the cycle of the step that follows the wait
            code_plan        <= step == Round ? finish_code
                              : phase != SearchBands ? trial_code
                              : keep_band ? 5'd24 : 5'd8;
            code_load        <= hold_done && (step == Round || (phase == SearchBands ? found : more_trials));
            lower_code_plan  <= phase == SearchBands ? (keep_band ? 5'd16 : 5'd0) : code;
            lower_known_plan <= phase != SearchBands || keep_band;
            lower_load       <= hold_done && step == Evaluate
                                && (phase == SearchBands ? found : choose_lower);
            if (step != Round)
                phase_plan <= SearchBits;
            else if (measure_lower)
                phase_plan <= SearchLower;
            else
                phase_plan <= SearchUpper;
            phase_load       <= hold_done && (step == Round ? measure_lower || measure_upper
                                                             : phase == SearchBands && found);
            band_plan        <= found ? band - 2'd1 : band + 2'd1;
            band_load        <= hold_done && step == Evaluate && phase == SearchBands
                                && (!found || step_back);
        end

    always_ff @(posedge ckl or negedge rst_n)
        if (!rst_n) begin
            step                <= Idle;
            phase               <= SearchBands;
            band                <= '0;
            code                <= 5'd16;
            done                <= 1'b0;
            failed              <= 1'b0;
            timer               <= '0;
            hold_done           <= 1'b0;
            trial_mask          <= '0;
            capture             <= 1'b0;
            load_previous       <= 1'b0;
            load_lower          <= 1'b0;
            lower_from_previous <= 1'b0;
            load_upper          <= 1'b0;
            lower_code          <= '0;
            lower_known         <= 1'b0;
            upper_code          <= '0;
            upper_known         <= 1'b0;
        end else begin
            capture             <= 1'b0;
            load_previous       <= 1'b0;
            load_lower          <= 1'b0;
            lower_from_previous <= 1'b0;
            load_upper          <= 1'b0;
            timer     <= timer >> 1;
            hold_done <= timer[1];
            if (code_load)
                code <= code_plan;
            if (lower_load) begin
                lower_code  <= lower_code_plan;
                lower_known <= lower_known_plan;
            end
            if (phase_load)
                phase <= phase_plan;
            if (band_load)
                band <= band_plan;

            case (step)
                Idle:
                    if (start) begin
                        step   <= Settle;
                        phase  <= SearchBands;
                        band   <= '0;
                        code   <= 5'd16;
                        done   <= 1'b0;
                        failed <= 1'b0;
                    end

                // the filter settles for a fixed number of reference cycles
                Settle:
                    if (boundary)
                        step <= Measure;

                Measure:
                    if (boundary) begin
                        timer[EvaluateHold] <= 1'b1;
                        step <= Evaluate;
                    end

                Evaluate: begin
                    capture <= timer[CaptureHold];
                    if (hold_done) begin
                        if (phase == SearchBands)
                            step <= Bands;
                        else
                            step <= Search;
                    end
                end

                // mid codes from the slowest band up, then b or b-1 by ratio
                Bands:
                    if (found) begin
                        trial_mask  <= 3'b100;
                        step        <= Settle;
                        upper_known <= 1'b0;
                        if (step_back) begin
                            load_lower          <= 1'b1;
                            lower_from_previous <= 1'b1;
                        end else if (!count_above) begin
                            load_lower <= 1'b1;
                        end
                    end else begin
                        load_previous <= 1'b1;
                        step          <= Settle;
                    end

                Search: begin
                    if (choose_lower)
                        load_lower <= 1'b1;
                    if (choose_upper) begin
                        upper_code  <= code;
                        upper_known <= 1'b1;
                        load_upper  <= 1'b1;
                    end

                    if (more_trials) begin
                        trial_mask <= trial_mask >> 1;
                        step       <= Settle;
                    end else begin
                        timer[RoundHold] <= 1'b1;
                        step <= Round;
                    end
                end

                Round:
                    if (hold_done)
                        step <= Finish;

                // the search ends at or below the target, so the code above
                // is measured as well unless a trial has measured it
                Finish:
                    if (measure_lower || measure_upper) begin
                        step <= Settle;
                    end else if (final_far) begin
                        failed <= 1'b1;
                        step   <= Failed;
                    end else begin
                        done <= 1'b1;
                        step <= Done;
                    end

                default:
                    if (!start)
                        step <= Idle;
            endcase
        end

endmodule
