// sr16_ha_1 half adder

`timescale 1ns / 1ps

`celldefine
module sr16_ha_1 (
    input  A,
    input  B,
`ifdef USE_POWER_PINS
    inout  VGND,
    inout  VNB,
    inout  VPB,
    inout  VPWR,
`endif
    output COUT,
    output SUM
);

    assign COUT = A & B;
    assign SUM = A ^ B;

endmodule
`endcelldefine
