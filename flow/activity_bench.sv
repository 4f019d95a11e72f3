`timescale 1ns/1ps

module activity_bench;

    parameter real SettleUs = 2.0;
    parameter real WindowUs = 4.0;

    logic_bench bench ();

    initial begin
        wait (bench.locked);
        #(SettleUs * 1000.0);
        $dumpfile("activity.vcd");
        $dumpvars(0, bench.dut);
        #(WindowUs * 1000.0);
        $dumpoff;
        $dumpflush;
        $display("activity window %0.3f to %0.3f us locked %0d",
                 ($realtime - WindowUs * 1000.0) / 1000.0, $realtime / 1000.0, bench.locked);
    end

endmodule
