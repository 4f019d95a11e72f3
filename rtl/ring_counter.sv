module ring_counter (
    input  logic        ckl,
    input  logic        rst_n,
    input  logic        request,
    output logic        acknowledge,
    output logic [12:0] count,
    output logic        heartbeat
);

    // These registers run at whatever rate the ring reaches, up to band 3 at
    // code 31 at the fast corner, so every path between them is one register
    // or a small increment.
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge ckl or negedge rst_n)
        if (!rst_n)
            reset_sync <= '0;
        else
            reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // The toggle stage is the count's lowest bit. The upper bits count on the
    // edges after which it is high, through a clock gate, so their increment
    // is a path of the gated clock (two ckl periods) and toggle never enters
    // it as a carry.
    logic        toggle;
    logic        upper_clock;
    logic [11:0] upper;

    always_ff @(posedge ckl or negedge reset_n)
        if (!reset_n)
            toggle <= 1'b0;
        else
            toggle <= !toggle;

    clock_gate upper_gate (
        .clk    (ckl),
        .enable (toggle),
        .gated  (upper_clock)
    );

    always_ff @(posedge upper_clock or negedge reset_n)
        if (!reset_n)
            upper <= '0;
        else
            upper <= upper + 12'd1;

    // ckl divided by 64
    assign heartbeat = upper[4];

    // Snapshot for the reference domain, held until the next request. Its
    // registers load through a clock gate, because a load enable would fan
    // out to thirteen multiplexers inside one period at the ring's top rate.
    // The gate's enable is a register of its own: a request is due on the
    // edge after its synchroniser's two stages differ, which is the edge on
    // which the last stage differs from the acknowledge.
    logic [1:0] request_sync;
    logic       due;
    logic       snapshot_clock;

    always_ff @(posedge ckl or negedge reset_n)
        if (!reset_n) begin
            request_sync <= '0;
            acknowledge  <= 1'b0;
            due          <= 1'b0;
        end else begin
            request_sync <= {request_sync[0], request};
            acknowledge  <= request_sync[1];
            due          <= request_sync[0] != request_sync[1];
        end

    clock_gate snapshot_gate (
        .clk    (ckl),
        .enable (due),
        .gated  (snapshot_clock)
    );

    always_ff @(posedge snapshot_clock or negedge reset_n)
        if (!reset_n)
            count <= '0;
        else
            count <= {upper, toggle};

endmodule
