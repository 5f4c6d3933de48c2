// sr16_fill_4 filler

`timescale 1ns / 1ps

`celldefine
module sr16_fill_4 (
`ifdef USE_POWER_PINS
    inout VGND,
    inout VNB,
    inout VPB,
    inout VPWR
`endif
);
endmodule
`endcelldefine
