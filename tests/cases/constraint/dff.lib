/* dff.lib    test case of the constraint search's starting values */
library (constraint_case) {
  time_unit : "1ns";
  lu_table_template (constraint_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.01, 0.1");
    index_2 ("0.01, 0.1");
  }
  cell (stand_in_dff) {
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          values ( \
            "0.050, 0.060", \
            "0.070, 0.080");
        }
        fall_constraint (constraint_2x2) {
          values ( \
            "0.055, 0.065", \
            "0.075, 0.085");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          values ( \
            "-0.020, -0.010", \
            "0.000, 0.010");
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (constraint_2x2) {
          values ( \
            "0.100, 0.110", \
            "0.120, 0.130");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
  }
  cell (garbled_dff) {
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          values ( \
            "0.050, abc", \
            "0.070");
        }
      }
    }
  }
}
