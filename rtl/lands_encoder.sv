`timescale 1ns / 1ns

module lands_encoder (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        REFOK,
    input  logic [15:1] THERM,
    output logic [3:0]  CODE
);

    logic [15:1] therm_meta, therm_sync;
    logic        refok_meta, refok_sync;
    logic [3:0]  ones;

    // two-flop synchronisers
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            therm_meta <= '0;
            therm_sync <= '0;
            refok_meta <= 1'b0;
            refok_sync <= 1'b0;
        end else begin
            therm_meta <= THERM;
            therm_sync <= therm_meta;
            refok_meta <= REFOK;
            refok_sync <= refok_meta;
        end
    end

    // a ones count absorbs any bubble in the thermometer
    always_comb begin
        ones = 4'd0;
        for (int k = 1; k <= 15; k++)
            ones = ones + 4'(therm_sync[k]);
    end

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N)
            CODE <= 4'd0;
        else
            CODE <= refok_sync ? ones : 4'd0;
    end

endmodule
