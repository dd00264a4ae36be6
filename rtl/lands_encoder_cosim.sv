`timescale 1ns / 1ns

// d_cosim maps the first node of each instance list to the top bit, so a
// deck lists din from THERM15 down to CLK and dout from CODE3 down to CODE0
module lands_encoder_cosim (
    input  wire [17:0] din,
    output wire [3:0]  dout
);

    lands_encoder encoder (
        .CLK   (din[0]),
        .RST_N (din[1]),
        .REFOK (din[2]),
        .THERM (din[17:3]),
        .CODE  (dout)
    );

endmodule
