module elastic_fifo (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [8:0] bits,
    input  logic [3:0] count,
    output logic [7:0] word,
    output logic       word_valid,
    output logic [5:0] fill,
    output logic       overflow,
    output logic       underflow
);

    localparam logic [5:0] CentreFill = 6'd32;
    localparam logic [5:0] LowestFill = 6'd8;
    localparam logic [5:0] HighestFill = 6'd55;

    logic [63:0] memory;
    logic [5:0]  write_pointer;
    logic [2:0]  read_entry;
    logic        started;
    logic        read_enable;

    assign fill        = write_pointer - {read_entry, 3'b000};
    assign read_enable = started || fill >= CentreFill;

    // bit write at the write pointer
    logic [63:0] next_memory;

    always_comb begin
        logic [5:0] offset;
        next_memory = memory;
        for (int position = 0; position < 64; position++) begin
            offset = 6'(position) - write_pointer;
            if (offset < 6'(count))
                next_memory[position] = bits[offset[3:0]];
        end
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            memory        <= '0;
            write_pointer <= '0;
            read_entry    <= '0;
            started       <= 1'b0;
            word          <= '0;
            word_valid    <= 1'b0;
            overflow      <= 1'b0;
            underflow     <= 1'b0;
        end else begin
            memory        <= next_memory;
            write_pointer <= write_pointer + 6'(count);

            if (read_enable) begin
                started    <= 1'b1;
                word       <= memory[{read_entry, 3'b000} +: 8];
                word_valid <= 1'b1;
                read_entry <= read_entry + 3'd1;
                if (fill < LowestFill)
                    underflow <= 1'b1;
            end

            // a 9-bit write above this fill would reach the entry being read
            if (count != 0 && fill > HighestFill)
                overflow <= 1'b1;
        end

endmodule
