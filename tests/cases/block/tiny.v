// One inverter between two ports
module tiny (a, y);
  input a;
  output y;

  sr16_inv_2 inverter (.A(a), .Y(y));
endmodule
