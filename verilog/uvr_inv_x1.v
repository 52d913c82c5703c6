// ----------------------------------------------------------------------------
// uvr_inv_x1.v    functional model of the hardened inverter
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps
`celldefine
module uvr_inv_x1 (A, Y);
  input  A;
  output Y;

  not (Y, A);
endmodule
`endcelldefine
