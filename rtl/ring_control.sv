module ring_control #(
    parameter int ResetCycles = 4,
    parameter int ClockTimeout = 64
) (
    input  logic ref_clk,
    input  logic rst_n,
    input  logic enable,
    input  logic restart,
    input  logic heartbeat,
    output logic ring_reset,
    output logic logic_rst_n,
    output logic ring_dead
);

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

    // the ring reset stops ckl, so the pulse is timed and released here
    logic [3:0] reset_count;
    logic [6:0] silent_count;

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            ring_reset   <= 1'b1;
            logic_rst_n  <= 1'b0;
            ring_dead    <= 1'b0;
            reset_count  <= '0;
            silent_count <= '0;
        end else if (!enable_sync[1] || restart_rise) begin
            ring_reset   <= 1'b1;
            logic_rst_n  <= 1'b0;
            ring_dead    <= 1'b0;
            reset_count  <= '0;
            silent_count <= '0;
        end else if (ring_reset) begin
            if (reset_count == 4'(ResetCycles - 1)) begin
                ring_reset  <= 1'b0;
                logic_rst_n <= 1'b1;
            end else begin
                reset_count <= reset_count + 4'd1;
            end
        end else if (heartbeat_edge) begin
            silent_count <= '0;
        end else if (silent_count == 7'(ClockTimeout - 1)) begin
            ring_dead <= 1'b1;
        end else begin
            silent_count <= silent_count + 7'd1;
        end

endmodule
