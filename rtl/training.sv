module training #(
    parameter int PrimeCycles    = 16,
    parameter int TrackCycles    = 1024,
    parameter int CentreCycles   = 4,
    parameter int LockTimeout    = 4096,
    parameter int SpreadCycles   = 4096
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       overflow,
    input  logic       underflow,
    input  logic       prbs_locked,
    input  logic       idle_expired,
    output logic [2:0] state,
    output logic [2:0] cause,
    output logic       recentre,
    output logic       prbs_restart,
    output logic       load,
    output logic       track,
    output logic       fold,
    output logic       follow,
    output logic       watch,
    output logic [7:0] fifo_events
);

    // RESET and ACQUIRE belong to the reference domain, which releases this
    // side into TRACK once the ring's band and code are set
    localparam logic [2:0] Track    = 3'd2;
    localparam logic [2:0] Centre   = 3'd3;
    localparam logic [2:0] PrbsLock = 3'd4;
    localparam logic [2:0] Locked   = 3'd5;
    localparam logic [2:0] Fail     = 3'd6;

    localparam logic [2:0] CauseNone          = 3'd0;
    localparam logic [2:0] CauseNoTransitions = 3'd3;
    localparam logic [2:0] CauseFifo          = 3'd4;
    localparam logic [2:0] CauseLockTime      = 3'd6;

    logic [12:0] step_cycles;
    logic        step_clear;
    logic        fifo_error;
    logic [1:0]  fifo_run;
    logic [12:0] fifo_window;

    assign fifo_error = overflow || underflow;

    // Step limits are compared a cycle ahead, each flag set when the counter's
    // next value equals its limit. A flag is read only in its own state.
    logic step_zero;
    logic track_end;
    logic centre_end;
    logic lock_end;

    function automatic logic reaches(input logic [12:0] count, input logic clear, input int limit);
        if (clear)
            return limit == 0;
        else if (limit == 0)
            return 1'b0;
        else
            return count == 13'(limit - 1);
    endfunction

    // The datapath leaves reset with the training, so for its first cycles the
    // FIFO is held centred and the loop holds the acquired code, until the
    // picked bits reach the FIFO. A FIFO read from an empty pipeline would
    // otherwise pull the fill and the DAC code down.
    logic [$clog2(PrimeCycles + 1)-1:0] prime_cycles;
    logic                               prime_clock;

    clock_gate prime_gate (
        .clk    (clk),
        .enable (prime_cycles != '0),
        .gated  (prime_clock)
    );

    always_ff @(posedge prime_clock or negedge rst_n)
        if (!rst_n)
            prime_cycles <= PrimeCycles;
        else if (prime_cycles != '0)
            prime_cycles <= prime_cycles - 1'b1;

    assign load = prime_cycles != '0;

    // step controls
    logic in_track;
    logic in_centre;
    logic in_lock;

    always_comb begin
        in_track      = state == Track;
        in_centre     = state == Centre;
        in_lock       = state == PrbsLock || state == Locked;
        track         = in_track || in_centre || in_lock;
        fold          = (in_centre && step_zero) || (in_track && fifo_error && !step_zero);
        recentre      = fold || (in_track && (step_zero || load));
        prbs_restart  = in_centre;
        follow        = state == Locked;
        watch         = track;
    end

    // next state
    logic [2:0] next_state;
    logic [2:0] next_cause;
    logic       fifo_count;
    logic       fifo_fail;

    always_comb begin
        next_state = state;
        next_cause = cause;
        step_clear = 1'b0;
        fifo_count = 1'b0;
        fifo_fail  = 1'b0;

        if (watch && idle_expired) begin
            next_state = Fail;
            next_cause = CauseNoTransitions;
            step_clear = 1'b1;
        end else begin
            case (state)
                // fill errors while the loop pulls in are folded and cleared, not counted
                Track:
                    if (track_end) begin
                        next_state = Centre;
                        step_clear = 1'b1;
                    end

                Centre:
                    if (centre_end) begin
                        next_state = PrbsLock;
                        step_clear = 1'b1;
                    end

                PrbsLock, Locked:
                    if (fifo_error && !step_zero) begin
                        fifo_count = 1'b1;
                        if (fifo_run == 2'd2) begin
                            fifo_fail  = 1'b1;
                            next_state = Fail;
                            next_cause = CauseFifo;
                        end else begin
                            next_state = Centre;
                            step_clear = 1'b1;
                        end
                    end else if (state == PrbsLock && prbs_locked) begin
                        next_state = Locked;
                        step_clear = 1'b1;
                    end else if (state == PrbsLock && lock_end) begin
                        next_state = Fail;
                        next_cause = CauseLockTime;
                    end

                Fail: ;

                // an unused value starts the loop again
                default: begin
                    next_state = Track;
                    next_cause = CauseNone;
                    step_clear = 1'b1;
                end
            endcase
        end
    end

    // The step count above its low three bits moves only when they wrap or
    // on a clear, and the FIFO error run only while it runs or on a counted
    // error, so both are clocked then.
    logic [2:0]  step_low;
    logic [9:0]  step_high;
    logic [12:0] next_step;
    logic        step_clock;
    logic        fifo_clock;

    assign step_cycles = {step_high, step_low};

    always_comb
        if (step_clear)
            next_step = '0;
        else if (step_cycles != '1)
            next_step = step_cycles + 13'd1;
        else
            next_step = step_cycles;

    clock_gate step_gate (
        .clk    (clk),
        .enable (step_clear || &step_low),
        .gated  (step_clock)
    );

    clock_gate fifo_gate (
        .clk    (clk),
        .enable (fifo_run != 2'd0 || fifo_count),
        .gated  (fifo_clock)
    );

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state      <= Track;
            cause      <= CauseNone;
            step_low   <= '0;
            step_zero  <= 1'b1;
            track_end  <= TrackCycles == 1;
            centre_end <= CentreCycles == 1;
            lock_end   <= LockTimeout == 1;
        end else begin
            state      <= next_state;
            cause      <= next_cause;
            step_zero  <= step_clear;
            track_end  <= reaches(step_cycles, step_clear, TrackCycles - 1);
            centre_end <= reaches(step_cycles, step_clear, CentreCycles - 1);
            lock_end   <= reaches(step_cycles, step_clear, LockTimeout - 1);
            step_low   <= next_step[2:0];
        end

    always_ff @(posedge step_clock or negedge rst_n)
        if (!rst_n)
            step_high <= '0;
        else
            step_high <= next_step[12:3];

    // three FIFO errors within one spread period fail the lane
    always_ff @(posedge fifo_clock or negedge rst_n)
        if (!rst_n) begin
            fifo_run    <= '0;
            fifo_window <= '0;
            fifo_events <= '0;
        end else begin
            if (fifo_run != 2'd0) begin
                if (fifo_window == 13'(SpreadCycles - 1)) begin
                    fifo_run    <= '0;
                    fifo_window <= '0;
                end else begin
                    fifo_window <= fifo_window + 13'd1;
                end
            end

            if (fifo_count) begin
                if (fifo_events != '1)
                    fifo_events <= fifo_events + 8'd1;
                if (!fifo_fail)
                    fifo_run <= fifo_run + 2'd1;
            end
        end

endmodule
