/* truncated.lib    committed-style Liberty cut short in the flip-flop */
library (uvring_typ_1p20V_25C) {
  time_unit : "1ns";
  cell (uvr_dff_x1) {
    pin (D) {
      direction : "input";
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
