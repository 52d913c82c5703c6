/* garbled.lib    a Liberty file cut off inside a pin */
library (garbled) {
  delay_model : table_lookup;
  time_unit : "1ns";
  cell (uvr_inv_x1) {
    area : 13.104;
    pin (A) {
      direction : input;
      capacitance : 0.0021
