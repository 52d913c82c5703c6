/* without_cell.lib    committed-style Liberty without the flip-flop */
library (uvring_typ_1p20V_25C) {
  time_unit : "1ns";
  cell (uvr_inv_x1) {
    area : 5.4432;
    pin (A) {
      direction : "input";
    }
    pin (Y) {
      direction : "output";
      function : "!A";
    }
  }
}
