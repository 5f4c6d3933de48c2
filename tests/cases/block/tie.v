// One inverter and a tie cell driving two output ports
module tie (a, y, one, zero);
  input a;
  output y;
  output one;
  output zero;

  sr16_inv_2 inverter (.A(a), .Y(y));
  sr16_tie_1 constant (.HI(one), .LO(zero));
endmodule
