// One inverter with a missing semicolon and comma
module tiny (a, y);
  input a
  output y;

  sr16_inv_2 inverter (.A(a) .Y(y));
endmodule
