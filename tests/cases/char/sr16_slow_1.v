// sr16_slow_1 test cell: a buffer behind a 1 ns time constant

module sr16_slow_1 (
    input  A,
`ifdef USE_POWER_PINS
    inout  VGND,
    inout  VNB,
    inout  VPB,
    inout  VPWR,
`endif
    output Y
);

    assign Y = A;

endmodule
