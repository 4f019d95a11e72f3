module training #(
    parameter int AcquireTimeout = 65535,
    parameter int TrackCycles    = 1024,
    parameter int CentreCycles   = 4,
    parameter int LockTimeout    = 4096,
    parameter int SpreadCycles   = 4096
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       acquire_done,
    input  logic       acquire_failed,
    input  logic       overflow,
    input  logic       underflow,
    input  logic       prbs_locked,
    input  logic       idle_expired,
    output logic [2:0] state,
    output logic [2:0] cause,
    output logic       acquire_start,
    output logic       recentre,
    output logic       prbs_restart,
    output logic       load,
    output logic       track,
    output logic       fold,
    output logic       follow,
    output logic       watch,
    output logic [7:0] fifo_events
);

    localparam logic [2:0] Reset    = 3'd0;
    localparam logic [2:0] Acquire  = 3'd1;
    localparam logic [2:0] Track    = 3'd2;
    localparam logic [2:0] Centre   = 3'd3;
    localparam logic [2:0] PrbsLock = 3'd4;
    localparam logic [2:0] Locked   = 3'd5;
    localparam logic [2:0] Fail     = 3'd6;

    localparam logic [2:0] CauseNone          = 3'd0;
    localparam logic [2:0] CauseAcquisition   = 3'd1;
    localparam logic [2:0] CauseNoTransitions = 3'd3;
    localparam logic [2:0] CauseFifo          = 3'd4;
    localparam logic [2:0] CauseAcquireTime   = 3'd5;
    localparam logic [2:0] CauseLockTime      = 3'd6;

    logic [15:0] step_cycles;
    logic        fifo_error;
    logic [1:0]  fifo_run;
    logic [12:0] fifo_window;

    assign fifo_error = overflow || underflow;

    // step controls
    always_comb begin
        acquire_start = state == Acquire;
        load          = state == Reset || state == Acquire;
        track         = state == Track || state == Centre || state == PrbsLock || state == Locked;
        fold          = (state == Centre && step_cycles == '0)
                     || (state == Track && fifo_error && step_cycles != '0);
        recentre      = fold || (state == Track && step_cycles == '0);
        prbs_restart  = state == Centre;
        follow        = state == Locked;
        watch         = track;
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state       <= Reset;
            cause       <= CauseNone;
            step_cycles <= '0;
            fifo_run    <= '0;
            fifo_window <= '0;
            fifo_events <= '0;
        end else begin
            step_cycles <= step_cycles == '1 ? step_cycles : step_cycles + 16'd1;

            // three FIFO errors within one spread period fail the lane
            if (fifo_run != 2'd0) begin
                if (fifo_window == 13'(SpreadCycles - 1)) begin
                    fifo_run    <= '0;
                    fifo_window <= '0;
                end else begin
                    fifo_window <= fifo_window + 13'd1;
                end
            end

            if (state != Fail && watch && idle_expired) begin
                state       <= Fail;
                cause       <= CauseNoTransitions;
                step_cycles <= '0;
            end else begin
                case (state)
                    Reset:
                        if (step_cycles == 16'd15) begin
                            state       <= Acquire;
                            step_cycles <= '0;
                        end

                    Acquire:
                        if (acquire_failed) begin
                            state <= Fail;
                            cause <= CauseAcquisition;
                        end else if (acquire_done) begin
                            state       <= Track;
                            step_cycles <= '0;
                        end else if (step_cycles == 16'(AcquireTimeout)) begin
                            state <= Fail;
                            cause <= CauseAcquireTime;
                        end

                    // fill errors while the loop pulls in are folded and cleared, not counted
                    Track:
                        if (step_cycles == 16'(TrackCycles - 1)) begin
                            state       <= Centre;
                            step_cycles <= '0;
                        end

                    Centre:
                        if (step_cycles == 16'(CentreCycles - 1)) begin
                            state       <= PrbsLock;
                            step_cycles <= '0;
                        end

                    PrbsLock, Locked:
                        if (fifo_error && step_cycles != '0) begin
                            fifo_events <= fifo_events == '1 ? fifo_events : fifo_events + 8'd1;
                            if (fifo_run == 2'd2) begin
                                state <= Fail;
                                cause <= CauseFifo;
                            end else begin
                                fifo_run    <= fifo_run + 2'd1;
                                state       <= Centre;
                                step_cycles <= '0;
                            end
                        end else if (state == PrbsLock && prbs_locked) begin
                            state       <= Locked;
                            step_cycles <= '0;
                        end else if (state == PrbsLock && step_cycles == 16'(LockTimeout - 1)) begin
                            state <= Fail;
                            cause <= CauseLockTime;
                        end

                    default: ;
                endcase
            end
        end

endmodule
