module watchdog #(
    parameter int IdleCycles = 32
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic [39:0] window,
    input  logic        window_valid,
    output logic        expired
);

    // a ring cycle is idle when it holds no transition, or two or more
    // interior runs of one or two samples, which valid data does not give
    function automatic logic cycle_idle(input logic [19:0] samples);
        logic [19:0] transitions;
        logic [19:0] single_runs;
        logic [19:0] double_runs;
        transitions = (samples ^ {samples[18:0], 1'b0}) & 20'hffffe;
        single_runs = transitions & (transitions >> 1);
        double_runs = transitions & ~(transitions >> 1) & (transitions >> 2);
        return transitions == '0 || $countones(single_runs) + $countones(double_runs) >= 2;
    endfunction

    logic       window_idle;
    logic [5:0] idle_count;

    assign window_idle = cycle_idle(window[19:0]) && cycle_idle(window[39:20]);

    // two ring cycles a window
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            idle_count <= '0;
            expired    <= 1'b0;
        end else if (!enable) begin
            idle_count <= '0;
            expired    <= 1'b0;
        end else if (window_valid) begin
            if (!window_idle)
                idle_count <= '0;
            else if (idle_count < 6'(IdleCycles))
                idle_count <= idle_count + 6'd2;
            if (window_idle && idle_count + 6'd2 >= 6'(IdleCycles))
                expired <= 1'b1;
        end

endmodule
