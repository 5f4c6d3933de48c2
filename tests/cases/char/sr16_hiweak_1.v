// sr16_hiweak_1 test cell: a tie-high output on a divider

module sr16_hiweak_1 (
`ifdef USE_POWER_PINS
    inout  VGND,
    inout  VNB,
    inout  VPB,
    inout  VPWR,
`endif
    output HI
);

    assign HI = 1'b1;

endmodule
