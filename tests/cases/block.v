// ----------------------------------------------------------------------------
// block.v    test block of the uvring row cells
// ----------------------------------------------------------------------------

module uvring_block (
    input  clock,
    input  shift_in,
    output inverter_x1_out,
    output inverter_x8_out,
    output buffer_x4_out,
    output mixed_out,
    output tied_out,
    output tied_buffer_out,
    output inverter_x2_out,
    output inverter_x4_out,
    output buffer_x2_out,
    output buffer_x8_out,
    output buffer_x16_out,
    output tied_low_out,
    output inverted_clock_out,
    output gate_out,
    output shift_out
);

  wire clock_trunk;
  wire clock_left;
  wire clock_right;
  wire inverter_x1_node_1;
  wire inverter_x1_node_2;
  wire inverter_x1_node_3;
  wire inverter_x1_node_4;
  wire inverter_x1_node_5;
  wire inverter_x1_node_6;
  wire inverter_x1_node_7;
  wire inverter_x8_node_1;
  wire inverter_x8_node_2;
  wire inverter_x8_node_3;
  wire buffer_x4_node_1;
  wire buffer_x4_node_2;
  wire buffer_x4_node_3;
  wire mixed_node_1;
  wire mixed_node_2;
  wire mixed_node_3;
  wire tied_node_0;
  wire tied_node_1;
  wire tied_buffer_node_0;
  wire inverter_x2_node_1;
  wire inverter_x2_node_2;
  wire inverter_x2_node_3;
  wire inverter_x4_node_1;
  wire inverter_x4_node_2;
  wire inverter_x4_node_3;
  wire buffer_x2_node_1;
  wire buffer_x2_node_2;
  wire buffer_x8_node_1;
  wire buffer_x16_node_1;
  wire clock_leaf;
  wire clock_inverted;
  wire tied_low_node_0;
  wire tied_low_node_1;
  wire inverted_clock_node_1;
  wire gate_node_1;
  wire gate_node_2;
  wire gate_node_3;
  wire shift_node_1;
  wire shift_node_2;
  wire shift_node_3;
  wire shift_node_4;
  wire shift_node_5;

  // Clock tree
  uvr_clkbuf_x16 clock_root         (.A(clock), .X(clock_trunk));
  uvr_clkbuf_x8  clock_branch_left  (.A(clock_trunk), .X(clock_left));
  uvr_clkbuf_x8  clock_branch_right (.A(clock_trunk), .X(clock_right));
  uvr_clkbuf_x4  clock_leaf_left    (.A(clock_left), .X(clock_leaf));
  uvr_clkinv_x8  clock_inverter     (.A(clock_trunk), .Y(clock_inverted));

  // Chains on the clock tree
  uvr_inv_x1     inverter_x1_0      (.A(clock_left), .Y(inverter_x1_node_1));
  uvr_inv_x1     inverter_x1_1      (.A(inverter_x1_node_1), .Y(inverter_x1_node_2));
  uvr_inv_x1     inverter_x1_2      (.A(inverter_x1_node_2), .Y(inverter_x1_node_3));
  uvr_inv_x1     inverter_x1_3      (.A(inverter_x1_node_3), .Y(inverter_x1_node_4));
  uvr_inv_x1     inverter_x1_4      (.A(inverter_x1_node_4), .Y(inverter_x1_node_5));
  uvr_inv_x1     inverter_x1_5      (.A(inverter_x1_node_5), .Y(inverter_x1_node_6));
  uvr_inv_x1     inverter_x1_6      (.A(inverter_x1_node_6), .Y(inverter_x1_node_7));
  uvr_inv_x1     inverter_x1_7      (.A(inverter_x1_node_7), .Y(inverter_x1_out));
  uvr_inv_x8     inverter_x8_0      (.A(clock_left), .Y(inverter_x8_node_1));
  uvr_inv_x8     inverter_x8_1      (.A(inverter_x8_node_1), .Y(inverter_x8_node_2));
  uvr_inv_x8     inverter_x8_2      (.A(inverter_x8_node_2), .Y(inverter_x8_node_3));
  uvr_inv_x8     inverter_x8_3      (.A(inverter_x8_node_3), .Y(inverter_x8_out));
  uvr_buf_x4     buffer_x4_0        (.A(clock_right), .X(buffer_x4_node_1));
  uvr_buf_x4     buffer_x4_1        (.A(buffer_x4_node_1), .X(buffer_x4_node_2));
  uvr_buf_x4     buffer_x4_2        (.A(buffer_x4_node_2), .X(buffer_x4_node_3));
  uvr_buf_x4     buffer_x4_3        (.A(buffer_x4_node_3), .X(buffer_x4_out));
  uvr_inv_x1     mixed_0            (.A(clock_right), .Y(mixed_node_1));
  uvr_inv_x8     mixed_1            (.A(mixed_node_1), .Y(mixed_node_2));
  uvr_buf_x4     mixed_2            (.A(mixed_node_2), .X(mixed_node_3));
  uvr_inv_x1     mixed_3            (.A(mixed_node_3), .Y(mixed_out));
  uvr_inv_x2     inverter_x2_0      (.A(clock_leaf), .Y(inverter_x2_node_1));
  uvr_inv_x2     inverter_x2_1      (.A(inverter_x2_node_1), .Y(inverter_x2_node_2));
  uvr_inv_x2     inverter_x2_2      (.A(inverter_x2_node_2), .Y(inverter_x2_node_3));
  uvr_inv_x2     inverter_x2_3      (.A(inverter_x2_node_3), .Y(inverter_x2_out));
  uvr_inv_x4     inverter_x4_0      (.A(clock_leaf), .Y(inverter_x4_node_1));
  uvr_inv_x4     inverter_x4_1      (.A(inverter_x4_node_1), .Y(inverter_x4_node_2));
  uvr_inv_x4     inverter_x4_2      (.A(inverter_x4_node_2), .Y(inverter_x4_node_3));
  uvr_inv_x4     inverter_x4_3      (.A(inverter_x4_node_3), .Y(inverter_x4_out));
  uvr_buf_x2     buffer_x2_0        (.A(clock_right), .X(buffer_x2_node_1));
  uvr_buf_x2     buffer_x2_1        (.A(buffer_x2_node_1), .X(buffer_x2_node_2));
  uvr_buf_x2     buffer_x2_2        (.A(buffer_x2_node_2), .X(buffer_x2_out));
  uvr_buf_x8     buffer_x8_0        (.A(clock_right), .X(buffer_x8_node_1));
  uvr_buf_x8     buffer_x8_1        (.A(buffer_x8_node_1), .X(buffer_x8_out));
  uvr_buf_x16    buffer_x16_0       (.A(clock_left), .X(buffer_x16_node_1));
  uvr_buf_x16    buffer_x16_1       (.A(buffer_x16_node_1), .X(buffer_x16_out));
  uvr_inv_x1     inverted_clock_0   (.A(clock_inverted), .Y(inverted_clock_node_1));
  uvr_inv_x1     inverted_clock_1   (.A(inverted_clock_node_1), .Y(inverted_clock_out));

  // Chains held by tie cells
  uvr_tiehi      tie_high_0         (.HI(tied_node_0));
  uvr_inv_x1     tied_0             (.A(tied_node_0), .Y(tied_node_1));
  uvr_inv_x1     tied_1             (.A(tied_node_1), .Y(tied_out));
  uvr_tiehi      tie_high_1         (.HI(tied_buffer_node_0));
  uvr_buf_x4     tied_buffer_0      (.A(tied_buffer_node_0), .X(tied_buffer_out));
  uvr_tielo      tie_low_0          (.LO(tied_low_node_0));
  uvr_inv_x1     tied_low_0         (.A(tied_low_node_0), .Y(tied_low_node_1));
  uvr_inv_x1     tied_low_1         (.A(tied_low_node_1), .Y(tied_low_out));

  // Two-input gates
  uvr_nand2_x1   gate_nand2_x1      (.A(inverter_x2_node_1), .B(inverter_x4_node_1), .Y(gate_node_1));
  uvr_nor2_x1    gate_nor2_x1       (.A(gate_node_1), .B(buffer_x2_node_1), .Y(gate_node_2));
  uvr_nand2_x2   gate_nand2_x2      (.A(gate_node_2), .B(buffer_x8_node_1), .Y(gate_node_3));
  uvr_nor2_x2    gate_nor2_x2       (.A(gate_node_3), .B(mixed_node_1), .Y(gate_out));

  // Shift register on the leaves of the tree
  uvr_dff_x1     shift_0            (.CLK(clock_leaf), .D(shift_in), .Q(shift_node_1));
  uvr_dff_x1     shift_1            (.CLK(clock_leaf), .D(shift_node_1), .Q(shift_node_2));
  uvr_dff_x1     shift_2            (.CLK(clock_right), .D(shift_node_2), .Q(shift_node_3));
  uvr_dff_x1     shift_3            (.CLK(clock_right), .D(shift_node_3), .Q(shift_node_4));
  uvr_dff_x1     shift_4            (.CLK(clock_left), .D(shift_node_4), .Q(shift_node_5));
  uvr_dff_x1     shift_5            (.CLK(clock_left), .D(shift_node_5), .Q(shift_out));

endmodule
