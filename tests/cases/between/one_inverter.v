// one_inverter.v    one uvr_inv_x1 between two ports, for the OpenSTA reading of a table
module top (a, y);
  input a;
  output y;
  uvr_inv_x1 u1 (.A(a), .Y(y));
endmodule
