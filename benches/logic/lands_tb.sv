`timescale 1ns / 1ps

module lands_tb;

    localparam real PERIOD_NS = 1000.0;
    localparam real FIRST_EDGE_NS = 505.0;
    localparam real UPDATE_NS = 10.0;
    localparam int  HOLDOFF_CYCLES = 48;
    localparam real POR_V = 1.0;

    // Either code is accepted while VDD is within this band of a threshold.
    // The sense pole keeps at most RESIDUAL_V of any older VDD after the
    // window below, since every VDD applied while REFOK is high lies within
    // SPAN_V of every other. The taps follow VDD at once while the sense
    // lags, which moves a threshold by up to line_mv_per_v / (1000
    // divider_ratio) of the swing within the window.
    localparam real RESIDUAL_V = 0.001;
    localparam real SPAN_V = 1.0;

    real  vdd;
    real  atest;
    real  atest_drive;
    logic clk;
    logic rst_n;
    logic en;
    logic tm;
    logic refout;
    logic [3:0] thr;
    wire  [3:0] code;
    wire  alert;
    wire  ready;

    lands dut (
        .VDD         (vdd),
        .ATEST       (atest),
        .CLK         (clk),
        .RST_N       (rst_n),
        .EN          (en),
        .TM          (tm),
        .REFOUT      (refout),
        .THR         (thr),
        .CODE        (code),
        .ALERT       (alert),
        .READY       (ready),
        .ATEST_DRIVE (atest_drive)
    );

    // own reading of the model parameters
    string parameter_file;
    real   threshold [1:15];
    real   divider_ratio;
    real   sense_tau_ns;
    real   compare_delay_ns;
    real   refok_fall_v;
    real   refok_rise_v;
    real   refok_delay_us;
    real   dropout_v;
    real   sag_v;
    real   line_shift;
    real   window_early_ns;
    real   window_late_ns;

    task automatic read_parameters(input string path);
        int    handle, k;
        string line, name;
        real   value;
        real   fit_v [1:15];
        real   tap_mv [1:15];
        real   line_mv_per_v [1:15];
        real   offset_mv [1:15];
        real   steepest;

        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "bench: cannot open parameter file %s", path);
        while ($fgets(line, handle) > 0) begin
            if ($sscanf(line, "%s %f", name, value) != 2 || name.substr(0, 0) == "#")
                continue;
            if ($sscanf(name, "fit_v.%d", k) == 1)
                fit_v[k] = value;
            else if ($sscanf(name, "tap_mv.%d", k) == 1)
                tap_mv[k] = value;
            else if ($sscanf(name, "line_mv_per_v.%d", k) == 1)
                line_mv_per_v[k] = value;
            else if ($sscanf(name, "offset_mv.%d", k) == 1)
                offset_mv[k] = value;
            else if (name == "divider_ratio")
                divider_ratio = value;
            else if (name == "sense_tau_ns")
                sense_tau_ns = value;
            else if (name == "compare_delay_ns")
                compare_delay_ns = value;
            else if (name == "refok_fall_v")
                refok_fall_v = value;
            else if (name == "refok_rise_v")
                refok_rise_v = value;
            else if (name == "refok_delay_us")
                refok_delay_us = value;
            else if (name == "dropout_v")
                dropout_v = value;
        end
        $fclose(handle);

        // comparator k trips where divider_ratio VDD clears its tap, line
        // term included, by its offset
        steepest = 0.0;
        for (k = 1; k <= 15; k++) begin
            threshold[k] = (offset_mv[k] + tap_mv[k] - line_mv_per_v[k] * fit_v[k])
                           / (1000.0 * divider_ratio - line_mv_per_v[k]);
            if (threshold[k] <= dropout_v)
                $fatal(1, "bench: threshold %0d at %.4f V lies below drop-out", k, threshold[k]);
            if (line_mv_per_v[k] > steepest)
                steepest = line_mv_per_v[k];
            if (-line_mv_per_v[k] > steepest)
                steepest = -line_mv_per_v[k];
        end
        line_shift = steepest / (1000.0 * divider_ratio);
        sag_v = 0.5 * (refok_rise_v + threshold[1]);

        // a sample at edge t sees VDD from window_early_ns to window_late_ns before t
        window_late_ns = compare_delay_ns - UPDATE_NS;
        window_early_ns = compare_delay_ns + 2.0 * UPDATE_NS + sense_tau_ns * $ln(SPAN_V / RESIDUAL_V);
    endtask

    function automatic int ideal_code(input real volts);
        ideal_code = 0;
        for (int k = 1; k <= 15; k++)
            if (volts > threshold[k])
                ideal_code++;
    endfunction

    function automatic real level(input int value);
        if (value == 0)
            level = threshold[1] - 0.03;
        else if (value == 15)
            level = threshold[15] + 0.03;
        else
            level = 0.5 * (threshold[value] + threshold[value + 1]);
    endfunction

    function automatic logic [15:0] codes_between(input real low, input real high);
        codes_between = '0;
        for (int value = ideal_code(low); value <= ideal_code(high); value++)
            codes_between[value] = 1'b1;
    endfunction

    function automatic string describe(input logic [15:0] allowed);
        int first;
        describe = "";
        for (int value = 0; value <= 15; value++) begin
            if (!allowed[value] || (value > 0 && allowed[value - 1]))
                continue;
            first = value;
            while (value < 15 && allowed[value + 1])
                value++;
            if (describe != "")
                describe = {describe, ","};
            if (value == first)
                describe = {describe, $sformatf("%0d", first)};
            else
                describe = {describe, $sformatf("%0d..%0d", first, value)};
        end
    endfunction

    // supply history, one entry per change
    real change_time [$];
    real change_value [$];

    task automatic set_vdd(input real volts);
        vdd = volts;
        change_time.push_back($realtime);
        change_value.push_back(volts);
    endtask

    // codes that the comparators may present to a sample taken now
    task automatic window_codes(output logic [15:0] allowed);
        real start, stop, lowest, highest, band;
        start = $realtime - window_early_ns;
        stop = $realtime - window_late_ns;
        while (change_time.size() > 1 && change_time[1] <= start) begin
            void'(change_time.pop_front());
            void'(change_value.pop_front());
        end
        lowest = change_value[0];
        highest = change_value[0];
        for (int i = 1; i < change_time.size() && change_time[i] <= stop; i++) begin
            if (change_value[i] < lowest)
                lowest = change_value[i];
            if (change_value[i] > highest)
                highest = change_value[i];
        end
        band = RESIDUAL_V + line_shift * (highest - lowest);
        allowed = codes_between(lowest - band, highest + band);
    endtask

    // checks and their count
    int    checks;
    int    failures;
    string scenario;

    task automatic check_code(input logic [15:0] allowed);
        checks++;
        if ($isunknown(code) || !allowed[code]) begin
            failures++;
            $display("mismatch at %.3f us: vdd %.4f V, expected %s, code %0d (%s)",
                     $realtime / 1000.0, vdd, describe(allowed), code, scenario);
        end
    endtask

    task automatic check_refok(input logic level);
        checks++;
        if (dut.refok !== level) begin
            failures++;
            $display("mismatch at %.3f us: vdd %.4f V, expected REFOK %0d, REFOK %b (%s)",
                     $realtime / 1000.0, vdd, level, dut.refok, scenario);
        end
    endtask

    task automatic check_alert(input logic level);
        checks++;
        if (alert !== level) begin
            failures++;
            $display("mismatch at %.3f us: vdd %.4f V, THR %0d, code %0d, expected ALERT %0d, ALERT %b (%s)",
                     $realtime / 1000.0, vdd, thr, code, level, alert, scenario);
        end
    endtask

    task automatic check_ready(input logic level);
        checks++;
        if (ready !== level) begin
            failures++;
            $display("mismatch at %.3f us: vdd %.4f V, expected READY %0d, READY %b (%s)",
                     $realtime / 1000.0, vdd, level, ready, scenario);
        end
    endtask

    // powered down: comparators high and REFOK low whatever the supply
    task automatic check_power_down;
        checks++;
        if (dut.therm !== '1 || dut.refok !== 1'b0) begin
            failures++;
            $display("mismatch at %.3f us: EN low, THERM %b, REFOK %b (%s)",
                     $realtime / 1000.0, dut.therm, dut.refok, scenario);
        end
    endtask

    // ALERT is set by a code below THR and cleared by a code of THR + 1 or
    // more, or by code 15 at THR 15, and THR 0 never sets it
    function automatic logic next_alert(input logic previous, input int value, input int limit);
        int clear_at;
        clear_at = limit == 15 ? 15 : limit + 1;
        if (limit == 0)
            return 1'b0;
        if (value < limit)
            return 1'b1;
        if (value >= clear_at)
            return 1'b0;
        return previous;
    endfunction

    // clock, with a hold check at every edge that a stopped clock skips
    logic clock_enable;
    logic [3:0] held_code;
    logic expected_alert;
    logic expected_ready;
    logic reset_since_edge;

    initial begin
        clk = 1'b0;
        #(FIRST_EDGE_NS);
        forever begin
            if (clock_enable) begin
                clk = 1'b1;
            end else if (reset_since_edge || !rst_n) begin
                check_code(16'b1);
                check_alert(1'b0);
                check_ready(1'b0);
            end else begin
                check_code(16'b1 << held_code);
                check_alert(expected_alert);
                check_ready(expected_ready);
            end
            #(PERIOD_NS / 2.0) clk = 1'b0;
            #(PERIOD_NS / 2.0);
        end
    end

    // expectation at each rising edge
    logic        therm_forced;
    logic [15:1] therm_pattern;
    logic [15:0] previous_sample;
    logic [15:0] sample;
    logic [15:0] allowed;
    logic        qualified;
    int          edge_index;
    int          qualifying_edge;
    real         last_edge_ns;

    // EN low acts as REFOK low
    always @(negedge dut.refok or negedge en or negedge rst_n)
        qualified = 1'b0;

    always @(negedge rst_n) begin
        reset_since_edge = 1'b1;
        expected_alert = 1'b0;
        expected_ready = 1'b0;
        #1;
        check_code(16'b1);
        check_alert(1'b0);
        check_ready(1'b0);
    end

    always @(posedge clk) begin
        edge_index++;
        if (!qualified && dut.refok && en && rst_n) begin
            qualified = 1'b1;
            qualifying_edge = edge_index;
        end

        if (therm_forced)
            sample = 16'b1 << $countones(therm_pattern);
        else
            window_codes(sample);

        // CODE stays 0 and READY low at the edge that first samples REFOK
        // high and the 48 after it. The first edge after a stopped clock
        // loads the sample taken before the stop, so that code passes as
        // well as the current one, and the second edge must be right.
        expected_ready = rst_n && qualified && edge_index > qualifying_edge + HOLDOFF_CYCLES;
        if (!expected_ready)
            allowed = 16'b1;
        else if ($realtime - last_edge_ns > 1.5 * PERIOD_NS)
            allowed = previous_sample | sample;
        else
            allowed = previous_sample;
        previous_sample = sample;
        last_edge_ns = $realtime;
        reset_since_edge = 1'b0;

        #1;
        check_code(allowed);
        check_ready(expected_ready);
        if (!rst_n)
            expected_alert = 1'b0;
        else if (!$isunknown(code))
            expected_alert = next_alert(expected_alert, code, thr);
        check_alert(expected_alert);
        held_code = code;
    end

    int step_codes [0:9] = '{7, 1, 14, 0, 9, 15, 3, 12, 5, 10};

    // stimulus helpers; VDD moves 5 ns off the model's 10 ns grid, and
    // RST_N and forces 2 ns later, so that nothing races a clock edge or a
    // model update
    task automatic wait_us(input real microseconds);
        #(microseconds * 1000.0);
    endtask

    task automatic ramp(input real target, input real microseconds);
        real start;
        int  steps;
        start = vdd;
        steps = $rtoi(microseconds * 1000.0 / UPDATE_NS);
        for (int i = 1; i <= steps; i++) begin
            #(UPDATE_NS);
            set_vdd(start + (target - start) * i / steps);
        end
    endtask

    task automatic to_phase(input real offset_ns);
        real delay;
        delay = offset_ns - ($realtime - FIRST_EDGE_NS - PERIOD_NS * $floor(($realtime - FIRST_EDGE_NS) / PERIOD_NS));
        if (delay < 0.0)
            delay += PERIOD_NS;
        #(delay);
    endtask

    task automatic power_up(input real target);
        rst_n = 1'b0;
        ramp(POR_V, 10.0 * POR_V / target);
        #2 rst_n = 1'b1;
        #8;
        ramp(target, 10.0 * (target - POR_V) / target);
    endtask

    task automatic power_down;
        real start;
        start = vdd;
        ramp(POR_V, 10.0 * (start - POR_V) / start);
        #2 rst_n = 1'b0;
        #8;
        ramp(0.0, 10.0 * POR_V / start);
    endtask

    task automatic stop_clock;
        to_phase(300.0);
        clock_enable = 1'b0;
    endtask

    task automatic start_clock;
        to_phase(300.0);
        clock_enable = 1'b1;
    endtask

    task automatic pulse_reset(input real width_ns);
        to_phase(300.0);
        #2 rst_n = 1'b0;
        #(width_ns) rst_n = 1'b1;
        #8;
    endtask

    // Icarus refuses a force inside a task onto dut.therm and dut.refok,
    // variables driven by ports, so the forces go on the encoder inputs that
    // the ports join to them
    task pulse_refok(input real width_ns);
        to_phase(300.0);
        #2 force dut.encoder.REFOK = 1'b0;
        #(width_ns) release dut.encoder.REFOK;
        #8;
    endtask

    task force_therm(input logic [15:1] pattern, input int cycles);
        to_phase(300.0);
        #2;
        therm_pattern = pattern;
        therm_forced = 1'b1;
        force dut.encoder.THERM = therm_pattern;
        #8;
        #(cycles * PERIOD_NS);
    endtask

    task release_therm;
        to_phase(300.0);
        #2;
        release dut.encoder.THERM;
        therm_forced = 1'b0;
        #8;
    endtask

    // the hold-off after REFOK is sampled high again, with a few cycles of code
    task automatic requalify;
        wait_us(HOLDOFF_CYCLES + 6);
    endtask

    task automatic set_thr(input int value);
        to_phase(300.0);
        #2 thr = value;
        #8;
    endtask

    task automatic set_en(input logic level);
        to_phase(300.0);
        #2 en = level;
        #8;
    endtask

    // the core restarts from nothing, so REFOK rises its fitted delay after
    // EN, counted from 8 ns before the call
    task automatic expect_restart;
        wait_us(refok_delay_us - 0.5);
        check_refok(1'b0);
        if (clock_enable)
            check_ready(1'b0);
        wait_us(1.0);
        check_refok(1'b1);
        if (clock_enable) begin
            requalify();
            check_ready(1'b1);
        end
    endtask

    // power-down of 2 us or more, in which ALERT reads code 0
    task automatic power_down_for(input real microseconds);
        set_en(1'b0);
        wait_us(2.0);
        check_power_down();
        if (clock_enable) begin
            check_ready(1'b0);
            check_code(16'b1);
            check_alert(thr != 0);
        end
        wait_us(microseconds - 2.0);
        check_power_down();
        set_en(1'b1);
        expect_restart();
    endtask

    task automatic pulse_en(input real width_ns);
        to_phase(300.0);
        #2 en = 1'b0;
        #(width_ns - 1.0) check_power_down();
        #1 en = 1'b1;
        #8;
    endtask

    task automatic settle(input int value);
        set_vdd(level(value));
        wait_us(8.0);
    endtask

    task automatic expect_alert(input int value, input logic level);
        settle(value);
        check_alert(level);
    endtask

    initial begin
        if (!$value$plusargs("parameters=%s", parameter_file))
            $fatal(1, "bench: no +parameters=FILE given");
        read_parameters(parameter_file);

        scenario = "power-up to 1.3 V";
        atest = 0.0;
        tm = 1'b0;
        refout = 1'b0;
        rst_n = 1'b0;
        en = 1'b1;
        thr = 4'd1;
        expected_alert = 1'b0;
        expected_ready = 1'b0;
        clock_enable = 1'b1;
        therm_forced = 1'b0;
        qualified = 1'b0;
        reset_since_edge = 1'b1;
        held_code = 4'd0;
        previous_sample = 16'b1;
        edge_index = 0;
        qualifying_edge = 0;
        last_edge_ns = 0.0;
        checks = 0;
        failures = 0;
        set_vdd(0.0);
        #5;

        // power-up ramps from 0 V, with the power-on reset below 1.0 V
        power_up(1.30);
        wait_us(refok_delay_us + 5.0);
        check_ready(1'b0);
        check_alert(1'b1);
        wait_us(HOLDOFF_CYCLES + 15.0);
        check_refok(1'b1);
        check_ready(1'b1);
        check_alert(1'b1);
        power_down();
        wait_us(20.0);

        scenario = "power-up to 1.98 V";
        thr = 4'd14;
        power_up(1.98);
        wait_us(refok_delay_us + 5.0);
        check_refok(1'b1);
        check_ready(1'b0);
        check_alert(1'b1);
        requalify();
        check_ready(1'b1);
        check_alert(1'b0);

        // steps
        scenario = "steps between codes";
        set_thr(7);
        for (int i = 0; i < 10; i++) begin
            set_vdd(level(step_codes[i]));
            wait_us(8.0);
        end

        scenario = "steps beside each threshold";
        for (int k = 1; k <= 15; k++) begin
            set_vdd(threshold[k] + 0.003);
            wait_us(6.0);
            set_vdd(threshold[k] - 0.003);
            wait_us(6.0);
        end

        scenario = "slow ramps";
        set_thr(14);
        set_vdd(1.30);
        wait_us(8.0);
        ramp(1.98, 340.0);
        wait_us(8.0);
        ramp(1.30, 170.0);
        wait_us(8.0);

        // sags that keep REFOK high
        scenario = "sag below 1.36 V";
        set_thr(1);
        set_vdd(level(7));
        wait_us(8.0);
        ramp(sag_v, 2.0);
        wait_us(20.0);
        ramp(level(7), 2.0);
        wait_us(10.0);

        scenario = "sag to just above the REFOK trip";
        ramp(refok_fall_v + 0.02, 5.0);
        wait_us(20.0);
        check_refok(1'b1);
        ramp(level(12), 5.0);
        wait_us(10.0);

        // sags through the REFOK trip with RST_N high
        scenario = "sag to 0.9 V";
        ramp(1.98, 2.0);
        wait_us(10.0);
        ramp(0.90, 5.0);
        wait_us(30.0);
        check_refok(1'b0);
        check_ready(1'b0);
        check_alert(1'b1);
        ramp(1.98, 5.0);
        wait_us(refok_delay_us);
        requalify();

        scenario = "sag to just below the REFOK trip";
        set_vdd(level(8));
        wait_us(8.0);
        ramp(refok_fall_v - 0.02, 2.0);
        wait_us(10.0);
        check_refok(1'b0);
        ramp(level(8), 2.0);
        wait_us(refok_delay_us);
        requalify();

        // clock stopped and restarted
        scenario = "clock stopped";
        set_thr(9);
        stop_clock();
        wait_us(20.0);
        start_clock();
        wait_us(10.0);

        scenario = "clock stopped, step long before restart";
        stop_clock();
        wait_us(3.0);
        set_vdd(level(13));
        wait_us(17.0);
        start_clock();
        wait_us(10.0);

        scenario = "clock stopped, step just before restart";
        stop_clock();
        wait_us(15.0);
        set_vdd(level(3));
        wait_us(1.0);
        start_clock();
        wait_us(10.0);

        scenario = "clock stopped through a sag below 1.36 V";
        set_vdd(level(11));
        wait_us(8.0);
        stop_clock();
        ramp(sag_v, 2.0);
        wait_us(10.0);
        start_clock();
        wait_us(5.0);
        ramp(level(11), 2.0);
        wait_us(10.0);

        scenario = "clock stopped through a sag to 0.9 V";
        stop_clock();
        ramp(0.90, 5.0);
        wait_us(20.0);
        ramp(level(11), 5.0);
        wait_us(refok_delay_us + 10.0);
        check_refok(1'b1);
        start_clock();
        requalify();

        scenario = "clock restarted with REFOK low";
        stop_clock();
        ramp(refok_fall_v - 0.05, 2.0);
        wait_us(5.0);
        check_refok(1'b0);
        start_clock();
        wait_us(10.0);
        ramp(level(6), 2.0);
        wait_us(refok_delay_us);
        requalify();

        // REFOK pulled low on the encoder input only
        scenario = "REFOK forced low between edges";
        set_thr(10);
        set_vdd(level(9));
        wait_us(8.0);
        pulse_refok(200.0);
        requalify();

        scenario = "REFOK forced low over edges";
        pulse_refok(5000.0);
        requalify();

        scenario = "REFOK forced low with the clock stopped";
        stop_clock();
        wait_us(3.0);
        pulse_refok(2000.0);
        wait_us(3.0);
        start_clock();
        requalify();

        scenario = "REFOK forced low during the hold-off";
        pulse_refok(200.0);
        wait_us(20.0);
        pulse_refok(200.0);
        requalify();

        // reset pulses
        scenario = "reset pulse between edges";
        set_thr(11);
        set_vdd(level(10));
        wait_us(8.0);
        pulse_reset(300.0);
        requalify();

        scenario = "reset held over edges";
        pulse_reset(3000.0);
        requalify();

        scenario = "reset during the hold-off";
        pulse_reset(300.0);
        wait_us(30.0);
        pulse_reset(300.0);
        requalify();

        scenario = "reset with the clock stopped";
        stop_clock();
        wait_us(3.0);
        pulse_reset(300.0);
        wait_us(3.0);
        start_clock();
        requalify();

        // thermometer bubbles
        scenario = "bubbles";
        set_thr(8);
        set_vdd(level(7));
        wait_us(8.0);
        force_therm(15'b000_0000_0101_1111, 3);
        force_therm(15'b101_0101_0101_0101, 3);
        force_therm(15'b111_1111_1111_1110, 3);
        force_therm(15'b111_1111_1111_1111, 3);
        force_therm(15'b000_0000_1000_0000, 3);
        force_therm(15'b000_0000_0000_0000, 3);
        force_therm(15'b011_1111_1011_1111, 1);
        force_therm(15'b100_0000_0000_0001, 1);
        release_therm();
        wait_us(5.0);

        // alert threshold, with the code held in the middle of each step
        scenario = "THR 7";
        set_thr(7);
        expect_alert(9, 1'b0);
        expect_alert(7, 1'b0);
        expect_alert(6, 1'b1);
        expect_alert(7, 1'b1);
        expect_alert(8, 1'b0);
        expect_alert(7, 1'b0);
        expect_alert(0, 1'b1);
        expect_alert(15, 1'b0);

        scenario = "THR 1";
        set_thr(1);
        expect_alert(2, 1'b0);
        expect_alert(1, 1'b0);
        expect_alert(0, 1'b1);
        expect_alert(1, 1'b1);
        expect_alert(2, 1'b0);

        scenario = "THR 14";
        set_thr(14);
        expect_alert(15, 1'b0);
        expect_alert(14, 1'b0);
        expect_alert(13, 1'b1);
        expect_alert(14, 1'b1);
        expect_alert(15, 1'b0);

        scenario = "THR 15";
        set_thr(15);
        expect_alert(15, 1'b0);
        expect_alert(14, 1'b1);
        expect_alert(15, 1'b0);
        expect_alert(0, 1'b1);
        expect_alert(15, 1'b0);

        scenario = "THR 0";
        set_thr(5);
        expect_alert(0, 1'b1);
        set_thr(0);
        wait_us(3.0);
        check_alert(1'b0);
        expect_alert(15, 1'b0);
        expect_alert(1, 1'b0);
        expect_alert(0, 1'b0);

        // the controller moves THR with the code at 7
        scenario = "THR changed while running";
        settle(7);
        set_thr(3);
        wait_us(3.0);
        check_alert(1'b0);
        set_thr(10);
        wait_us(3.0);
        check_alert(1'b1);
        set_thr(8);
        wait_us(3.0);
        check_alert(1'b1);
        set_thr(7);
        wait_us(3.0);
        check_alert(1'b1);
        set_thr(6);
        wait_us(3.0);
        check_alert(1'b0);
        set_thr(7);
        wait_us(3.0);
        check_alert(1'b0);
        set_thr(0);
        wait_us(3.0);
        check_alert(1'b0);
        set_thr(15);
        wait_us(3.0);
        check_alert(1'b1);
        for (int value = 0; value <= 15; value++) begin
            set_thr(value);
            wait_us(1.0);
        end

        scenario = "THR changed with the clock stopped";
        set_thr(4);
        wait_us(3.0);
        stop_clock();
        set_thr(12);
        wait_us(3.0);
        check_alert(1'b0);
        start_clock();
        wait_us(3.0);
        check_alert(1'b1);

        // code 14 and 15 in turn at THR 15, which has no hysteresis
        scenario = "THR 15, code alternating between 14 and 15";
        set_thr(15);
        for (int i = 0; i < 8; i++) begin
            settle(15);
            check_alert(1'b0);
            settle(14);
            check_alert(1'b1);
        end

        scenario = "THR 15, VDD dithering at threshold 15";
        for (int i = 0; i < 20; i++) begin
            set_vdd(threshold[15] + (i % 2 == 0 ? 0.0015 : -0.0015));
            wait_us(1.0);
        end
        settle(15);

        scenario = "THR 15, thermometer alternating between 14 and 15 each cycle";
        for (int i = 0; i < 8; i++) begin
            force_therm(15'b011_1111_1111_1111, 1);
            force_therm(15'b111_1111_1111_1111, 1);
        end
        release_therm();
        wait_us(5.0);

        // power-down with the clock running
        scenario = "enable duty-cycled";
        set_thr(5);
        settle(9);
        for (int i = 0; i < 3; i++)
            power_down_for(100.0);
        check_alert(1'b0);

        scenario = "enable low for 2 us";
        power_down_for(2.0);

        scenario = "enable low for 20 us with THR 0";
        set_thr(0);
        power_down_for(20.0);

        scenario = "enable low for 200 ns between edges";
        set_thr(12);
        pulse_en(200.0);
        expect_restart();

        scenario = "enable low over one edge";
        pulse_en(1000.0);
        expect_restart();

        scenario = "enable low through a sag below 1.36 V";
        set_thr(3);
        set_en(1'b0);
        ramp(sag_v, 2.0);
        wait_us(20.0);
        check_power_down();
        ramp(level(9), 2.0);
        wait_us(5.0);
        set_en(1'b1);
        expect_restart();

        scenario = "enable low during the hold-off";
        power_down_for(10.0);
        set_en(1'b0);
        wait_us(20.0);
        check_ready(1'b0);
        set_en(1'b1);
        expect_restart();

        // REFOK held high on the encoder input, so EN alone must clear the
        // hold-off, and the release meets the core still restarting
        scenario = "enable low on the encoder alone";
        set_thr(9);
        to_phase(300.0);
        force dut.encoder.REFOK = 1'b1;
        #2 en = 1'b0;
        #200 en = 1'b1;
        wait_us(5.0);
        to_phase(300.0);
        #2 en = 1'b0;
        #2000 en = 1'b1;
        wait_us(5.0);
        to_phase(300.0);
        #2 release dut.encoder.REFOK;
        #8;
        wait_us(refok_delay_us);
        requalify();

        scenario = "reset during a power-down";
        set_en(1'b0);
        wait_us(5.0);
        pulse_reset(300.0);
        wait_us(5.0);
        set_en(1'b1);
        expect_restart();

        // power-down with the clock stopped
        scenario = "enable low with the clock stopped";
        set_thr(6);
        settle(10);
        stop_clock();
        wait_us(3.0);
        power_down_for(30.0);
        wait_us(10.0);
        start_clock();
        wait_us(1.5);
        check_ready(1'b0);
        check_alert(1'b1);
        requalify();
        check_ready(1'b1);

        scenario = "enable low for 2 us with the clock stopped";
        stop_clock();
        pulse_en(2000.0);
        wait_us(refok_delay_us + 5.0);
        start_clock();
        requalify();

        scenario = "clock restarted with enable low";
        stop_clock();
        set_en(1'b0);
        wait_us(10.0);
        start_clock();
        wait_us(10.0);
        check_ready(1'b0);
        set_en(1'b1);
        expect_restart();

        scenario = "clock stopped during a power-down";
        set_en(1'b0);
        wait_us(5.0);
        stop_clock();
        wait_us(10.0);
        set_en(1'b1);
        expect_restart();
        wait_us(5.0);
        start_clock();
        requalify();

        // power-up with the monitor disabled, then enabled
        scenario = "power-up with enable low";
        power_down();
        wait_us(20.0);
        set_en(1'b0);
        set_thr(2);
        power_up(1.82);
        wait_us(refok_delay_us + 10.0);
        check_power_down();
        check_ready(1'b0);
        check_alert(1'b1);
        set_en(1'b1);
        expect_restart();

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
