`timescale 1ns/1ps

module tb_watchdog_chain;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        enable = 1'b0;
    logic [39:0] window = '0;
    logic        window_valid = 1'b0;
    logic [4:0]  phase;
    logic [19:0] transition_counts;
    logic [39:0] phased_window;
    logic        phased_valid;
    logic [8:0]  bits;
    logic [3:0]  count;
    logic        counting;
    logic        expired;

    // wired as in rx_logic and rx_top
    fine_phase fine_phase (
        .clk               (clk),
        .rst_n             (rst_n),
        .window            (window),
        .window_valid      (window_valid),
        .phase             (phase),
        .transition_counts (transition_counts),
        .window_out        (phased_window),
        .window_out_valid  (phased_valid)
    );

    downsampler downsampler (
        .clk          (clk),
        .rst_n        (rst_n),
        .window       (phased_window),
        .window_valid (phased_valid),
        .phase        (phase),
        .bits         (bits),
        .count        (count)
    );

    watchdog watchdog (
        .clk               (clk),
        .rst_n             (rst_n),
        .enable            (enable),
        .window            (window),
        .window_valid      (window_valid),
        .transition_counts (transition_counts),
        .bits              (bits),
        .count             (count),
        .counting          (counting),
        .expired           (expired)
    );

    always #4 clk = ~clk;

    // run totals
    int windows;
    int idle_windows;
    int peak;
    int alarms;
    int first_alarm;

    task automatic start_run();
        rst_n        = 1'b0;
        enable       = 1'b0;
        window_valid = 1'b0;
        @(negedge clk);
        rst_n        = 1'b1;
        enable       = 1'b1;
        windows      = 0;
        idle_windows = 0;
        peak         = 0;
        alarms       = 0;
        first_alarm  = -1;
    endtask

    // one window a cycle; an alarm is counted and the watchdog re-armed
    task automatic present(input logic [39:0] value);
        window       = value;
        window_valid = 1'b1;
        if (enable && watchdog.valid_q[3] && watchdog.window_idle)
            idle_windows++;
        @(negedge clk);
        windows++;
        if (watchdog.idle_windows > peak)
            peak = watchdog.idle_windows;
        enable = 1'b1;
        if (expired) begin
            alarms++;
            if (first_alarm < 0)
                first_alarm = windows;
            enable = 1'b0;
        end
    endtask

    task automatic end_run();
        $display("run %0d %0d %0d %0d %0d", windows, idle_windows, peak, alarms, first_alarm);
    endtask

    string       path;
    string       kind;
    int          file;
    int          budget;
    int          seed;
    int          draws;
    real         noise;
    real         offsets [20];
    logic [39:0] value;
    logic [39:0] samples;

    // a line: "idle budget noise seed" and twenty offsets, run to the first
    // alarm; or "data count" and that many windows in hex, sample 0 as bit 0
    initial begin
        if (!$value$plusargs("stimulus=%s", path))
            $fatal(1, "no +stimulus");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open %s", path);

        repeat (2) @(negedge clk);
        while ($fscanf(file, "%s", kind) == 1) begin
            start_run();
            if (kind == "idle") begin
                if ($fscanf(file, "%d %f %d", budget, noise, seed) != 3)
                    $fatal(1, "bad idle line");
                for (int k = 0; k < 20; k++)
                    if ($fscanf(file, "%f", offsets[k]) != 1)
                        $fatal(1, "bad offset");
                while (windows < budget && alarms == 0) begin
                    for (int k = 0; k < 40; k++)
                        samples[k] = offsets[k % 20] + noise * $dist_normal(seed, 0, 1000000) / 1.0e6 > 0.0;
                    present(samples);
                end
            end else if (kind == "data") begin
                if ($fscanf(file, "%d", draws) != 1)
                    $fatal(1, "bad data line");
                repeat (draws) begin
                    if ($fscanf(file, "%h", value) != 1)
                        $fatal(1, "short data run");
                    present(value);
                end
            end else begin
                $fatal(1, "unknown run %s", kind);
            end
            end_run();
        end
        $display("end");
        $finish(0);
    end

endmodule
