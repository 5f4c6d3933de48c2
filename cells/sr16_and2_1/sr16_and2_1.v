// sr16_and2_1 2-input AND

`timescale 1ns / 1ps

`celldefine
module sr16_and2_1 (
    input  A,
    input  B,
`ifdef USE_POWER_PINS
    inout  VGND,
    inout  VNB,
    inout  VPB,
    inout  VPWR,
`endif
    output X
);

    assign X = A & B;

endmodule
`endcelldefine
