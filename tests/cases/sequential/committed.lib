/* committed.lib    committed-style Liberty holding the flip-flop's constraints */
library (uvring_typ_1p20V_25C) {
  time_unit : "1ns";
  lu_table_template (constraint_4x4) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
    index_2 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  lu_table_template (pulse_4) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  cell (uvr_dff_x1) {
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.085, 0.87, 2.11, 4.19" \
          );
        }
        fall_constraint (pulse_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.25, 0.9, 2.15, 4.2" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.155, 0.11, 0.07, 0.03", \
            "0.25, 0.2, 0.16, 0.12", \
            "0.38, 0.33, 0.29, 0.25", \
            "0.52, 0.47, 0.43, 0.39" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.225, 0.18, 0.14, 0.1", \
            "0.36, 0.31, 0.27, 0.23", \
            "0.51, 0.46, 0.42, 0.38", \
            "0.67, 0.62, 0.58, 0.54" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.025, 0.01, 0.04, 0.08", \
            "-0.17, -0.13, -0.1, -0.06", \
            "-0.26, -0.22, -0.19, -0.15", \
            "-0.33, -0.31, -0.29, -0.25" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.195, -0.15, -0.11, -0.07", \
            "-0.3, -0.25, -0.21, -0.17", \
            "-0.42, -0.37, -0.33, -0.29", \
            "-0.55, -0.5, -0.46, -0.42" \
          );
        }
      }
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
    }
  }
}
