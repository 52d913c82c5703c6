// ----------------------------------------------------------------------------
// inverters16.v    line of sixteen inverters for synthesis
// ----------------------------------------------------------------------------

module inverters16 (
    input  a,
    output y
);

  wire [16:0] node;

  assign node[0] = a;

  genvar i;
  generate
    for (i = 0; i < 16; i = i + 1) begin : line
      assign node[i + 1] = ~node[i];
    end
  endgenerate

  assign y = node[16];

endmodule
