* stuck_high.spice    stand-in flip-flop whose Q a source holds high
* ----------------------------------------------------------------------------
.subckt stuck_high D CLK Q VDD VSS
rdata D VSS 1meg
rclock CLK VSS 1meg
vstuck Q VSS 1.2
.ends stuck_high
