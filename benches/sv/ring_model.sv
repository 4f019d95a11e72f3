`timescale 1ns/1ps

module ring_model #(
    parameter real FilterTau  = 300.0,
    parameter real ClockPhase = 0.35,
    parameter real StartDelay = 0.5
) (
    input  logic [1:0] band,
    input  logic [4:0] code,
    input  logic       ring_reset,
    output logic       ckl
);

    // frequencies in MHz, band-major, 32 codes a band
    real  table_mhz [0:127];
    real  drift = 0.0;
    logic dead = 1'b0;
    real  control;
    real  period;
    real  cycle_start;
    real  stopped_at;
    event cycle;

    initial begin
        string path;
        int    file;
        real   value;
        if (!$value$plusargs("ring_table=%s", path))
            $fatal(1, "no +ring_table");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open %s", path);
        for (int index = 0; index < 128; index++) begin
            if ($fscanf(file, "%f", value) != 1 || !(value > 0.0))
                $fatal(1, "ring table %s: entry %0d is missing or not positive", path, index);
            table_mhz[index] = value;
        end
        $fclose(file);
    end

    // the filter output lies between codes, so the frequency is interpolated in log
    function automatic real frequency(input logic [1:0] which, input real position);
        int  lower;
        real fraction;
        lower    = $rtoi(position);
        if (lower > 30)
            lower = 30;
        fraction = position - lower;
        return table_mhz[32 * which + lower]
             * $pow(table_mhz[32 * which + lower + 1] / table_mhz[32 * which + lower], fraction);
    endfunction

    function automatic real settle(input real from, input real elapsed);
        return from + (code - from) * (1.0 - $exp(-elapsed / FilterTau));
    endfunction

    initial begin
        ckl     = 1'b0;
        control = 16.0;
        #2;
        forever begin
            if (ring_reset || dead) begin
                ckl        = 1'b0;
                stopped_at = $realtime;
                wait (!ring_reset && !dead);
                #(StartDelay);
                control = settle(control, $realtime - stopped_at);
            end

            period      = 1000.0 / (frequency(band, control) * (1.0 + drift));
            if (!(period > 0.1 && period < 1000.0))
                $fatal(1, "ring period %f ns at band %b, code %b", period, band, code);
            cycle_start = $realtime;
            -> cycle;

            #(ClockPhase * period) ckl = 1'b1;
            #(0.5 * period) ckl = 1'b0;
            #((0.5 - ClockPhase) * period);
            control = settle(control, period);
        end
    end

endmodule
