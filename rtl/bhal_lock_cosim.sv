// -----------------------------------------------------------------------------
// bhal_lock_cosim.sv  lock controller on d_cosim's two vectors
// -----------------------------------------------------------------------------

// Without a timescale every event falls at time zero under d_cosim.
`timescale 1ns/1ps

// din  = {CLK, RSTN, LOCK, TRIM[3:0], COMP}
// dout = {CODE[7:0], HOLD, FLIP, STROBE, LOCKED}
module bhal_lock_cosim (
    input  [7:0]  din,
    output [11:0] dout
);

    bhal_lock lock (
        .CLK    (din[7]),
        .RSTN   (din[6]),
        .LOCK   (din[5]),
        .TRIM   (din[4:1]),
        .COMP   (din[0]),
        .CODE   (dout[11:4]),
        .HOLD   (dout[3]),
        .FLIP   (dout[2]),
        .STROBE (dout[1]),
        .LOCKED (dout[0])
    );

endmodule
