// ----------------------------------------------------------------------------
// register.v    one D flip-flop on the rising clock edge
// ----------------------------------------------------------------------------

module register (
    input      clock,
    input      d,
    output reg q
);

  always @(posedge clock)
    q <= d;

endmodule
