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

    // fill is kept equal to the write pointer minus the read pointer in a
    // register of its own, so that no subtraction lies ahead of its compares
    assign held        = overflow || underflow;
    assign read_enable = started || fill >= CentreFill;

    // A write of up to 9 bits reaches at most into the entry after the one at
    // the write pointer, so the bits are shifted by the offset into two bytes
    // for those two entries. Counts above 9 never come and write 9 bits.
    logic [2:0]  write_entry;
    logic [2:0]  write_offset;
    logic [7:0]  entry_select;
    logic [8:0]  count_mask;
    logic [15:0] lane_mask;
    logic [15:0] lane_bits;
    logic [63:0] next_memory;

    always_comb begin
        write_entry   = write_pointer[5:3];
        write_offset  = write_pointer[2:0];
        entry_select  = 8'd1 << write_entry;
        count_mask    = 9'((10'd1 << count) - 10'd1);
        lane_mask     = {7'd0, count_mask} << write_offset;
        lane_bits     = {7'd0, bits} << write_offset;

        for (int entry = 0; entry < 8; entry++)
            for (int bit_index = 0; bit_index < 8; bit_index++)
                if (entry_select[entry] && lane_mask[bit_index])
                    next_memory[8 * entry + bit_index] = lane_bits[bit_index];
                else if (entry_select[(entry + 7) % 8] && lane_mask[8 + bit_index])
                    next_memory[8 * entry + bit_index] = lane_bits[8 + bit_index];
                else
                    next_memory[8 * entry + bit_index] = memory[8 * entry + bit_index];
    end

    // The word starts at the bit-granular read pointer, because a re-centre
    // sets the fill to exactly 32, so it is taken from the entry at the
    // pointer and the next one.
    logic [2:0]  read_entry;
    logic [15:0] read_pair;
    logic [7:0]  next_word;

    always_comb begin
        read_entry = read_pointer[5:3];
        read_pair  = {memory[8 * (3'(read_entry + 3'd1)) +: 8], memory[8 * read_entry +: 8]};
        next_word  = 8'(read_pair >> read_pointer[2:0]);
    end

    // pointers and fill
    logic [5:0] next_write_pointer;
    logic [5:0] fill_step;

    always_comb begin
        next_write_pointer = write_pointer + 6'(count);
        fill_step          = read_enable ? 6'(count) - 6'd8 : 6'(count);
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            memory        <= '0;
            write_pointer <= '0;
            read_pointer  <= '0;
            fill          <= '0;
            started       <= 1'b0;
            word          <= '0;
            word_valid    <= 1'b0;
            overflow      <= 1'b0;
            underflow     <= 1'b0;
        end else begin
            if (recentre || !held)
                memory <= next_memory;

            if (recentre) begin
                write_pointer <= next_write_pointer;
                read_pointer  <= next_write_pointer - CentreFill;
                fill          <= CentreFill;
                started       <= 1'b1;
                word_valid    <= 1'b0;
                overflow      <= 1'b0;
                underflow     <= 1'b0;
            end else if (held) begin
                word_valid <= 1'b0;
            end else begin
                write_pointer <= next_write_pointer;
                fill          <= fill + fill_step;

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
        end

endmodule
