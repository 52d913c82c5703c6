/* garbled_index.lib    small.lib with a value of the index_1 of cell_fall garbled, for the tests of uvring.between */
library (small) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  lu_table_template (delay_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.3");
    index_2 ("0.001, 0.011, 0.031");
  }
  cell (uvr_inv_x1) {
    pin (A) {
      direction : "input";
      capacitance : 0.003;
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x3) {
          values ("0.1, 0.2, 0.4", "0.3, 0.4, 0.6");
        }
        cell_fall (delay_2x3) {
          index_1 ("0.1, 0.5q");
          index_2 ("0.001, 0.021, 0.031");
          values ("0.1, 0.2, 0.4", "0.3, 0.4, 0.6");
        }
        rise_transition (delay_2x3) {
          values ("0.05, 0.15, 0.35", "0.15, 0.25, 0.45");
        }
        fall_transition (delay_2x3) {
          values ("0.05, 0.15, 0.35", "0.15, 0.25, 0.45");
        }
      }
    }
  }
}
