module watchdog #(
    parameter int IdleCycles = 32
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic [39:0] window,
    input  logic        window_valid,
    input  logic [19:0] transition_counts,
    input  logic [8:0]  bits,
    input  logic [3:0]  count,
    output logic        counting,
    output logic        expired
);

    // two ring cycles a window
    localparam int IdleWindows = IdleCycles / 2;
    localparam int CountWidth  = $clog2(IdleWindows + 1);

    // No transition, or two or more interior runs of one or two samples. The
    // runs are marked by groups of eight in one cycle and the groups are
    // combined in the next, since a borrow through all 40 bits is too slow.
    function automatic logic [9:0] short_run_groups(input logic [39:0] samples, input logic last);
        logic [39:0] transitions;
        logic [39:0] short_runs;
        logic [7:0]  group;
        logic [4:0]  some;
        logic [4:0]  several;
        transitions = samples ^ {samples[38:0], last};
        short_runs  = (transitions & (transitions >> 1))
                    | (transitions & ~(transitions >> 1) & (transitions >> 2));
        for (int g = 0; g < 5; g++) begin
            group      = short_runs[8 * g +: 8];
            some[g]    = group != '0;
            several[g] = (group & (group - 8'd1)) != '0;
        end
        return {several, some};
    endfunction

    function automatic logic runs_idle(input logic [9:0] groups, input logic quiet);
        logic [4:0] some;
        logic [4:0] several;
        {several, some} = groups;
        return quiet || several != '0 || (some & (some - 5'd1)) != '0;
    endfunction

    // the occupied phases fit in three adjacent ones exactly when two
    // neighbouring phases are empty
    function automatic logic spread_idle(input logic [19:0] counts);
        logic [4:0] occupied;
        occupied = {|counts[19:16], |counts[15:12], |counts[11:8], |counts[7:4], |counts[3:0]};
        return (occupied | {occupied[0], occupied[4:1]}) == 5'b11111;
    endfunction

    function automatic logic picks_idle(input logic [8:0] picked, input logic [3:0] number);
        logic [8:0] mask;
        mask = 9'((10'd1 << number) - 10'd1);
        return (picked & mask) == '0 || (picked & mask) == mask;
    endfunction

    // the detector's counts follow the window by one cycle, the picked bits by four
    logic       last_sample;
    logic       quiet_q;
    logic [9:0] groups_q;
    logic [2:0] early_idle;
    logic [3:0] valid_q;
    logic       window_idle;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            last_sample <= 1'b0;
            quiet_q     <= 1'b0;
            groups_q    <= '0;
            early_idle  <= '0;
            valid_q     <= '0;
        end else begin
            last_sample <= window[39];
            quiet_q     <= window == {40{last_sample}};
            groups_q    <= short_run_groups(window, last_sample);
            early_idle  <= {early_idle[1:0], runs_idle(groups_q, quiet_q) || spread_idle(transition_counts)};
            valid_q     <= {valid_q[2:0], window_valid};
        end

    assign window_idle = early_idle[2] || picks_idle(bits, count);

    // idle windows count up, others count down, and the count is clocked only
    // when it or expired can change
    logic [CountWidth-1:0] idle_windows;
    logic                  count_clock;

    clock_gate count_gate (
        .clk    (clk),
        .enable (enable ? valid_q[3] && (window_idle || idle_windows != '0)
                        : idle_windows != '0 || expired),
        .gated  (count_clock)
    );

    always_ff @(posedge count_clock or negedge rst_n)
        if (!rst_n) begin
            idle_windows <= '0;
            expired      <= 1'b0;
        end else if (!enable) begin
            idle_windows <= '0;
            expired      <= 1'b0;
        end else if (valid_q[3]) begin
            if (window_idle && idle_windows != CountWidth'(IdleWindows))
                idle_windows <= idle_windows + 1'b1;
            else if (!window_idle && idle_windows != '0)
                idle_windows <= idle_windows - 1'b1;
            if (window_idle && idle_windows + 1'b1 >= CountWidth'(IdleWindows))
                expired <= 1'b1;
        end

    assign counting = idle_windows != '0;

endmodule
