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
    output logic              loaded,
    output logic [4:0]        base_code,
    output logic signed [6:0] correction
);

    // rounded correction, (fill - 32 + 2^(shift-1)) >>> shift
    function automatic logic [7:0] one_hot(input logic [2:0] shift);
        return 8'd1 << shift;
    endfunction

    function automatic logic signed [6:0] scaled(input logic [5:0] fill, input logic [7:0] select);
        logic signed [6:0] error;
        logic signed [6:0] shifted;

        error  = $signed({~fill[5], ~fill[5], fill[4:0]});
        scaled = '0;
        for (int k = 0; k < 8; k++) begin
            shifted = error >>> k;
            scaled  = scaled | ({7{select[k]}} & shifted);
        end
    endfunction

    function automatic logic half(input logic [5:0] fill, input logic [7:0] select);
        logic [6:0] error;

        error = {~fill[5], ~fill[5], fill[4:0]};
        half  = 1'b0;
        for (int k = 1; k < 8; k++)
            half = half | (select[k] & error[k - 1]);
    endfunction

    function automatic logic signed [6:0] rounded(input logic [5:0] fill, input logic [7:0] select);
        return scaled(fill, select) + 7'(half(fill, select));
    endfunction

    assign correction = rounded(fill, one_hot(shift));

    // The correction moves the ring at most three codes from the base code,
    // which bounds the ring's highest frequency in any state after acquisition.
    function automatic logic signed [6:0] clamped(input logic signed [6:0] value);
        if (value > 7'sd3)
            return 7'sd3;
        else if (value < -7'sd3)
            return -7'sd3;
        else
            return value;
    endfunction

    // input pipeline
    // The loop runs two cycles behind its inputs. The fill and its rounded
    // correction are registered as they arrive and the correction again,
    // clamped, a cycle later, and every control is delayed to match, so a fold
    // still meets the fill of the cycle in which the FIFO was re-centred.
    logic [9:0]        controls_early;
    logic [9:0]        controls;
    logic signed [6:0] next_applied;
    logic signed [6:0] applied;
    logic              load_q;
    logic [4:0]        load_code_q;
    logic              track_q;
    logic              fold_q;
    logic              follow_q;
    logic              hold_q;
    logic              fold_early;
    logic              follow_early;
    logic              hold_early;

    assign {load_q, load_code_q, track_q, fold_q, follow_q, hold_q} = controls;
    assign {fold_early, follow_early, hold_early} = controls_early[2:0];

    // The controls and the clamped correction hold still for long stretches in
    // lock, so they are clocked only when a stage would change. The rounded
    // correction itself is taken on every edge, because a compare behind the
    // rounding misses the gate's setup at slow.
    logic control_clock;
    logic applied_clock;

    clock_gate control_gate (
        .clk    (clk),
        .enable ({load, load_code, track, fold, follow, hold} != controls_early
                 || controls_early != controls),
        .gated  (control_clock)
    );

    clock_gate applied_gate (
        .clk    (clk),
        .enable (clamped(next_applied) != applied),
        .gated  (applied_clock)
    );

    always_ff @(posedge control_clock or negedge rst_n)
        if (!rst_n) begin
            controls_early <= '0;
            controls       <= '0;
        end else begin
            controls_early <= {load, load_code, track, fold, follow, hold};
            controls       <= controls_early;
        end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            next_applied <= '0;
        else
            next_applied <= correction;

    always_ff @(posedge applied_clock or negedge rst_n)
        if (!rst_n)
            applied <= '0;
        else
            applied <= clamped(next_applied);

    // clamped code
    logic signed [7:0] sum_code;
    logic [4:0]        next_code;

    always_comb begin
        sum_code = $signed({3'b000, base_code}) + 8'(applied);
        if (sum_code < 0)
            next_code = 5'd0;
        else if (sum_code > 31)
            next_code = 5'd31;
        else
            next_code = 5'(sum_code);
    end

    // correction averaged over one spread period, in units of one code. The
    // average pauses while the watchdog counts idle windows, because the fill
    // of an idle line would walk the base code.
    //
    // A twenty-bit sum and its threshold compare do not fit one cycle at the
    // slow corner, so the sum is kept in pieces. low_total holds the low six
    // bits with the present correction already added, formed a cycle ahead
    // from the next correction, and its carry reaches sum_high a cycle later.
    // reach_up and reach_down compare the whole high part (sum_high and the
    // pending carry) with the four values around each threshold, also a cycle
    // ahead, so the step needs no adder.
    localparam int SpreadHigh = SpreadCycles / 64;
    localparam int SpreadLow  = SpreadCycles % 64;
    localparam int FloorHigh  = -((SpreadCycles + 63) / 64);
    localparam int FloorLow   = -SpreadCycles - FloorHigh * 64;

    logic [12:0]        period_cycles;
    logic               period_last;
    logic signed [13:0] sum_high;
    logic [5:0]         sum_low;
    logic signed [7:0]  low_total;
    logic signed [7:0]  held_total;
    logic signed [7:0]  running_total;
    logic               carry_up;
    logic               carry_down;
    logic [3:0]         reach_up;
    logic [3:0]         reach_down;

    // high part plus offset against SpreadHigh - 1 to + 2 and FloorHigh - 2 to + 1
    function automatic logic [3:0] high_up(input logic signed [13:0] high,
                                           input logic signed [2:0] offset);
        high_up = '0;
        for (int m = 0; m < 4; m++)
            for (int o = -2; o <= 2; o++)
                high_up[m] = high_up[m]
                          || (offset == 3'(o) && high >= 14'(SpreadHigh - 1 + m - o));
    endfunction

    function automatic logic [3:0] high_down(input logic signed [13:0] high,
                                             input logic signed [2:0] offset);
        high_down = '0;
        for (int m = 0; m < 4; m++)
            for (int o = -2; o <= 2; o++)
                high_down[m] = high_down[m]
                            || (offset == 3'(o) && high <= 14'(FloorHigh - 2 + m - o));
    endfunction

    // step decision
    logic period_end;
    logic restart;
    logic step_up;
    logic step_down;

    assign period_end = !hold_q && period_last;

    assign step_up = (reach_up[3]
                   || (reach_up[2] && low_total >= 8'(SpreadLow - 64))
                   || (reach_up[1] && low_total >= 8'(SpreadLow))
                   || (reach_up[0] && low_total >= 8'(SpreadLow + 64)))
                   && base_code != 5'd31;

    assign step_down = (reach_down[0]
                     || (reach_down[1] && low_total <= 8'(FloorLow + 64))
                     || (reach_down[2] && low_total <= 8'(FloorLow))
                     || (reach_down[3] && low_total <= 8'(FloorLow - 64)))
                     && base_code != 5'd0;

    // next sums
    logic [5:0]         next_low;
    logic signed [13:0] next_high;
    logic               next_up;
    logic               next_down;
    logic signed [2:0]  offset;
    logic               next_last;

    always_comb begin
        if (restart)
            next_last = SpreadCycles == 1;
        else if (hold_q)
            next_last = period_last;
        else
            next_last = period_cycles == 13'(SpreadCycles - 2);

        next_up   = !hold_q && low_total >= 8'sd64;
        next_down = !hold_q && low_total < 8'sd0;
        offset    = 3'(carry_up) - 3'(carry_down) + 3'(next_up) - 3'(next_down);

        next_low  = restart ? 6'd0 : hold_q ? sum_low : 6'(low_total);

        // both sums are formed before the choice, because hold_q reaches
        // every bit of them
        held_total    = $signed({2'b00, sum_low}) + 8'(next_applied);
        running_total = $signed({2'b00, 6'(low_total)}) + 8'(next_applied);
        next_high = ({14{carry_up}} & (sum_high + 14'sd1))
                  | ({14{carry_down}} & (sum_high - 14'sd1))
                  | ({14{!carry_up && !carry_down}} & sum_high);
    end

    // The codes move only on a load, a fold, a period end or a new clamped
    // code, the high part of the sum only with a carry, and the period count
    // above its low three bits only when they wrap, so each is clocked then
    // and on a restart.
    logic       code_clock;
    logic       high_clock;
    logic       period_clock;
    logic [2:0] period_low;
    logic [9:0] period_high;

    clock_gate code_gate (
        .clk    (clk),
        .enable (load_q || fold_q || (follow_q && period_end) || (track_q && next_code != dac_code)),
        .gated  (code_clock)
    );

    clock_gate high_gate (
        .clk    (clk),
        .enable (restart || carry_up || carry_down),
        .gated  (high_clock)
    );

    clock_gate period_gate (
        .clk    (clk),
        .enable (restart || &period_low),
        .gated  (period_clock)
    );

    always_ff @(posedge code_clock or negedge rst_n)
        if (!rst_n) begin
            base_code <= 5'd16;
            dac_code  <= 5'd16;
            loaded    <= 1'b0;
        end else begin
            if (load_q)
                base_code <= load_code_q;
            else if (fold_q)
                base_code <= next_code;
            else if (follow_q && period_end && step_up)
                base_code <= base_code + 5'd1;
            else if (follow_q && period_end && step_down)
                base_code <= base_code - 5'd1;

            if (load_q)
                loaded <= 1'b1;

            if (load_q)
                dac_code <= load_code_q;
            else if (track_q)
                dac_code <= next_code;
        end

    logic [12:0] next_period;

    always_comb
        if (restart)
            next_period = '0;
        else if (hold_q)
            next_period = period_cycles;
        else
            next_period = period_cycles + 13'd1;

    assign period_cycles = {period_high, period_low};

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            period_low <= '0;
        else
            period_low <= next_period[2:0];

    always_ff @(posedge period_clock or negedge rst_n)
        if (!rst_n)
            period_high <= '0;
        else
            period_high <= next_period[12:3];

    always_ff @(posedge high_clock or negedge rst_n)
        if (!rst_n)
            sum_high <= '0;
        else if (restart)
            sum_high <= '0;
        else
            sum_high <= next_high;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            period_last <= SpreadCycles == 1;
            restart     <= 1'b1;
            sum_low     <= '0;
            low_total   <= '0;
            carry_up    <= 1'b0;
            carry_down  <= 1'b0;
            reach_up    <= high_up('0, '0);
            reach_down  <= high_down('0, '0);
        end else begin
            // restart is registered from the early controls because it reaches
            // every bit of the sums
            period_last <= next_last;
            restart     <= !follow_early || fold_early || (!hold_early && next_last);

            sum_low <= next_low;
            if (restart)
                low_total <= 8'(next_applied);
            else if (hold_q)
                low_total <= held_total;
            else
                low_total <= running_total;

            if (restart) begin
                carry_up   <= 1'b0;
                carry_down <= 1'b0;
                reach_up   <= high_up('0, '0);
                reach_down <= high_down('0, '0);
            end else begin
                carry_up   <= next_up;
                carry_down <= next_down;
                reach_up   <= high_up(sum_high, offset);
                reach_down <= high_down(sum_high, offset);
            end
        end

endmodule
