`timescale 1ns/1ps

module acquire_bench;

    logic        ref_clk = 1'b0;
    logic        rst_n;
    logic        start = 1'b0;
    logic        ckl;
    logic [1:0]  band;
    logic [4:0]  code;
    logic        done;
    logic        failed;
    logic        fast;
    logic [11:0] count;
    logic        count_valid;
    logic        request;
    logic        acknowledge;
    logic [12:0] ring_count;
    logic        heartbeat;

    ring_model ring (
        .band       (band),
        .code       (code),
        .ring_reset (!rst_n),
        .ckl        (ckl)
    );

    ring_counter counter (
        .ckl         (ckl),
        .rst_n       (rst_n),
        .request     (request),
        .acknowledge (acknowledge),
        .count       (ring_count),
        .heartbeat   (heartbeat)
    );

    freq_acq dut (
        .ref_clk     (ref_clk),
        .rst_n       (rst_n),
        .start       (start),
        .request     (request),
        .acknowledge (acknowledge),
        .ring_count  (ring_count),
        .band        (band),
        .code        (code),
        .done        (done),
        .failed      (failed),
        .fast        (fast),
        .count       (count),
        .count_valid (count_valid)
    );

    initial begin
        #7.3;
        forever #20 ref_clk = ~ref_clk;
    end

    always @(posedge count_valid)
        $display("count %0d %0d %0d", band, code, count);

    // at most 11 steps of 160 reference cycles, then with +monitor_drift= the
    // ring drifts by that fraction and the monitor runs for 15 us
    real monitor_drift;

    initial begin
        #1 rst_n = 1'b0;
        #100 rst_n = 1'b1;
        #100 start = 1'b1;
        fork
            wait (done || failed);
            #100000;
        join_any
        $display("result %0d %0d %0d %0d", done, failed, band, code);
        if (done && $value$plusargs("monitor_drift=%f", monitor_drift)) begin
            ring.drift = monitor_drift;
            #15000;
            $display("monitor %0.3f %0d", 1000.0 / ring.period, fast);
        end
        $finish(0);
    end

endmodule
