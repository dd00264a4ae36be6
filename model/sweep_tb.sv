`timescale 1ns / 1ps

// The transistor comparison's supply sweep, applied to the model
module lands_sweep_tb;

    real  vdd = 0.0;
    real  atest_drive;
    logic clk = 1'b0;
    logic [3:0] code;
    logic alert;
    logic ready;
    string output_file;
    int   handle;

    lands dut (
        .VDD         (vdd),
        .ATEST       (0.0),
        .CLK         (clk),
        .RST_N       (1'b1),
        .EN          (1'b1),
        .TM          (1'b0),
        .REFOUT      (1'b0),
        .THR         (4'd0),
        .CODE        (code),
        .ALERT       (alert),
        .READY       (ready),
        .ATEST_DRIVE (atest_drive)
    );

    // breakpoints in us and V, as in the transistor deck
    function automatic real supply(input real time_us);
        if (time_us < 10.0)
            return 1.3 * time_us / 10.0;
        if (time_us < 150.0)
            return 1.3;
        if (time_us < 830.0)
            return 1.3 + 0.68 * (time_us - 150.0) / 680.0;
        if (time_us < 1510.0)
            return 1.98 - 0.68 * (time_us - 830.0) / 680.0;
        return 1.3;
    endfunction

    // rising edges at 0.5 us and every 1 us after
    initial begin
        #500;
        forever begin
            clk = 1'b1;
            #500 clk = 1'b0;
            #500;
        end
    end

    always #10 vdd = supply($realtime / 1000.0);

    initial begin
        if (!$value$plusargs("out=%s", output_file))
            $fatal(1, "sweep: no +out=FILE given");
        handle = $fopen(output_file, "w");
        if (handle == 0)
            $fatal(1, "sweep: cannot write %s", output_file);
        $fwrite(handle, "time vdd refok code");
        for (int k = 1; k <= 15; k++)
            $fwrite(handle, " therm%0d", k);
        $fwrite(handle, "\n");

        #140000;
        while ($realtime <= 1510000.0) begin
            $fwrite(handle, "%.4e %.6f %.6f %0d", $realtime * 1e-9, vdd, dut.refok * vdd, code);
            for (int k = 1; k <= 15; k++)
                $fwrite(handle, " %.6f", dut.therm[k] * vdd);
            $fwrite(handle, "\n");
            #100;
        end
        $fclose(handle);
        $finish;
    end

endmodule
