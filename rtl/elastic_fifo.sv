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
    logic        fill_mismatch;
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

    // A write reaches only the entry at the write pointer and the one after
    // it, so each entry is clocked only while the pointer is on it or on the
    // entry before, and the FIFO is written.
    logic       writing;
    logic [7:0] entry [8];

    assign writing = recentre || !held;

    for (genvar e = 0; e < 8; e++) begin : entries
        logic entry_clock;

        clock_gate entry_gate (
            .clk    (clk),
            .enable (writing && (entry_select[e] || entry_select[(e + 7) % 8])),
            .gated  (entry_clock)
        );

        always_ff @(posedge entry_clock or negedge rst_n)
            if (!rst_n)
                entry[e] <= '0;
            else
                entry[e] <= next_memory[8 * e +: 8];

        assign memory[8 * e +: 8] = entry[e];
    end

    // The fill differs from the pointers when read pointer plus fill misses
    // the write pointer. Each bit is checked against the carry that the sum
    // would need there, so no carry ripples.
    logic [5:0] needed_carry;
    logic       fill_differs;

    assign needed_carry = {(read_pointer[4:0] & fill[4:0])
                           | ((read_pointer[4:0] ^ fill[4:0]) & ~write_pointer[4:0]), 1'b0};
    assign fill_differs = (read_pointer ^ fill ^ write_pointer) != needed_carry;

    // pointers and fill
    logic [5:0] next_write_pointer;
    logic [5:0] fill_step;

    always_comb begin
        next_write_pointer = write_pointer + 6'(count);
        fill_step          = read_enable ? 6'(count) - 6'd8 : 6'(count);
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            write_pointer <= '0;
            read_pointer  <= '0;
            fill          <= '0;
            started       <= 1'b0;
            word          <= '0;
            word_valid    <= 1'b0;
            overflow      <= 1'b0;
            underflow     <= 1'b0;
            fill_mismatch <= 1'b0;
        end else begin
            fill_mismatch <= !recentre && fill_differs;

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

                // A 9-bit write above this fill would reach the entry being read.
                // A fill that differs from the pointers' difference is flagged
                // too, a cycle later, so that training re-centres the FIFO.
                if ((count != 0 && fill > HighestFill) || fill_mismatch)
                    overflow <= 1'b1;
            end
        end

endmodule
