* slow_slave.spice    stand-in flip-flop whose slave charges through a resistor
* ----------------------------------------------------------------------------
* The switches turn at 0.6 V, half of a 1.2 V supply, so the stand-in runs at 1.2 V only.
.subckt slow_slave D CLK Q VDD VSS
.model track_low sw vt=-0.6 vh=0 ron=1 roff=1e12
.model track_high sw vt=0.6 vh=0 ron=5k roff=1e12

* master, tracking while CLK is low
esampled sampled VSS D VSS 1
smaster sampled master VSS CLK track_low
cmaster master VSS 1f
emaster held VSS master VSS 1

* slave, tracking through 5 kohm into 10 fF while CLK is high
sslave held Q CLK VSS track_high
cslave Q VSS 10f
.ends slow_slave
