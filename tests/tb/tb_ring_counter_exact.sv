`timescale 1ns/1ps

module tb_ring_counter_exact;

    logic        ckl = 1'b0;
    logic        rst_n = 1'b1;
    logic        request = 1'b0;

    logic        acknowledge [2];
    logic [12:0] count [2];
    logic        heartbeat [2];

    ring_counter dut (
        .ckl         (ckl),
        .rst_n       (rst_n),
        .request     (request),
        .acknowledge (acknowledge[0]),
        .count       (count[0]),
        .heartbeat   (heartbeat[0])
    );

    ring_counter_before earlier (
        .ckl         (ckl),
        .rst_n       (rst_n),
        .request     (request),
        .acknowledge (acknowledge[1]),
        .count       (count[1]),
        .heartbeat   (heartbeat[1])
    );

    int seed;
    int cycles;
    int mismatches = 0;
    int cycle = 0;

    // free running, with the request toggled at random between edges and the
    // ring's reset pulsed now and then
    initial begin
        if (!$value$plusargs("seed=%d", seed) || !$value$plusargs("cycles=%d", cycles))
            $fatal(1, "no +seed or +cycles");

        #1 rst_n = 1'b0;
        #3 rst_n = 1'b1;

        for (cycle = 0; cycle < cycles; cycle++) begin
            #1 ckl = 1'b1;
            #0.3;
            if (acknowledge[0] !== acknowledge[1] || count[0] !== count[1]
                    || heartbeat[0] !== heartbeat[1] || (^{acknowledge[0], count[0], heartbeat[0]}) === 1'bx) begin
                mismatches++;
                if (mismatches <= 10)
                    $display("mismatch %0d count %0d %0d acknowledge %b %b heartbeat %b %b", cycle,
                             count[0], count[1], acknowledge[0], acknowledge[1],
                             heartbeat[0], heartbeat[1]);
            end
            #0.7 ckl = 1'b0;

            #0.4;
            if ($unsigned($random(seed)) % 7 == 0)
                request = !request;
            if ($unsigned($random(seed)) % 20000 == 0)
                rst_n = 1'b0;
            else if (!rst_n && $unsigned($random(seed)) % 3 == 0)
                rst_n = 1'b1;
            #0.6;
        end

        $display("cycles %0d mismatches %0d last %0d %0d", cycle, mismatches, count[0], count[1]);
        $display("end");
        $finish(0);
    end

endmodule
