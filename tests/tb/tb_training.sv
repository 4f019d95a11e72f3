`timescale 1ns/1ps

module tb_training;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       overflow = 1'b0;
    logic       underflow = 1'b0;
    logic       prbs_locked = 1'b0;
    logic       idle_expired = 1'b0;
    logic [2:0] state;
    logic [2:0] cause;
    logic       recentre;
    logic       prbs_restart;
    logic       load;
    logic       track;
    logic       fold;
    logic       follow;
    logic       watch;
    logic [7:0] fifo_events;

    training #(
        .PrimeCycles    (3),
        .TrackCycles    (8),
        .CentreCycles   (4),
        .LockTimeout    (64),
        .SpreadCycles   (64)
    ) dut (
        .clk            (clk),
        .rst_n          (rst_n),
        .overflow       (overflow),
        .underflow      (underflow),
        .prbs_locked    (prbs_locked),
        .idle_expired   (idle_expired),
        .state          (state),
        .cause          (cause),
        .recentre       (recentre),
        .prbs_restart   (prbs_restart),
        .load           (load),
        .track          (track),
        .fold           (fold),
        .follow         (follow),
        .watch          (watch),
        .fifo_events    (fifo_events)
    );

    always #4 clk = ~clk;

    // the FIFO holds its flag until it is re-centred
    logic set_overflow;

    always @(posedge clk)
        if (recentre)
            overflow <= 1'b0;
        else if (set_overflow)
            overflow <= 1'b1;

    string path;
    int    file;
    int    values [3];

    // one line a cycle: overflow, PRBS lock, idle
    initial begin
        set_overflow = 1'b0;
        if (!$value$plusargs("stimulus=%s", path))
            $fatal(1, "no +stimulus");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open %s", path);

        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        $display("state %0d %0d %0d %b%b%b%b", state, cause, fifo_events, recentre, fold,
                 prbs_restart, load);
        while ($fscanf(file, "%d %d %d\n", values[0], values[1], values[2]) == 3) begin
            set_overflow = values[0];
            prbs_locked  = values[1];
            idle_expired = values[2];
            @(negedge clk);
            $display("state %0d %0d %0d %b%b%b%b", state, cause, fifo_events, recentre, fold,
                     prbs_restart, load);
        end
        $display("end");
        $finish(0);
    end

endmodule
