module downsampler (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [39:0] window,
    input  logic        window_valid,
    input  logic [4:0]  phase,
    output logic [8:0]  bits,
    output logic [3:0]  count
);

    // pick position, c = phase + 2 (mod 5), kept one-hot
    logic [4:0] centre;
    logic [4:0] centre_old;
    logic       valid_old;

    assign centre = {phase[2:0], phase[4:3]};

    // Picks c, c+5, ..., c+35 and the extra sample at the old centre. They
    // are and-or selects rather than a shift, to keep the phase's path short.
    logic [7:0] picks;
    logic       extra;

    for (genvar m = 0; m < 8; m++) begin : pick
        assign picks[m] = |(centre & window[5 * m +: 5]);
    end

    assign extra = |(centre_old & window[4:0]);

    // gap rule, gap = 5 + c_new - c_old
    logic drop;
    logic add;

    assign drop = valid_old && ((centre[0] && (centre_old[3] || centre_old[4]))
                                || (centre[1] && centre_old[4]));
    assign add  = valid_old && ((centre_old[0] && (centre[3] || centre[4]))
                                || (centre_old[1] && centre[4]));

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            centre_old <= 5'b00100;
            valid_old  <= 1'b0;
            bits       <= '0;
            count      <= '0;
        end else begin
            valid_old <= window_valid;
            if (!window_valid) begin
                bits  <= '0;
                count <= 4'd0;
            end else begin
                centre_old <= centre;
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
