* fall_slower.spice    stand-in whose output rises 260 ps and falls 300 ps after the input
* ----------------------------------------------------------------------------
* the bench's input crosses half VDD at 0.4745 ns and 2.8035 ns; each output edge
* is a 20 ps ramp centred on its delay, so its half-VDD crossing is exact
.subckt uvr_clkbuf_x16 A X VDD VSS
Vx X VSS pwl(0 0 0.7245n 0 0.7445n 1.2 3.0935n 1.2 3.1135n 0)
.ends uvr_clkbuf_x16
