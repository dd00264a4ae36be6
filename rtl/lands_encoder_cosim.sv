`timescale 1ns / 1ns

// d_cosim maps the first node of each instance list to the top bit, so a
// deck lists din from THR3 down to CLK and dout from READY down to CODE0
module lands_encoder_cosim (
    input  wire [22:0] din,
    output wire [5:0]  dout
);

    lands_encoder encoder (
        .CLK   (din[0]),
        .RST_N (din[1]),
        .REFOK (din[2]),
        .THERM (din[17:3]),
        .EN    (din[18]),
        .THR   (din[22:19]),
        .CODE  (dout[3:0]),
        .ALERT (dout[4]),
        .READY (dout[5])
    );

endmodule
