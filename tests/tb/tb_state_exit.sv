`timescale 1ns/1ps

module tb_state_exit;

    logic clk = 1'b0;
    logic rst_n = 1'b0;

    always #4 clk = ~clk;

    // training with the checker locked and the FIFO quiet
    logic [2:0] training_state;
    logic [2:0] training_cause;
    logic [7:0] fifo_events;

    training #(
        .PrimeCycles  (3),
        .TrackCycles  (8),
        .CentreCycles (4),
        .LockTimeout  (64),
        .SpreadCycles (64)
    ) training (
        .clk          (clk),
        .rst_n        (rst_n),
        .overflow     (1'b0),
        .underflow    (1'b0),
        .prbs_locked  (1'b1),
        .idle_expired (1'b0),
        .state        (training_state),
        .cause        (training_cause),
        .recentre     (),
        .prbs_restart (),
        .load         (),
        .track        (),
        .fold         (),
        .follow       (),
        .watch        (),
        .fifo_events  (fifo_events)
    );

    // search and sequencing on a reference clock, with a counter that
    // answers every request at once
    logic        request;
    logic        acknowledge;
    logic [12:0] ring_count = '0;
    logic        acquire_start;
    logic        acquire_done;
    logic        acquire_failed;
    logic        ring_fast;
    logic [2:0]  reference_state;
    logic [2:0]  reference_cause;

    always @(posedge clk) begin
        acknowledge <= request;
        ring_count  <= ring_count + 13'd10;
    end

    freq_acq freq_acq (
        .ref_clk     (clk),
        .rst_n       (rst_n),
        .start       (acquire_start),
        .request     (request),
        .acknowledge (acknowledge),
        .ring_count  (ring_count),
        .band        (),
        .code        (),
        .done        (acquire_done),
        .failed      (acquire_failed),
        .fast        (ring_fast),
        .count       (),
        .count_valid ()
    );

    ring_control ring_control (
        .ref_clk        (clk),
        .rst_n          (rst_n),
        .enable         (1'b1),
        .restart        (1'b0),
        .heartbeat      (ring_count[6]),
        .acquire_done   (acquire_done),
        .acquire_failed (acquire_failed),
        .ring_fast      (ring_fast),
        .ring_reset     (),
        .logic_rst_n    (),
        .acquire_start  (acquire_start),
        .ring_dead      (),
        .status_owned   (),
        .state          (reference_state),
        .cause          (reference_cause)
    );

    // +value= is forced into training's state, which leaves unused values;
    // every value of the other state registers is a state
    int value;

    initial begin
        $display("freq_acq step %0d %0d", $bits(freq_acq.step), freq_acq.step.num());
        $display("freq_acq phase %0d %0d", $bits(freq_acq.phase), freq_acq.phase.num());
        $display("ring_control step %0d %0d", $bits(ring_control.step), ring_control.step.num());
        if (!$value$plusargs("value=%d", value))
            $fatal(1, "no +value");
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        repeat (20) @(negedge clk);

        // a forced variable keeps its value after the release until it is written
        force training.state = 3'(value);
        #1 release training.state;
        $display("state %0d %0d", training_state, training_cause);
        repeat (16) begin
            @(negedge clk);
            $display("state %0d %0d", training_state, training_cause);
        end
        $display("end");
        $finish(0);
    end

endmodule
