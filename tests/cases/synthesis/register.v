// ----------------------------------------------------------------------------
// register.v    one D flip-flop, which the library cannot map
// ----------------------------------------------------------------------------

module register (
    input      clock,
    input      d,
    output reg q
);

  always @(posedge clock)
    q <= d;

endmodule
