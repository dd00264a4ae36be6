`timescale 1ns / 1ns

module lands_encoder #(
    parameter int HOLD_CYCLES = 48
) (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        EN,
    input  logic        REFOK,
    input  logic [15:1] THERM,
    input  logic [3:0]  THR,
    output logic [3:0]  CODE,
    output logic        ALERT,
    output logic        READY
);

    localparam int HOLD_BITS = $clog2(HOLD_CYCLES + 1);

    logic [15:1]          therm_sample;
    logic                 refok_sample;
    logic [HOLD_BITS-1:0] hold;
    logic                 settled;
    logic                 refok_clear_n;
    logic [3:0]           ones;
    logic [3:0]           next_code;
    logic                 next_alert;

    // one sampling flop, because at 1 MHz it has about a microsecond to
    // resolve and a second stage would add a cycle to the sag latency
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N)
            therm_sample <= '0;
        else
            therm_sample <= THERM;
    end

    // REFOK or EN low clears the hold-off without a clock, so a drop-out or
    // a power-down while CLK is stopped still restarts the count
    assign refok_clear_n = RST_N & REFOK & EN;

    always_ff @(posedge CLK or negedge refok_clear_n) begin
        if (!refok_clear_n)
            refok_sample <= 1'b0;
        else
            refok_sample <= 1'b1;
    end

    // hold-off
    always_ff @(posedge CLK or negedge refok_clear_n) begin
        if (!refok_clear_n)
            hold <= '0;
        else if (refok_sample && hold != HOLD_BITS'(HOLD_CYCLES))
            hold <= hold + 1'b1;
    end

    assign settled = refok_sample && hold == HOLD_BITS'(HOLD_CYCLES);

    // a ones count absorbs any bubble in the thermometer
    always_comb begin
        ones = 4'd0;
        for (int k = 1; k <= 15; k++)
            ones = ones + 4'(therm_sample[k]);
    end

    assign next_code = settled ? ones : 4'd0;

    // alert with one code of hysteresis, except at THR = 15, where no code
    // lies above the threshold and code 15 clears it
    always_comb begin
        if (THR == 4'd0)
            next_alert = 1'b0;
        else if (next_code < THR)
            next_alert = 1'b1;
        else if (next_code > THR || next_code == 4'd15)
            next_alert = 1'b0;
        else
            next_alert = ALERT;
    end

    // outputs
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            CODE  <= 4'd0;
            ALERT <= 1'b0;
            READY <= 1'b0;
        end else begin
            CODE  <= next_code;
            ALERT <= next_alert;
            READY <= settled;
        end
    end

endmodule
