// sr16_mix_1 test cell: an and-or-invert and an exclusive or

`timescale 1ns / 1ps

`celldefine
module sr16_mix_1 (
    input  A,
    input  B,
    input  C,
`ifdef USE_POWER_PINS
    inout  VGND,
    inout  VNB,
    inout  VPB,
    inout  VPWR,
`endif
    output X,
    output Y
);

    wire either;

    assign either = B | C;
    assign Y = ~(A & either);
    assign X = A ^ B;

endmodule
`endcelldefine
