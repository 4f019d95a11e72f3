`timescale 1ns/1ps

module tb_registers;

    logic        ref_clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [7:0]  reg_address = '0;
    logic [7:0]  reg_write_data = '0;
    logic        reg_write = 1'b0;
    logic [7:0]  reg_read_data;
    logic        enable;
    logic        restart;
    logic        logic_rst_n = 1'b1;
    logic        ring_reset = 1'b0;
    logic        ring_dead = 1'b0;
    logic        reference_owned = 1'b0;
    logic [2:0]  reference_state = '0;
    logic [2:0]  reference_cause = '0;
    logic        clk = 1'b0;
    logic        clk_rst_n = 1'b0;
    logic [2:0]  state = '0;
    logic [2:0]  cause = '0;
    logic [1:0]  training_band = '0;
    logic [4:0]  training_code = '0;
    logic [4:0]  base_code = '0;
    logic [5:0]  fill = '0;
    logic [7:0]  fifo_events = '0;
    logic        prbs_locked = 1'b0;
    logic [31:0] bit_count = '0;
    logic [15:0] error_count = '0;
    logic [2:0]  shift;
    logic [1:0]  band;
    logic [4:0]  dac_code;
    logic        count_clear;

    registers dut (.*);

    // 25 MHz reference and a 125 MHz clock that can be stopped
    logic running = 1'b1;

    always #20 ref_clk = ~ref_clk;

    initial begin
        #1.3;
        forever #4 clk = running ? ~clk : 1'b0;
    end

    int restarts = 0;
    int clears = 0;

    always @(posedge ref_clk)
        restarts += restart;

    always @(posedge clk)
        clears += count_clear;

    task automatic bus_write(input logic [7:0] address, input logic [7:0] data);
        @(negedge ref_clk);
        reg_address    = address;
        reg_write_data = data;
        reg_write      = 1'b1;
        @(negedge ref_clk);
        reg_write      = 1'b0;
    endtask

    task automatic bus_read(input logic [7:0] address, output logic [7:0] data);
        @(negedge ref_clk);
        reg_address = address;
        @(negedge ref_clk);
        data = reg_read_data;
    endtask

    // one command a line
    string path;
    string command;
    int    file;
    int    count;
    int    a, b, c, d, e, f, g, h, i, j;
    logic [7:0] value;

    initial begin
        if (!$value$plusargs("stimulus=%s", path))
            $fatal(1, "no +stimulus");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open %s", path);

        repeat (2) @(negedge ref_clk);
        rst_n     = 1'b1;
        clk_rst_n = 1'b1;

        while ($fscanf(file, "%s", command) == 1) begin
            if (command == "write") begin
                count = $fscanf(file, "%h %h", a, b);
                bus_write(8'(a), 8'(b));
            end else if (command == "read") begin
                count = $fscanf(file, "%h", a);
                bus_read(8'(a), value);
                $display("read %02h %02h", 8'(a), value);
            end else if (command == "status") begin
                count = $fscanf(file, "%d %d %d %d %d %d %d %d %h %h", a, b, c, d, e, f, g,
                                h, i, j);
                if (count != 10)
                    $fatal(1, "status needs ten values");
                state         = 3'(a);
                cause         = 3'(b);
                training_band = 2'(c);
                training_code = 5'(d);
                base_code     = 5'(e);
                fill          = 6'(f);
                fifo_events   = 8'(g);
                prbs_locked   = h[0];
                bit_count     = 32'(i);
                error_count   = 16'(j);
            end else if (command == "wait") begin
                count = $fscanf(file, "%d", a);
                repeat (a) @(negedge ref_clk);
            end else if (command == "clock") begin
                count = $fscanf(file, "%d", a);
                running = a[0];
            end else if (command == "dead") begin
                count = $fscanf(file, "%d", a);
                @(negedge ref_clk);
                // the reference domain's status as ring_control gives it
                ring_dead       = a[0];
                reference_owned = a[0];
                reference_state = a[0] ? 3'd6 : 3'd0;
                reference_cause = a[0] ? 3'd2 : 3'd0;
            end else if (command == "restart_at") begin
                // a reset of the 125 MHz domain as ring_control gives it, begun
                // with the request at the given level, and released through
                // reset_sync on ckl and half_reset_sync on clk_half
                count = $fscanf(file, "%d", a);
                wait (dut.request == a[0]);
                @(posedge ref_clk);
                #1;
                logic_rst_n = 1'b0;
                clk_rst_n   = 1'b0;
                $display("request %0d acknowledge %0d", dut.request, dut.acknowledge);
                repeat (4) @(posedge ref_clk);
                #1;
                logic_rst_n = 1'b1;
                repeat (3) @(posedge clk);
                clk_rst_n = 1'b1;
            end else if (command == "outputs") begin
                $display("outputs %0d %0d %0d %0d %0d %0d", enable, shift, band, dac_code,
                         restarts, clears);
            end else begin
                $fatal(1, "unknown command %s", command);
            end
        end
        $display("end");
        $finish(0);
    end

endmodule
