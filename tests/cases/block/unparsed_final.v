// ----------------------------------------------------------------------------
// unparsed_final.v    a final netlist with a statement of no known form
// ----------------------------------------------------------------------------
module uvring_block (clock,
    tied_out);
 input clock;
 output tied_out;

 wire tied_node_0;

 uvr_tiehi tie_high_0 (.HI(tied_node_0));
 uvr_inv_x1 tied_0 .A(tied_node_0) .Y(tied_out);
endmodule
