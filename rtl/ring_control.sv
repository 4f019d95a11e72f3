module ring_control #(
    parameter int ResetCycles    = 4,
    parameter int ClockTimeout   = 64,
    parameter int AcquireTimeout = 4095,
    parameter int HandoverCycles = 16
) (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       restart,
    input  logic       heartbeat,
    input  logic       acquire_done,
    input  logic       acquire_failed,
    input  logic       ring_fast,
    output logic       ring_reset,
    output logic       logic_rst_n,
    output logic       acquire_start,
    output logic       ring_dead,
    output logic       status_owned,
    output logic [2:0] state,
    output logic [2:0] cause
);

    localparam logic [2:0] Reset   = 3'd0;
    localparam logic [2:0] Acquire = 3'd1;
    localparam logic [2:0] Fail    = 3'd6;

    localparam logic [2:0] CauseNone        = 3'd0;
    localparam logic [2:0] CauseAcquisition = 3'd1;
    localparam logic [2:0] CauseRing        = 3'd2;
    localparam logic [2:0] CauseAcquireTime = 3'd5;
    localparam logic [2:0] CauseRingFast    = 3'd7;

    // every value of the step is used
    typedef enum logic [1:0] {
        Pulse,
        Search,
        Running,
        Stopped
    } step_t;

    // control inputs and the ckl heartbeat into the reference domain
    logic [1:0] enable_sync;
    logic [2:0] restart_sync;
    logic [2:0] heartbeat_sync;
    logic       restart_rise;
    logic       heartbeat_edge;

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            enable_sync    <= '0;
            restart_sync   <= '0;
            heartbeat_sync <= '0;
        end else begin
            enable_sync    <= {enable_sync[0], enable};
            restart_sync   <= {restart_sync[1:0], restart};
            heartbeat_sync <= {heartbeat_sync[1:0], heartbeat};
        end

    assign restart_rise   = restart_sync[1] && !restart_sync[2];
    assign heartbeat_edge = heartbeat_sync[1] ^ heartbeat_sync[2];

    // The ring reset stops ckl, so the pulse is timed and released here, and
    // the ckl logic other than the ring counter is held in reset until the
    // search has set the ring's band and code.
    step_t       step;
    logic [11:0] step_cycles;
    logic [6:0]  silent_count;
    logic        silent;

    assign silent = silent_count == 7'(ClockTimeout - 1);

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            step         <= Pulse;
            cause        <= CauseNone;
            ring_reset   <= 1'b1;
            logic_rst_n  <= 1'b0;
            step_cycles  <= '0;
            silent_count <= '0;
        end else if (!enable_sync[1] || restart_rise) begin
            step         <= Pulse;
            cause        <= CauseNone;
            ring_reset   <= 1'b1;
            logic_rst_n  <= 1'b0;
            step_cycles  <= '0;
            silent_count <= '0;
        end else begin
            if (step_cycles != '1)
                step_cycles <= step_cycles + 12'd1;

            if (heartbeat_edge || step == Pulse)
                silent_count <= '0;
            else if (!silent)
                silent_count <= silent_count + 7'd1;

            case (step)
                Pulse:
                    if (step_cycles == 12'(ResetCycles - 1)) begin
                        step        <= Search;
                        ring_reset  <= 1'b0;
                        step_cycles <= '0;
                    end

                Search:
                    if (silent) begin
                        step  <= Stopped;
                        cause <= CauseRing;
                    end else if (acquire_failed) begin
                        step  <= Stopped;
                        cause <= CauseAcquisition;
                    end else if (acquire_done) begin
                        step        <= Running;
                        logic_rst_n <= 1'b1;
                        step_cycles <= '0;
                    end else if (step_cycles == 12'(AcquireTimeout - 1)) begin
                        step  <= Stopped;
                        cause <= CauseAcquireTime;
                    end

                // the monitor's trip holds the ckl logic in reset at once
                Running:
                    if (silent || ring_fast) begin
                        step        <= Stopped;
                        cause       <= silent ? CauseRing : CauseRingFast;
                        logic_rst_n <= 1'b0;
                    end

                default: ;
            endcase
        end

    assign acquire_start = step == Search || step == Running;
    assign ring_dead     = step == Stopped && cause == CauseRing;

    // The 125 MHz side takes over the status once its first snapshot has
    // had time to cross, so the port never reads its reset value.
    assign status_owned = step != Running || step_cycles < 12'(HandoverCycles);

    always_comb
        case (step)
            Pulse:   state = Reset;
            Stopped: state = Fail;
            default: state = Acquire;
        endcase

endmodule
