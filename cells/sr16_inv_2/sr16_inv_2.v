// sr16_inv_2 inverter

`timescale 1ns / 1ps

`celldefine
module sr16_inv_2 (
    input  A,
`ifdef USE_POWER_PINS
    inout  VGND,
    inout  VNB,
    inout  VPB,
    inout  VPWR,
`endif
    output Y
);

    assign Y = ~A;

endmodule
`endcelldefine
