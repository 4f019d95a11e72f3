`timescale 1ns/1ps

module logic_bench;

    logic        ref_clk        = 1'b0;
    logic        rst_n;
    logic [7:0]  reg_address    = '0;
    logic [7:0]  reg_write_data = '0;
    logic        reg_write      = 1'b0;
    logic [7:0]  reg_read_data;
    logic [19:0] s              = '0;
    logic        ckl;
    logic        ring_reset;
    logic [1:0]  band;
    logic [4:0]  dac_code;
    logic [7:0]  word;
    logic        word_valid;
    logic        locked;

    // internal status as the STATE and CAUSE registers report it
    wire [2:0]  state       = dut.status_owned ? dut.reference_state : dut.training_state;
    wire [2:0]  cause       = dut.status_owned ? dut.reference_cause : dut.training_cause;
    wire [5:0]  fill        = dut.fill;
    wire [15:0] error_count = dut.error_count;
    wire [7:0]  fifo_events = dut.fifo_events;

    ring_model ring (
        .band       (band),
        .code       (dac_code),
        .ring_reset (ring_reset),
        .ckl        (ckl)
    );

    rx_top dut (
        .ckl            (ckl),
        .ref_clk        (ref_clk),
        .rst_n          (rst_n),
        .s              (s),
        .reg_address    (reg_address),
        .reg_write_data (reg_write_data),
        .reg_write      (reg_write),
        .reg_read_data  (reg_read_data),
        .ring_reset     (ring_reset),
        .band           (band),
        .dac_code       (dac_code),
        .word           (word),
        .word_valid     (word_valid),
        .locked         (locked)
    );

    // 25 MHz reference, not aligned with the ring
    initial begin
        #7.3;
        forever #20 ref_clk = ~ref_clk;
    end

    // case parameters, every one given by the caller
    localparam int Prbs7 = 0, Alternating = 1, Zeros = 2, Ones = 3, Idle = 4;

    logic         jittered;
    real          ppm, spread_khz, spread_ppm, sj_uipp, sj_mhz, rj_ui, bj_ui, idle_noise;
    real          event_us, step_ppm, drift_total, drift_us, duration_us;
    int           pattern, event_pattern, seed;
    string        event_name, log_path, signs;
    logic [126:0] prbs;

    function automatic real real_argument(input string name);
        real value;
        if (!$value$plusargs($sformatf("%s=%%f", name), value))
            $fatal(1, "no +%s", name);
        return value;
    endfunction

    function automatic int integer_argument(input string name);
        int value;
        if (!$value$plusargs($sformatf("%s=%%d", name), value))
            $fatal(1, "no +%s", name);
        return value;
    endfunction

    // seeded noise, the same on every run
    function automatic longint unsigned mix(input longint unsigned x);
        x = x + 64'h9E3779B97F4A7C15;
        x = (x ^ (x >> 30)) * 64'hBF58476D1CE4E5B9;
        x = (x ^ (x >> 27)) * 64'h94D049BB133111EB;
        return x ^ (x >> 31);
    endfunction

    function automatic real uniform(input longint unsigned key);
        longint unsigned bits;
        bits = mix(key) >> 11;
        return (real'(bits) + 0.5) / 9007199254740992.0;
    endfunction

    function automatic real gauss(input longint unsigned key);
        return $sqrt(-2.0 * $ln(uniform(key)))
             * $cos(6.283185307179586 * uniform(key ^ 64'h5555_5555_5555_5555));
    endfunction

    function automatic longint unsigned key_of(input int tag, input longint index);
        return (longint'(seed) << 48) ^ (longint'(tag) << 40) ^ index;
    endfunction

    // far end, phase in UI
    real far_phase = 1000.25;
    real far_time  = 0.0;
    real step_rate = 0.0;

    function automatic real far_rate(input real at);
        real position;
        real spread;
        spread = 0.0;
        if (spread_khz > 0.0) begin
            position = at * spread_khz * 1.0e-6;
            position = position - $floor(position);
            spread   = spread_ppm * 1.0e-6 * (position < 0.5 ? 2.0 * position : 2.0 - 2.0 * position);
        end
        return (1.0 + ppm * 1.0e-6 + step_rate) * (1.0 - spread);
    endfunction

    function automatic real far_phase_at(input real at);
        return far_phase + far_rate(far_time) * (at - far_time);
    endfunction

    // random and bimodal jitter move each edge on its own, kept for the few
    // edges that one ring cycle reads
    real shift_cache [16];
    int  shift_index [16];

    initial
        for (int k = 0; k < 16; k++)
            shift_index[k] = -1;

    function automatic real edge_shift(input int index);
        real value;
        if (shift_index[index & 15] == index)
            return shift_cache[index & 15];
        value = 0.0;
        if (rj_ui > 0.0)
            value = rj_ui * gauss(key_of(1, index));
        if (bj_ui > 0.0)
            value = value + (uniform(key_of(2, index)) < 0.5 ? -0.5 : 0.5) * bj_ui;
        if (value > 0.45)
            value = 0.45;
        if (value < -0.45)
            value = -0.45;
        shift_index[index & 15] = index;
        shift_cache[index & 15] = value;
        return value;
    endfunction

    function automatic logic data_bit(input int index);
        case (pattern)
            Prbs7:       return prbs[index % 127];
            Alternating: return index[0];
            Ones:        return 1'b1;
            default:     return 1'b0;
        endcase
    endfunction

    // samplers, presented one ring cycle later as the retimer does
    real         offsets [20];
    logic [19:0] pending = '0;
    longint      ring_cycles = 0;

    always @(ring.cycle) begin
        real         instant;
        real         rate;
        real         position;
        real         boundary [10];
        logic [9:0]  values;
        int          lowest;
        int          reached;

        far_phase = far_phase + far_rate(0.5 * (ring.cycle_start + far_time)) * (ring.cycle_start - far_time);
        far_time  = ring.cycle_start;
        rate      = far_rate(far_time);
        s         = pending;

        if (pattern == Idle) begin
            for (int k = 0; k < 20; k++)
                pending[k] = offsets[k] + idle_noise * gauss(key_of(3, ring_cycles * 20 + k)) > 0.0;
        end else begin
            // the bits that one cycle can reach, then a walk along the samples
            lowest = $rtoi(far_phase) - 2;
            for (int j = 0; j < 10; j++) begin
                boundary[j] = lowest + j;
                if (jittered)
                    boundary[j] = boundary[j] + edge_shift(lowest + j);
                values[j] = pattern == Prbs7 ? prbs[(lowest + j) % 127] : data_bit(lowest + j);
            end
            reached = 0;
            for (int k = 0; k < 20; k++) begin
                instant  = ring.cycle_start + k * ring.period / 20.0;
                position = far_phase + rate * (instant - far_time);
                if (sj_uipp > 0.0)
                    position = position - 0.5 * sj_uipp * $sin(6.283185307179586 * sj_mhz * 1.0e-3 * instant);
                while (reached < 9 && position >= boundary[reached + 1])
                    reached++;
                pending[k] = values[reached];
            end
        end
        ring_cycles++;
    end

    // logs
    int log_file;
    int half_cycles = 0;
    int idle_windows = 0;
    int idle_peak = 0;

    // DAC code against the base code, and the ring, in LOCKED
    int  offset_peak = 0;
    real ring_peak_mhz = 0.0;
    real limit_mhz = ring_limit_pkg::LimitCount / (ring_limit_pkg::MonitorCycles * 40.0e-3);

    always @(negedge dut.clk_half)
        if (state == 3'd5) begin
            if ($signed({1'b0, dac_code}) - $signed({1'b0, dut.base_code}) > offset_peak)
                offset_peak = $signed({1'b0, dac_code}) - $signed({1'b0, dut.base_code});
            if ($signed({1'b0, dut.base_code}) - $signed({1'b0, dac_code}) > offset_peak)
                offset_peak = $signed({1'b0, dut.base_code}) - $signed({1'b0, dac_code});
            if (1000.0 / ring.period > ring_peak_mhz)
                ring_peak_mhz = 1000.0 / ring.period;
        end

    // logged at the end of the time step, when the resets have reached every output
    always @(state or cause)
        if (log_file != 0)
            $fstrobe(log_file, "S %0.3f %0d %0d %0d %0d %0d %0d", $realtime, state, cause, band,
                      dac_code, fill, dut.base_code);

    always @(posedge dut.acquire_count_valid)
        $fdisplay(log_file, "A %0.3f %0d %0d %0d", $realtime, band, dut.acquire_code, dut.acquire_count);

    always @(negedge dut.clk_half) begin
        half_cycles++;
        if (dut.watchdog.enable && dut.watchdog.valid_q[3] && dut.watchdog.window_idle)
            idle_windows++;
        if (dut.watchdog.idle_windows > idle_peak)
            idle_peak = dut.watchdog.idle_windows;
        if (half_cycles % 32 == 0)
            $fdisplay(log_file, "T %0.3f %0d %0d %0d %0d %0d %0d", $realtime, state, cause, band,
                      dac_code, fill, dut.base_code);
        if (word_valid && locked)
            $fdisplay(log_file, "W %0.3f %b %0d %0.4f", $realtime, word, fill, far_phase_at($realtime));
    end

    // reset test, every output bit must be known
    function automatic int unknown_bits();
        logic [25:0] outputs;
        int          count;
        outputs = {ring_reset, band, dac_code, word, word_valid, locked, reg_read_data};
        count = 0;
        for (int k = 0; k < 26; k++)
            if (outputs[k] === 1'bx || outputs[k] === 1'bz)
                count++;
        return count;
    endfunction

    task automatic reset_test();
        int worst;
        #200;
        worst = unknown_bits();
        $display("reset_check held %0d", worst);
        rst_n = 1'b1;
        repeat (3) begin
            #1000;
            $display("reset_check released %0d", unknown_bits());
            if (unknown_bits() > worst)
                worst = unknown_bits();
        end
        $display("reset_unknowns %0d", worst);
    endtask

    // register port, driven on the falling edge of the reference
    localparam logic [7:0] Control = 8'h02, Command = 8'h03, BandOverride = 8'h05,
                           CodeOverride = 8'h06, StateAddress = 8'h10, CauseAddress = 8'h11,
                           BandAddress = 8'h13, CodeAddress = 8'h14, BaseCodeAddress = 8'h16,
                           FillAddress = 8'h17, BitCount = 8'h20, ErrorCount = 8'h24;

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

    always @(posedge ring_reset)
        if (log_file != 0)
            $fdisplay(log_file, "E %0.3f ring_reset", $realtime);

    // force band and code away from the training's, then release them
    task automatic override_check();
        logic [1:0] forced_band;
        logic [4:0] forced_code;
        forced_band = dut.acquire_band == 2'd3 ? 2'd2 : dut.acquire_band + 2'd1;
        forced_code = dut.loop_code ^ 5'd8;
        bus_write(BandOverride, {1'b1, 5'd0, forced_band});
        bus_write(CodeOverride, {1'b1, 2'd0, forced_code});
        #1000;
        $fdisplay(log_file, "O %0.3f forced %0d %0d %0d %0d %0d %0d", $realtime, forced_band,
                  forced_code, band, dac_code, dut.acquire_band, dut.loop_code);
        bus_write(BandOverride, 8'd0);
        bus_write(CodeOverride, 8'd0);
        #1000;
        $fdisplay(log_file, "O %0.3f cleared %0d %0d %0d %0d %0d %0d", $realtime, dut.acquire_band,
                  dut.loop_code, band, dac_code, dut.acquire_band, dut.loop_code);
        $fdisplay(log_file, "E %0.3f restart", $realtime);
        bus_write(Command, 8'd1);
    endtask

    // reads while tracking, against a trace of the internal status
    logic watching = 1'b0;
    logic [7:0] port_state;
    logic [7:0] port_cause;

    always @(state or cause or band or dac_code or dut.base_code or fill or watching)
        if (watching)
            $fdisplay(log_file, "F %0.3f %0d %0d %0d %0d %0d %0d", $realtime, state, cause, band,
                      dac_code, dut.base_code, fill);

    task automatic status_check();
        logic [7:0]  value;
        logic [7:0]  addresses [6];
        logic [31:0] bits;
        logic [15:0] errors;
        logic [31:0] internal;
        addresses = '{StateAddress, CauseAddress, BandAddress, CodeAddress, BaseCodeAddress,
                      FillAddress};
        watching = 1'b1;
        repeat (20) begin
            #500;
            foreach (addresses[k]) begin
                bus_read(addresses[k], value);
                $fdisplay(log_file, "Q %0.3f %0d %0d", $realtime, addresses[k], value);
            end
        end
        repeat (2) begin
            bus_write(Control, 8'h03);
            internal = dut.bit_count;
            for (int k = 0; k < 4; k++) begin
                bus_read(BitCount + 8'(k), value);
                bits[8 * k +: 8] = value;
            end
            for (int k = 0; k < 2; k++) begin
                bus_read(ErrorCount + 8'(k), value);
                errors[8 * k +: 8] = value;
            end
            bus_write(Control, 8'h01);
            $fdisplay(log_file, "N %0.3f %0d %0d %0d %0d", $realtime, bits, errors, internal,
                      error_count);
            #5000;
        end
        watching = 1'b0;
    endtask

    task automatic apply_event();
        $fdisplay(log_file, "E %0.3f %s", $realtime, event_name);
        if (event_name == "restart") begin
            bus_write(Command, 8'd1);
        end else if (event_name == "override") begin
            override_check();
        end else if (event_name == "overspeed") begin
            bus_write(BandOverride, {1'b1, 5'd0, 2'd3});
            bus_write(CodeOverride, {1'b1, 2'd0, 5'd31});
        end else if (event_name == "status") begin
            status_check();
        end else if (event_name == "pattern") begin
            pattern = event_pattern;
        end else if (event_name == "step") begin
            step_rate = step_ppm * 1.0e-6;
        end else if (event_name == "drift") begin
            for (int k = 1; k <= 1000; k++) begin
                ring.drift = drift_total * k / 1000.0;
                #(drift_us * 1.0);
            end
        end else if (event_name != "none") begin
            $fatal(1, "unknown event %s", event_name);
        end
    endtask

    // the power-on reset needs an edge to reach the asynchronous resets
    initial
        #1 rst_n = 1'b0;

    initial begin
        if (!$value$plusargs("ring_table=%s", log_path))
            $fatal(1, "no +ring_table");
        if ($test$plusargs("reset_test")) begin
            log_file   = 0;
            pattern    = Prbs7;
            prbs       = '1;
            ppm        = 0.0;
            spread_khz = 0.0;
            sj_uipp    = 0.0;
            sj_mhz     = 1.0;
            rj_ui      = 0.0;
            bj_ui      = 0.0;
            seed       = 1;
            reset_test();
            $finish(0);
        end

        if (!$value$plusargs("log=%s", log_path))
            $fatal(1, "no +log");
        if (!$value$plusargs("event=%s", event_name))
            $fatal(1, "no +event");
        if (!$value$plusargs("prbs=%h", prbs))
            $fatal(1, "no +prbs");
        ppm           = real_argument("ppm");
        spread_khz    = real_argument("spread_khz");
        spread_ppm    = real_argument("spread_ppm");
        sj_uipp       = real_argument("sj_uipp");
        sj_mhz        = real_argument("sj_mhz");
        rj_ui         = real_argument("rj_ui");
        bj_ui         = real_argument("bj_ui");
        idle_noise    = real_argument("idle_noise");
        event_us      = real_argument("event_us");
        step_ppm      = real_argument("step_ppm");
        drift_total   = real_argument("drift");
        drift_us      = real_argument("drift_us");
        duration_us   = real_argument("duration_us");
        ring.dead     = integer_argument("dead_ring");
        pattern       = integer_argument("pattern");
        event_pattern = integer_argument("event_pattern");
        seed          = integer_argument("seed");
        jittered = rj_ui > 0.0 || bj_ui > 0.0;

        // sampler offsets, drawn or with their signs given, sample 0 first
        if (!$value$plusargs("signs=%s", signs))
            $fatal(1, "no +signs");
        if (signs != "drawn" && signs.len() != 20)
            $fatal(1, "+signs must be drawn or 20 signs");
        for (int k = 0; k < 20; k++) begin
            offsets[k] = gauss(key_of(4, k));
            if (signs != "drawn")
                offsets[k] = (signs[k] == "1") == (offsets[k] > 0.0) ? offsets[k] : -offsets[k];
        end

        log_file = $fopen(log_path, "w");
        if (log_file == 0)
            $fatal(1, "cannot open %s", log_path);

        fork
            begin
                wait (locked);
                #(event_us * 1000.0);
                apply_event();
            end
        join_none
        #100 rst_n = 1'b1;
        #(duration_us * 1000.0);
        bus_read(StateAddress, port_state);
        bus_read(CauseAddress, port_cause);
        $fdisplay(log_file, "P %0.3f %0d %0d", $realtime, port_state, port_cause);
        $fdisplay(log_file, "C %0.3f %0d %0.3f %0.3f", $realtime, offset_peak, ring_peak_mhz,
                  limit_mhz);
        $fdisplay(log_file, "R %0.3f %0d %0d %0d %0d %0d %0d", $realtime, state, cause, fifo_events,
                  error_count, idle_windows, idle_peak);
        $fclose(log_file);
        $display("done");
        $finish(0);
    end

endmodule
