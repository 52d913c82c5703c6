// ----------------------------------------------------------------------------
// register_reset.v    one D flip-flop with an asynchronous reset
// ----------------------------------------------------------------------------

module register_reset (
    input      clock,
    input      reset_n,
    input      d,
    output reg q
);

  always @(posedge clock or negedge reset_n)
    if (!reset_n)
      q <= 1'b0;
    else
      q <= d;

endmodule
