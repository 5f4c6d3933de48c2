// sr16_tap_1 well tap

`timescale 1ns / 1ps

`celldefine
module sr16_tap_1 (
`ifdef USE_POWER_PINS
    inout VGND,
    inout VPWR
`endif
);
endmodule
`endcelldefine
