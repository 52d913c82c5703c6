/* kit_mixed.lib    kit-style Liberty whose setup and hold grids differ */
library (sg13g2_stdcell_typ_1p20V_25C) {
  time_unit : "1ns";
  lu_table_template (CONSTRAINT_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 2.5074");
    index_2 ("0.0186, 2.5074");
  }
  lu_table_template (mpw_CONSTRAINT_2) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 2.5074");
  }
  cell (sg13g2_dfrbp_1) {
    pin (CLK) {
      clock : true;
      direction : "input";
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_2) {
          values ("0.11, 4.1");
        }
        fall_constraint (mpw_CONSTRAINT_2) {
          values ("0.13, 4.1");
        }
      }
    }
    pin (D) {
      direction : "input";
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_2x2) {
          index_1 ("0.0186, 1.263");
          values ("-0.05, 0.06", "-0.33, -0.25");
        }
        fall_constraint (CONSTRAINT_2x2) {
          index_1 ("0.0186, 1.263");
          values ("-0.03, 0.2", "-0.41, -0.24");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_2x2) {
          values ("0.11, -0.03", "0.51, 0.3");
        }
        fall_constraint (CONSTRAINT_2x2) {
          values ("0.11, -0.16", "0.6, 0.33");
        }
      }
    }
  }
}
