module loop_dac #(
    parameter int SpreadCycles = 4096
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic [5:0]        fill,
    input  logic [2:0]        shift,
    input  logic              load,
    input  logic [4:0]        load_code,
    input  logic              track,
    input  logic              fold,
    input  logic              follow,
    input  logic              hold,
    output logic [4:0]        dac_code,
    output logic [4:0]        base_code,
    output logic signed [6:0] correction
);

    // rounded correction, (fill - 32 + 2^(shift-1)) >>> shift
    logic signed [7:0] error;
    logic signed [7:0] rounded;
    logic signed [7:0] shifted;

    always_comb begin
        error      = $signed({2'b00, fill}) - 8'sd32;
        rounded    = shift == 3'd0 ? error : error + $signed(8'd1 << (shift - 3'd1));
        shifted    = rounded >>> shift;
        correction = 7'(shifted);
    end

    function automatic logic [4:0] clamp(input logic signed [7:0] value);
        if (value < 0)
            return 5'd0;
        else if (value > 31)
            return 5'd31;
        else
            return 5'(value);
    endfunction

    logic [4:0] next_code;

    assign next_code = clamp($signed({3'b000, base_code}) + 8'(correction));

    // correction averaged over one spread period, in units of one code. The
    // average pauses while the watchdog counts idle windows, because the fill
    // of an idle line would walk the base code.
    logic [12:0]        period_cycles;
    logic signed [19:0] correction_sum;
    logic signed [19:0] period_sum;
    logic               period_end;
    logic               step_up;
    logic               step_down;

    always_comb begin
        period_sum = correction_sum + 20'(correction);
        period_end = !hold && period_cycles == 13'(SpreadCycles - 1);
        step_up    = period_sum >= 20'(SpreadCycles) && base_code != 5'd31;
        step_down  = period_sum <= -20'(SpreadCycles) && base_code != 5'd0;
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            base_code      <= 5'd16;
            dac_code       <= 5'd16;
            period_cycles  <= '0;
            correction_sum <= '0;
        end else begin
            if (load)
                base_code <= load_code;
            else if (fold)
                base_code <= next_code;
            else if (follow && period_end && step_up)
                base_code <= base_code + 5'd1;
            else if (follow && period_end && step_down)
                base_code <= base_code - 5'd1;

            if (load)
                dac_code <= load_code;
            else if (track)
                dac_code <= next_code;

            if (!follow || fold || period_end) begin
                period_cycles  <= '0;
                correction_sum <= '0;
            end else if (!hold) begin
                period_cycles  <= period_cycles + 13'd1;
                correction_sum <= period_sum;
            end
        end

endmodule
