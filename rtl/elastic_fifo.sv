module elastic_fifo (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [8:0] bits,
    input  logic [3:0] count,
    input  logic       recentre,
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
    logic [5:0]  read_pointer;
    logic        started;
    logic        held;
    logic        read_enable;

    assign fill        = write_pointer - read_pointer;
    assign held        = overflow || underflow;
    assign read_enable = started || fill >= CentreFill;

    // bit write at the write pointer, and the word at the read pointer, which is
    // bit-granular because a re-centre sets the fill to exactly 32
    logic [63:0]  write_mask;
    logic [63:0]  write_bits;
    logic [127:0] rotated_mask;
    logic [127:0] rotated_bits;
    logic [127:0] rotated_memory;
    logic [63:0]  next_memory;
    logic [5:0]   next_write_pointer;
    logic [7:0]   next_word;

    always_comb begin
        write_mask         = (64'd1 << count) - 64'd1;
        write_bits         = 64'(bits) & write_mask;
        rotated_mask       = {write_mask, write_mask} << write_pointer;
        rotated_bits       = {write_bits, write_bits} << write_pointer;
        next_memory        = (memory & ~rotated_mask[127:64]) | rotated_bits[127:64];
        next_write_pointer = write_pointer + 6'(count);
        rotated_memory     = {memory, memory} >> read_pointer;
        next_word          = rotated_memory[7:0];
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            memory        <= '0;
            write_pointer <= '0;
            read_pointer  <= '0;
            started       <= 1'b0;
            word          <= '0;
            word_valid    <= 1'b0;
            overflow      <= 1'b0;
            underflow     <= 1'b0;
        end else if (recentre) begin
            memory        <= next_memory;
            write_pointer <= next_write_pointer;
            read_pointer  <= next_write_pointer - CentreFill;
            started       <= 1'b1;
            word_valid    <= 1'b0;
            overflow      <= 1'b0;
            underflow     <= 1'b0;
        end else if (held) begin
            word_valid <= 1'b0;
        end else begin
            memory        <= next_memory;
            write_pointer <= next_write_pointer;

            if (read_enable) begin
                started      <= 1'b1;
                word         <= next_word;
                read_pointer <= read_pointer + 6'd8;
                word_valid   <= fill >= LowestFill;
                if (fill < LowestFill)
                    underflow <= 1'b1;
            end

            // a 9-bit write above this fill would reach the entry being read
            if (count != 0 && fill > HighestFill)
                overflow <= 1'b1;
        end

endmodule
