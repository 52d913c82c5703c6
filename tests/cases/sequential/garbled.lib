/* garbled.lib    committed-style Liberty with a garbled setup table */
library (uvring_typ_1p20V_25C) {
  time_unit : "1ns";
  cell (uvr_dff_x1) {
    pin (D) {
      direction : "input";
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_4x4) {
          values ( \
            "0.105, O.06, 0.03, 0.001", \
            "0.25, 0.2, 0.16" \
          );
        }
      }
    }
  }
}
