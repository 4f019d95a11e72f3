module registers (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic [7:0]  reg_address,
    input  logic [7:0]  reg_write_data,
    input  logic        reg_write,
    output logic [7:0]  reg_read_data,
    output logic        enable,
    output logic        restart,
    input  logic        logic_rst_n,
    input  logic        ring_reset,
    input  logic        ring_dead,
    input  logic        reference_owned,
    input  logic [2:0]  reference_state,
    input  logic [2:0]  reference_cause,
    input  logic        clk,
    input  logic        clk_rst_n,
    input  logic [2:0]  state,
    input  logic [2:0]  cause,
    input  logic [1:0]  training_band,
    input  logic [4:0]  training_code,
    input  logic [4:0]  base_code,
    input  logic [5:0]  fill,
    input  logic [7:0]  fifo_events,
    input  logic        prbs_locked,
    input  logic [31:0] bit_count,
    input  logic [15:0] error_count,
    output logic [2:0]  shift,
    output logic [1:0]  band,
    output logic [4:0]  dac_code,
    output logic        count_clear
);

    localparam logic [7:0] Identity = 8'hBA;
    localparam logic [7:0] Version  = 8'h01;

    localparam logic [7:0] AddressIdentity     = 8'h00;
    localparam logic [7:0] AddressVersion      = 8'h01;
    localparam logic [7:0] AddressControl      = 8'h02;
    localparam logic [7:0] AddressCommand      = 8'h03;
    localparam logic [7:0] AddressLoop         = 8'h04;
    localparam logic [7:0] AddressBandOverride = 8'h05;
    localparam logic [7:0] AddressCodeOverride = 8'h06;
    localparam logic [7:0] AddressState        = 8'h10;
    localparam logic [7:0] AddressCause        = 8'h11;
    localparam logic [7:0] AddressFlags        = 8'h12;
    localparam logic [7:0] AddressBand         = 8'h13;
    localparam logic [7:0] AddressCode         = 8'h14;
    localparam logic [7:0] AddressLoopCode     = 8'h15;
    localparam logic [7:0] AddressBaseCode     = 8'h16;
    localparam logic [7:0] AddressFill         = 8'h17;
    localparam logic [7:0] AddressFifoEvents   = 8'h18;
    localparam logic [7:0] AddressBitCount     = 8'h20;
    localparam logic [7:0] AddressErrorCount   = 8'h24;

    typedef struct packed {
        logic       clear_toggle;
        logic       code_force;
        logic [4:0] code;
        logic       band_force;
        logic [1:0] band;
        logic [2:0] shift;
    } control_t;

    typedef struct packed {
        logic        prbs_locked;
        logic [15:0] error_count;
        logic [31:0] bit_count;
        logic [7:0]  fifo_events;
        logic [5:0]  fill;
        logic [4:0]  base_code;
        logic [4:0]  training_code;
        logic [4:0]  dac_code;
        logic [1:0]  band;
        logic [2:0]  cause;
        logic [2:0]  state;
    } status_t;

    // control registers
    logic     freeze;
    control_t control;

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            enable        <= 1'b1;
            freeze        <= 1'b0;
            restart       <= 1'b0;
            control       <= '0;
            control.shift <= 3'd3;
        end else begin
            restart <= 1'b0;
            if (reg_write)
                case (reg_address)
                    AddressControl: begin
                        enable <= reg_write_data[0];
                        freeze <= reg_write_data[1];
                    end
                    AddressCommand: begin
                        restart <= reg_write_data[0];
                        if (reg_write_data[1])
                            control.clear_toggle <= !control.clear_toggle;
                    end
                    AddressLoop:
                        control.shift <= reg_write_data[2:0];
                    AddressBandOverride: begin
                        control.band_force <= reg_write_data[7];
                        control.band       <= reg_write_data[1:0];
                    end
                    AddressCodeOverride: begin
                        control.code_force <= reg_write_data[7];
                        control.code       <= reg_write_data[4:0];
                    end
                    default: ;
                endcase
        end

    // reference side of the snapshot handshake
    logic       request;
    logic [1:0] acknowledge_sync;
    logic       acknowledge;
    control_t   control_held;
    status_t    holding;
    status_t    shadow;

    // shadow_load is high exactly in the cycles where the acknowledge has
    // crossed back, the only ones in which the shadow and control_held load
    logic turned;
    logic shadow_load;
    logic shadow_clock;

    assign turned = acknowledge_sync[1] == request;

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            acknowledge_sync <= '0;
            request          <= 1'b0;
            shadow_load      <= 1'b0;
        end else begin
            acknowledge_sync <= {acknowledge_sync[0], acknowledge};
            shadow_load      <= acknowledge_sync[0] == (request ^ turned);
            if (turned)
                request <= !request;
        end

    clock_gate shadow_gate (
        .clk    (ref_clk),
        .enable (shadow_load || !logic_rst_n),
        .gated  (shadow_clock)
    );

    // the holding register is copied only once the acknowledge has crossed. A
    // ring reset clears it just after a reference edge, so it is stable here too.
    // control_held changes only with the request, when the 125 MHz side is not
    // reading it.
    always_ff @(posedge shadow_clock or negedge rst_n)
        if (!rst_n) begin
            control_held       <= '0;
            control_held.shift <= 3'd3;
            shadow             <= '0;
        end else begin
            if (turned) begin
                control_held <= control;
                if (!freeze)
                    shadow <= holding;
            end
            if (!logic_rst_n)
                shadow <= '0;
        end

    // 125 MHz side
    logic [1:0] request_sync;
    logic       snapshot_load;
    logic       snapshot_clock;
    control_t   control_copy;
    logic       clear_seen;

    always_ff @(posedge clk or negedge clk_rst_n)
        if (!clk_rst_n) begin
            request_sync  <= '0;
            acknowledge   <= 1'b0;
            snapshot_load <= 1'b0;
            count_clear   <= 1'b0;
        end else begin
            request_sync  <= {request_sync[0], request};
            acknowledge   <= request_sync[1];
            snapshot_load <= request_sync[0] != request_sync[1];
            count_clear   <= request_sync[1] != acknowledge
                             && control_held.clear_toggle != clear_seen;
        end

    // snapshot_load is high exactly in the cycles where request_sync[1] and
    // acknowledge differ, so the holding register and the control copy load on
    // every edge that the gate passes
    clock_gate snapshot_gate (
        .clk    (clk),
        .enable (snapshot_load),
        .gated  (snapshot_clock)
    );

    always_ff @(posedge snapshot_clock or negedge clk_rst_n)
        if (!clk_rst_n) begin
            holding            <= '0;
            control_copy       <= '0;
            control_copy.shift <= 3'd3;
            clear_seen         <= 1'b0;
        end else begin
            control_copy          <= control_held;
            clear_seen            <= control_held.clear_toggle;
            holding.prbs_locked   <= prbs_locked;
            holding.error_count   <= error_count;
            holding.bit_count     <= bit_count;
            holding.fifo_events   <= fifo_events;
            holding.fill          <= fill;
            holding.base_code     <= base_code;
            holding.training_code <= training_code;
            holding.dac_code      <= dac_code;
            holding.band          <= band;
            holding.cause         <= cause;
            holding.state         <= state;
        end

    // overrides
    assign shift    = control_copy.shift;
    assign band     = control_copy.band_force ? control_copy.band : training_band;
    assign dac_code = control_copy.code_force ? control_copy.code : training_code;

    // read port
    logic [7:0] read_value;

    always_comb begin
        read_value = '0;
        case (reg_address)
            AddressIdentity:       read_value = Identity;
            AddressVersion:        read_value = Version;
            AddressControl:        read_value = {6'd0, freeze, enable};
            AddressLoop:           read_value = {5'd0, control.shift};
            AddressBandOverride:   read_value = {control.band_force, 5'd0, control.band};
            AddressCodeOverride:   read_value = {control.code_force, 2'd0, control.code};
            AddressState:          read_value = {5'd0, reference_owned ? reference_state : shadow.state};
            AddressCause:          read_value = {5'd0, reference_owned ? reference_cause : shadow.cause};
            AddressFlags:          read_value = {5'd0, shadow.prbs_locked, ring_dead, ring_reset};
            AddressBand:           read_value = {6'd0, shadow.band};
            AddressCode:           read_value = {3'd0, shadow.dac_code};
            AddressLoopCode:       read_value = {3'd0, shadow.training_code};
            AddressBaseCode:       read_value = {3'd0, shadow.base_code};
            AddressFill:           read_value = {2'd0, shadow.fill};
            AddressFifoEvents:     read_value = shadow.fifo_events;
            AddressBitCount:       read_value = shadow.bit_count[7:0];
            AddressBitCount + 1:   read_value = shadow.bit_count[15:8];
            AddressBitCount + 2:   read_value = shadow.bit_count[23:16];
            AddressBitCount + 3:   read_value = shadow.bit_count[31:24];
            AddressErrorCount:     read_value = shadow.error_count[7:0];
            AddressErrorCount + 1: read_value = shadow.error_count[15:8];
            default: ;
        endcase
    end

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n)
            reg_read_data <= '0;
        else
            reg_read_data <= read_value;

endmodule
