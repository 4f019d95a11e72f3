`timescale 1ns/1ps

module tb_ring_counter;

    logic        ckl = 1'b0;
    logic        ref_clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        request = 1'b0;
    logic        acknowledge;
    logic [12:0] count;
    logic        heartbeat;

    ring_counter dut (
        .ckl         (ckl),
        .rst_n       (rst_n),
        .request     (request),
        .acknowledge (acknowledge),
        .count       (count),
        .heartbeat   (heartbeat)
    );

    real half_period;

    initial begin
        if (!$value$plusargs("half_period=%f", half_period))
            $fatal(1, "no +half_period");
        #0.37;
        forever #(half_period) ckl = ~ckl;
    end

    always #20 ref_clk = ~ref_clk;

    // ckl edges seen here, and their number at the edge that took each snapshot
    longint edges = 0;
    longint taken = 0;
    int     heartbeats = 0;

    always @(posedge ckl)
        edges++;

    always @(acknowledge)
        taken = edges;

    always @(heartbeat)
        heartbeats++;

    // +requests= snapshots, one every +interval= reference cycles, each read
    // once its acknowledge has passed two reference flops
    int          requests;
    int          interval;
    logic [1:0]  acknowledge_sync = '0;

    always @(posedge ref_clk)
        acknowledge_sync <= {acknowledge_sync[0], acknowledge};

    initial begin
        if (!$value$plusargs("requests=%d", requests) || !$value$plusargs("interval=%d", interval))
            $fatal(1, "no +requests or +interval");
        #100 rst_n = 1'b1;
        repeat (requests) begin
            repeat (interval) @(negedge ref_clk);
            request = !request;
            wait (acknowledge_sync[1] == request);
            @(negedge ref_clk);
            $display("snapshot %0d %0d %0d", count, taken, heartbeats);
        end
        $display("end");
        $finish(0);
    end

endmodule
