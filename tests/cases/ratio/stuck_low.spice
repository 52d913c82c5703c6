* stuck_low.spice    stand-in whose output never leaves VSS
* ----------------------------------------------------------------------------
.subckt uvr_clkbuf_x16 A X VDD VSS
Rx X VSS 1k
.ends uvr_clkbuf_x16
