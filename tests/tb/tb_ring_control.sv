`timescale 1ns/1ps

module tb_ring_control;

    logic       ref_clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       restart = 1'b0;
    logic       heartbeat = 1'b0;
    logic       acquire_done = 1'b0;
    logic       acquire_failed = 1'b0;
    logic       ring_fast = 1'b0;
    logic       ring_reset;
    logic       logic_rst_n;
    logic       acquire_start;
    logic       ring_dead;
    logic       status_owned;
    logic [2:0] state;
    logic [2:0] cause;

    ring_control #(
        .ResetCycles    (4),
        .ClockTimeout   (8),
        .AcquireTimeout (40),
        .HandoverCycles (3)
    ) dut (
        .ref_clk        (ref_clk),
        .rst_n          (rst_n),
        .enable         (1'b1),
        .restart        (restart),
        .heartbeat      (heartbeat),
        .acquire_done   (acquire_done),
        .acquire_failed (acquire_failed),
        .ring_fast      (ring_fast),
        .ring_reset     (ring_reset),
        .logic_rst_n    (logic_rst_n),
        .acquire_start  (acquire_start),
        .ring_dead      (ring_dead),
        .status_owned   (status_owned),
        .state          (state),
        .cause          (cause)
    );

    always #20 ref_clk = ~ref_clk;

    string path;
    int    file;
    int    values [5];

    // one line a cycle: heartbeat, acquire done, acquire failed, ring fast, restart
    initial begin
        if (!$value$plusargs("stimulus=%s", path))
            $fatal(1, "no +stimulus");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open %s", path);

        repeat (2) @(negedge ref_clk);
        rst_n = 1'b1;
        while ($fscanf(file, "%d %d %d %d %d\n", values[0], values[1], values[2], values[3],
                       values[4]) == 5) begin
            heartbeat      = values[0];
            acquire_done   = values[1];
            acquire_failed = values[2];
            ring_fast      = values[3];
            restart        = values[4];
            @(negedge ref_clk);
            $display("step %0d %0d %b%b%b%b%b", state, cause, ring_reset, logic_rst_n,
                     acquire_start, status_owned, ring_dead);
        end
        $display("end");
        $finish(0);
    end

endmodule
