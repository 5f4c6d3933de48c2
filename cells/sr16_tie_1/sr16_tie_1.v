// sr16_tie_1 tie-high and tie-low

`timescale 1ns / 1ps

`celldefine
module sr16_tie_1 (
`ifdef USE_POWER_PINS
    inout  VGND,
    inout  VNB,
    inout  VPB,
    inout  VPWR,
`endif
    output HI,
    output LO
);

    assign HI = 1'b1;
    assign LO = 1'b0;

endmodule
`endcelldefine
