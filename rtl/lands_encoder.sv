`timescale 1ns / 1ns

module lands_encoder #(
    parameter int HOLD_CYCLES = 48
) (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        REFOK,
    input  logic [15:1] THERM,
    output logic [3:0]  CODE
);

    localparam int HOLD_BITS = $clog2(HOLD_CYCLES + 1);

    logic [15:1]          therm_sample;
    logic                 refok_sample;
    logic [HOLD_BITS-1:0] hold;
    logic                 ready;
    logic                 refok_clear_n;
    logic [3:0]           ones;

    // One sampling flop is enough at 1 MHz: it has about a microsecond to
    // resolve, and a second stage would add a cycle to the sag latency.
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N)
            therm_sample <= '0;
        else
            therm_sample <= THERM;
    end

    // REFOK low clears the hold-off at once, so that a drop-out while CLK is
    // stopped still restarts the count. The clear is released through the
    // sampling flop, and the count only moves once that flop reads high.
    assign refok_clear_n = RST_N & REFOK;

    always_ff @(posedge CLK or negedge refok_clear_n) begin
        if (!refok_clear_n)
            refok_sample <= 1'b0;
        else
            refok_sample <= 1'b1;
    end

    // hold-off after REFOK rises
    always_ff @(posedge CLK or negedge refok_clear_n) begin
        if (!refok_clear_n)
            hold <= '0;
        else if (refok_sample && hold != HOLD_BITS'(HOLD_CYCLES))
            hold <= hold + 1'b1;
    end

    assign ready = refok_sample && hold == HOLD_BITS'(HOLD_CYCLES);

    // a ones count absorbs any bubble in the thermometer
    always_comb begin
        ones = 4'd0;
        for (int k = 1; k <= 15; k++)
            ones = ones + 4'(therm_sample[k]);
    end

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N)
            CODE <= 4'd0;
        else
            CODE <= ready ? ones : 4'd0;
    end

endmodule
