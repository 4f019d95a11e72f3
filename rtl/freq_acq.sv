module freq_acq #(
    parameter int TargetCount   = 1280,
    parameter int SettleCycles  = 32,
    parameter int MeasureCycles = 128,
    parameter int MonitorCycles = ring_limit_pkg::MonitorCycles,
    parameter int LimitCount    = ring_limit_pkg::LimitCount
) (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        start,
    output logic        request,
    input  logic        acknowledge,
    input  logic [12:0] ring_count,
    output logic [1:0]  band,
    output logic [4:0]  code,
    output logic        done,
    output logic        failed,
    output logic        fast,
    output logic [11:0] count,
    output logic        count_valid
);

    // 250 MHz against a 25 MHz reference gives 1280 ring cycles in 128 reference cycles
    localparam logic [11:0] Target  = 12'(TargetCount);
    localparam logic [12:0] Twice   = 13'(2 * TargetCount);
    localparam logic [11:0] Lowest  = 12'(TargetCount - TargetCount / 32);
    localparam logic [11:0] Highest = 12'(TargetCount + TargetCount / 32);
    localparam logic [23:0] Square  = 24'(TargetCount * TargetCount);
    localparam logic [12:0] Limit   = 13'(LimitCount);

    typedef enum logic [2:0] {
        Idle,
        Settle,
        Measure,
        Evaluate,
        Decide,
        Finish,
        Monitor,
        Failed
    } step_t;

    typedef enum logic [1:0] {
        SearchBands,
        SearchBits,
        SearchLower,
        SearchUpper
    } phase_t;

    step_t      step;
    phase_t     phase;
    logic [7:0] cycles;
    logic [2:0] trial_mask;

    // snapshots of the ring counter
    // A request toggles and the counter answers with the acknowledge, after
    // which its held count is stable until the next request.
    logic [1:0]  acknowledge_sync;
    logic        waiting;
    logic        arrived;
    logic        sample;
    logic [12:0] opening;
    logic [12:0] difference;
    logic        opened;

    assign arrived    = waiting && acknowledge_sync[1] == request;
    assign difference = ring_count - opening;

    always_comb begin
        sample = 1'b0;
        case (step)
            Settle:  sample = cycles == 8'(SettleCycles - 1);
            Measure: sample = cycles == 8'(MeasureCycles - 1);
            Monitor: sample = cycles == 8'(MonitorCycles - 1) && !waiting;
            default: ;
        endcase
    end

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            acknowledge_sync <= '0;
            request          <= 1'b0;
            waiting          <= 1'b0;
            opening          <= '0;
        end else begin
            acknowledge_sync <= {acknowledge_sync[0], acknowledge};

            // a restart leaves no request pending at the counter
            if (step == Idle) begin
                request <= acknowledge_sync[1];
                waiting <= 1'b0;
            end else if (sample) begin
                request <= !request;
                waiting <= 1'b1;
            end else if (arrived) begin
                waiting <= 1'b0;
            end

            if (arrived)
                opening <= ring_count;
        end

    // measured count against the target
    function automatic logic far(input logic [11:0] value);
        return value < Lowest || value > Highest;
    endfunction

    // the target plus the count's distance from it, so that one compare
    // tells which of two counts lies nearer
    function automatic logic [12:0] reach(input logic [11:0] value);
        return value > Target ? 13'(value) : Twice - 13'(value);
    endfunction

    // band rule, and the codes either side of the target
    logic [11:0] previous_count;
    logic [4:0]  lower_code;
    logic [11:0] lower_count;
    logic        lower_known;
    logic [4:0]  upper_code;
    logic [11:0] upper_count;
    logic        upper_known;

    logic        count_above;
    logic [23:0] product;
    logic        step_back;

    assign count_above = count > Target;
    assign product     = 24'(previous_count) * 24'(count);
    assign step_back   = band != 2'd0 && count_above && product >= Square;

    // rounding to the nearer code
    logic [4:0] next_code;
    logic       lower_above;
    logic       upper_next;
    logic       take_upper;
    logic       measure_lower;
    logic       measure_upper;
    logic [4:0] final_code;
    logic       final_far;

    always_comb begin
        next_code     = lower_code + 5'd1;
        lower_above   = lower_count > Target;
        upper_next    = upper_known && upper_code == next_code;
        take_upper    = upper_next && upper_count > Target
                        && 13'(upper_count) < reach(lower_count);
        measure_lower = !lower_known;
        measure_upper = !upper_next && lower_code != 5'd31 && !lower_above;
        final_code    = take_upper ? next_code : lower_code;
        final_far     = far(take_upper ? upper_count : lower_count);
    end

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            step           <= Idle;
            phase          <= SearchBands;
            cycles         <= '0;
            trial_mask     <= '0;
            band           <= '0;
            code           <= 5'd16;
            done           <= 1'b0;
            failed         <= 1'b0;
            fast           <= 1'b0;
            opened         <= 1'b0;
            count          <= '0;
            count_valid    <= 1'b0;
            previous_count <= '0;
            lower_code     <= '0;
            lower_count    <= '0;
            lower_known    <= 1'b0;
            upper_code     <= '0;
            upper_count    <= '0;
            upper_known    <= 1'b0;
        end else begin
            count_valid <= 1'b0;
            cycles      <= sample ? '0 : cycles + 8'd1;

            if (!start) begin
                step   <= Idle;
                done   <= 1'b0;
                failed <= 1'b0;
                fast   <= 1'b0;
            end else case (step)
                Idle: begin
                    step   <= Settle;
                    phase  <= SearchBands;
                    cycles <= '0;
                    band   <= '0;
                    code   <= 5'd16;
                    opened <= 1'b0;
                end

                // The settling period is counted from the end of the last
                // measurement, so every step takes the same number of
                // reference cycles however long its evaluation.
                Settle:
                    if (sample)
                        step <= Measure;

                Measure:
                    if (sample)
                        step <= Evaluate;

                Evaluate:
                    if (arrived) begin
                        count       <= difference[12] ? '1 : difference[11:0];
                        count_valid <= 1'b1;
                        step        <= Decide;
                    end

                Decide:
                    if (phase == SearchBands) begin
                        // mid codes from the slowest band up, then b or b-1 by ratio
                        step <= Settle;
                        if (count_above || band == 2'd3) begin
                            phase       <= SearchBits;
                            trial_mask  <= 3'b100;
                            upper_known <= 1'b0;
                            if (step_back) begin
                                band        <= band - 2'd1;
                                code        <= 5'd24;
                                lower_code  <= 5'd16;
                                lower_count <= previous_count;
                                lower_known <= 1'b1;
                            end else if (!count_above) begin
                                code        <= 5'd24;
                                lower_code  <= 5'd16;
                                lower_count <= count;
                                lower_known <= 1'b1;
                            end else begin
                                code        <= 5'd8;
                                lower_code  <= 5'd0;
                                lower_known <= 1'b0;
                            end
                        end else begin
                            previous_count <= count;
                            band           <= band + 2'd1;
                        end
                    end else begin
                        if (phase == SearchLower || phase == SearchBits && !count_above) begin
                            lower_code  <= code;
                            lower_count <= count;
                            lower_known <= 1'b1;
                        end
                        if (phase == SearchUpper || phase == SearchBits && count_above) begin
                            upper_code  <= code;
                            upper_count <= count;
                            upper_known <= 1'b1;
                        end
                        if (phase == SearchBits && trial_mask != 3'b000) begin
                            code       <= (count_above ? lower_code : code) | {2'b00, trial_mask};
                            trial_mask <= trial_mask >> 1;
                            step       <= Settle;
                        end else begin
                            step <= Finish;
                        end
                    end

                // the search ends at or below the target, so the code above
                // is measured as well unless a trial has measured it
                Finish:
                    if (measure_lower) begin
                        code  <= lower_code;
                        phase <= SearchLower;
                        step  <= Settle;
                    end else if (measure_upper) begin
                        code  <= next_code;
                        phase <= SearchUpper;
                        step  <= Settle;
                    end else begin
                        code <= final_code;
                        if (final_far) begin
                            failed <= 1'b1;
                            step   <= Failed;
                        end else begin
                            done <= 1'b1;
                            step <= Monitor;
                        end
                    end

                // ring cycles in every window after the search against the limit
                Monitor:
                    if (arrived) begin
                        opened <= 1'b1;
                        if (opened && difference > Limit)
                            fast <= 1'b1;
                    end

                default: ;
            endcase
        end

endmodule
