module downsampler (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [39:0] window,
    input  logic        window_valid,
    input  logic [4:0]  phase,
    output logic [8:0]  bits,
    output logic [3:0]  count
);

    // pick position, c = phase + 2 (mod 5)
    logic [4:0] centre;
    logic [2:0] centre_index;

    always_comb begin
        centre = {phase[2:0], phase[4:3]};
        case (centre)
            5'b00010: centre_index = 3'd1;
            5'b00100: centre_index = 3'd2;
            5'b01000: centre_index = 3'd3;
            5'b10000: centre_index = 3'd4;
            default:  centre_index = 3'd0;
        endcase
    end

    // picks c, c+5, ..., c+35 and the extra sample at the old centre
    logic [2:0]  centre_old_index;
    logic        valid_old;
    logic [39:0] shifted;
    logic [7:0]  picks;
    logic        extra;

    always_comb begin
        shifted = window >> centre_index;
        picks   = {shifted[35], shifted[30], shifted[25], shifted[20],
                   shifted[15], shifted[10], shifted[5], shifted[0]};
        extra   = window[centre_old_index];
    end

    // gap rule, gap = 5 + c_new - c_old
    logic signed [3:0] step;
    logic              drop;
    logic              add;

    always_comb begin
        step = $signed({1'b0, centre_index}) - $signed({1'b0, centre_old_index});
        drop = valid_old && step <= -3;
        add  = valid_old && step >= 3;
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            centre_old_index <= 3'd2;
            valid_old        <= 1'b0;
            bits             <= '0;
            count            <= '0;
        end else begin
            valid_old <= window_valid;
            if (!window_valid) begin
                bits  <= '0;
                count <= 4'd0;
            end else begin
                centre_old_index <= centre_index;
                if (drop) begin
                    bits  <= {2'b00, picks[7:1]};
                    count <= 4'd7;
                end else if (add) begin
                    bits  <= {picks, extra};
                    count <= 4'd9;
                end else begin
                    bits  <= {1'b0, picks};
                    count <= 4'd8;
                end
            end
        end

endmodule
