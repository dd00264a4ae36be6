`timescale 1ns / 1ps

// Analog part of LANDS as equations, fitted per corner from block runs
module lands_analog_model (
    input  real         VDD,
    input  real         ATEST,
    input  logic        EN,
    input  logic        TM,
    input  logic        REFOUT,
    output logic [15:1] THERM,
    output logic        REFOK,
    output real         SENSE,
    output real         ATEST_DRIVE
);

    // sense filter and comparator update step
    localparam real STEP_NS = 10.0;

    string parameter_file;

    // divider and sense path
    real divider_ratio;
    real sense_tau_ns;
    real compare_delay_ns;

    // reference: each tap fitted at its own threshold
    real fit_v        [1:15];
    real tap_mv       [1:15];
    real line_mv_per_v[1:15];
    real offset_mv    [1:15];

    // drop-out and REFOK
    real dropout_v;
    real dead_v;
    real refok_rise_v;
    real refok_fall_v;
    real refok_delay_us;

    real     sense_weight;
    real     scale;
    real     tap_v [1:15];
    logic    decision [1:15];
    logic    [15:1] compared;
    logic    window;
    realtime window_start;
    realtime enable_start;

    // parameter file: one "name value" pair a line, # starts a comment line
    task automatic read_parameters(input string path);
        int    handle, k, seen;
        string line, name;
        real   value;
        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "model: cannot open parameter file %s", path);
        seen = 0;
        while ($fgets(line, handle) > 0) begin
            if (line.len() == 0 || line[0] == "#" || line == "\n")
                continue;
            if ($sscanf(line, "%s %f", name, value) != 2)
                $fatal(1, "model: cannot read \"%s\" in %s", line, path);
            seen++;
            if ($sscanf(name, "fit_v.%d", k) == 1 && k >= 1 && k <= 15)
                fit_v[k] = value;
            else if ($sscanf(name, "tap_mv.%d", k) == 1 && k >= 1 && k <= 15)
                tap_mv[k] = value;
            else if ($sscanf(name, "line_mv_per_v.%d", k) == 1 && k >= 1 && k <= 15)
                line_mv_per_v[k] = value;
            else if ($sscanf(name, "offset_mv.%d", k) == 1 && k >= 1 && k <= 15)
                offset_mv[k] = value;
            else if (name == "divider_ratio")
                divider_ratio = value;
            else if (name == "sense_tau_ns")
                sense_tau_ns = value;
            else if (name == "compare_delay_ns")
                compare_delay_ns = value;
            else if (name == "dropout_v")
                dropout_v = value;
            else if (name == "dead_v")
                dead_v = value;
            else if (name == "refok_rise_v")
                refok_rise_v = value;
            else if (name == "refok_fall_v")
                refok_fall_v = value;
            else if (name == "refok_delay_us")
                refok_delay_us = value;
            else
                $fatal(1, "model: unknown parameter %s in %s", name, path);
        end
        $fclose(handle);
        if (seen != 8 + 4 * 15)
            $fatal(1, "model: %s holds %0d values, %0d expected", path, seen, 8 + 4 * 15);
    endtask

    initial begin
        if (!$value$plusargs("parameters=%s", parameter_file))
            $fatal(1, "model: no +parameters=FILE given");
        read_parameters(parameter_file);
        sense_weight = 1.0 - $exp(-STEP_NS / sense_tau_ns);
        SENSE = 0.0;
        ATEST_DRIVE = 0.0;
        compared = '0;
        REFOK = 1'b0;
        window = 1'b0;
        window_start = 0;
        enable_start = 0;
        for (int k = 1; k <= 15; k++)
            decision[k] = 1'b0;
    end

    // power-down
    // the core restarts from nothing at every EN rise, so REFOK takes its
    // full fitted delay even after a pulse too short to discharge the core
    always @(posedge EN)
        enable_start = $realtime;

    // the DRIVE pull-down holds every comparator output high at once
    assign THERM = EN ? compared : '1;

    always #(STEP_NS) begin
        // core current falls linearly from drop-out to zero at dead_v
        if (!EN)
            scale = 0.0;
        else if (VDD >= dropout_v)
            scale = 1.0;
        else if (VDD <= dead_v)
            scale = 0.0;
        else
            scale = (VDD - dead_v) / (dropout_v - dead_v);

        for (int k = 1; k <= 15; k++)
            tap_v[k] = scale * (tap_mv[k] + line_mv_per_v[k] * (VDD - fit_v[k])) / 1000.0;

        // sense pole of the divider, whose series switch cuts it from VDD
        // while EN is low
        SENSE = SENSE + ((TM && !REFOUT ? ATEST : EN ? divider_ratio * VDD : 0.0) - SENSE) * sense_weight;
        ATEST_DRIVE = TM && REFOUT ? tap_v[15] : 0.0;

        // REFOK: supply above its trip, with hysteresis, for the core's settling time
        if (window ? VDD < refok_fall_v : VDD >= refok_rise_v) begin
            window = !window;
            window_start = $realtime;
        end
        REFOK = EN && window
                && $realtime - (window_start > enable_start ? window_start : enable_start) >= refok_delay_us * 1000.0;

        // comparators: offset referred to the input, a fixed delay to the
        // output; until REFOK they read above, as unbiased ones do at power-up
        for (int k = 1; k <= 15; k++) begin
            if ((!EN || (SENSE - tap_v[k]) * 1000.0 > offset_mv[k] || (!REFOK && VDD > dead_v)) != decision[k]) begin
                decision[k] = !decision[k];
                compared[k] <= #(compare_delay_ns) decision[k];
            end
        end
    end

endmodule

// the model with the encoder RTL as its digital part
module lands (
    input  real         VDD,
    input  real         ATEST,
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        EN,
    input  logic        TM,
    input  logic        REFOUT,
    input  logic [3:0]  THR,
    output logic [3:0]  CODE,
    output logic        ALERT,
    output logic        READY,
    output real         ATEST_DRIVE
);

    logic [15:1] therm;
    logic        refok;
    real         sense;

    lands_analog_model analog (
        .VDD         (VDD),
        .ATEST       (ATEST),
        .EN          (EN),
        .TM          (TM),
        .REFOUT      (REFOUT),
        .THERM       (therm),
        .REFOK       (refok),
        .SENSE       (sense),
        .ATEST_DRIVE (ATEST_DRIVE)
    );

    lands_encoder encoder (
        .CLK   (CLK),
        .RST_N (RST_N),
        .EN    (EN),
        .REFOK (refok),
        .THERM (therm),
        .THR   (THR),
        .CODE  (CODE),
        .ALERT (ALERT),
        .READY (READY)
    );

endmodule
