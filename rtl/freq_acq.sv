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
    localparam logic [23:0] TargetSquared = 24'(TargetCount * TargetCount);
    localparam logic [11:0] Tolerance = 12'(TargetCount / 32);

    typedef enum logic [2:0] {
        Idle,
        Settle,
        Measure,
        Bands,
        Search,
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

    // reference synchroniser and edge
    logic [2:0] ref_sync;
    logic       ref_rise;

    always_ff @(posedge ckl or negedge rst_n)
        if (!rst_n)
            ref_sync <= '0;
        else
            ref_sync <= {ref_sync[1:0], ref_clk};

    assign ref_rise = ref_sync[1] && !ref_sync[2];

    step_t       step;
    phase_t      phase;
    logic [7:0]  ref_cycles;
    logic [11:0] ring_cycles;
    logic [11:0] previous_count;
    logic [2:0]  trial_bit;
    logic [4:0]  lower_code;
    logic [11:0] lower_count;
    logic        lower_known;
    logic [4:0]  upper_code;
    logic [11:0] upper_count;
    logic        upper_known;
    logic        upper_next;

    // nearest of the lower and upper code, and the final range check
    logic [11:0] lower_error;
    logic [11:0] upper_error;
    logic        take_upper;
    logic [11:0] final_count;
    logic [11:0] final_error;

    always_comb begin
        lower_error = lower_count > Target ? lower_count - Target : Target - lower_count;
        upper_error = upper_count - Target;
        upper_next  = upper_known && upper_code == lower_code + 5'd1;
        take_upper  = upper_next && upper_count > Target && upper_error < lower_error;
        final_count = take_upper ? upper_count : lower_count;
        final_error = take_upper ? upper_error : lower_error;
    end

    always_ff @(posedge ckl or negedge rst_n)
        if (!rst_n) begin
            step           <= Idle;
            phase          <= SearchBands;
            band           <= '0;
            code           <= 5'd16;
            done           <= 1'b0;
            failed         <= 1'b0;
            count          <= '0;
            count_valid    <= 1'b0;
            ref_cycles     <= '0;
            ring_cycles    <= '0;
            previous_count <= '0;
            trial_bit      <= '0;
            lower_code     <= '0;
            lower_count    <= '0;
            lower_known    <= 1'b0;
            upper_code     <= '0;
            upper_count    <= '0;
            upper_known    <= 1'b0;
        end else begin
            count_valid <= 1'b0;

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
                    if (ref_rise) begin
                        if (ref_cycles == 8'(SettleCycles - 1)) begin
                            ref_cycles  <= '0;
                            ring_cycles <= '0;
                            step        <= Measure;
                        end else begin
                            ref_cycles <= ref_cycles + 8'd1;
                        end
                    end

                Measure: begin
                    if (ring_cycles != '1)
                        ring_cycles <= ring_cycles + 12'd1;
                    if (ref_rise) begin
                        if (ref_cycles == 8'(MeasureCycles - 1)) begin
                            ref_cycles  <= '0;
                            count       <= ring_cycles;
                            count_valid <= 1'b1;
                            if (phase == SearchBands)
                                step <= Bands;
                            else
                                step <= Search;
                        end else begin
                            ref_cycles <= ref_cycles + 8'd1;
                        end
                    end
                end

                // mid codes from the slowest band up, then b or b-1 by ratio
                Bands:
                    if (count > Target || band == 2'd3) begin
                        phase     <= SearchBits;
                        trial_bit <= 3'd3;
                        step      <= Settle;
                        if (band != 2'd0 && count > Target
                            && 24'(previous_count) * 24'(count) >= TargetSquared) begin
                            band        <= band - 2'd1;
                            lower_code  <= 5'd16;
                            lower_count <= previous_count;
                            lower_known <= 1'b1;
                            code        <= 5'd24;
                        end else if (count > Target) begin
                            lower_code  <= 5'd0;
                            lower_known <= 1'b0;
                            code        <= 5'd8;
                        end else begin
                            lower_code  <= 5'd16;
                            lower_count <= count;
                            lower_known <= 1'b1;
                            code        <= 5'd24;
                        end
                        upper_known <= 1'b0;
                    end else begin
                        previous_count <= count;
                        band           <= band + 2'd1;
                        step           <= Settle;
                    end

                Search:
                    case (phase)
                        SearchBits: begin
                            if (count <= Target) begin
                                lower_code  <= code;
                                lower_count <= count;
                                lower_known <= 1'b1;
                            end else begin
                                upper_code  <= code;
                                upper_count <= count;
                                upper_known <= 1'b1;
                            end

                            if (trial_bit == 3'd0) begin
                                step <= Finish;
                            end else begin
                                trial_bit <= trial_bit - 3'd1;
                                code      <= (count <= Target ? code : lower_code)
                                           | (5'd1 << (trial_bit - 3'd1));
                                step      <= Settle;
                            end
                        end
                        SearchLower: begin
                            lower_count <= count;
                            lower_known <= 1'b1;
                            step        <= Finish;
                        end
                        default: begin
                            upper_code  <= code;
                            upper_count <= count;
                            upper_known <= 1'b1;
                            step        <= Finish;
                        end
                    endcase

                // the search ends at or below the target, so the code above
                // is measured as well unless a trial has measured it
                Finish:
                    if (!lower_known) begin
                        phase <= SearchLower;
                        code  <= lower_code;
                        step  <= Settle;
                    end else if (!upper_next && lower_code != 5'd31 && lower_count <= Target) begin
                        phase <= SearchUpper;
                        code  <= lower_code + 5'd1;
                        step  <= Settle;
                    end else begin
                        code <= take_upper ? lower_code + 5'd1 : lower_code;
                        if (final_error > Tolerance) begin
                            failed <= 1'b1;
                            step   <= Failed;
                        end else begin
                            done <= 1'b1;
                            step <= Done;
                        end
                    end

                default:
                    if (!start)
                        step <= Idle;
            endcase
        end

endmodule
