* open_data.spice    stand-in flip-flop whose D reaches nothing
* ----------------------------------------------------------------------------
* The switches turn at 0.6 V, half of a 1.2 V supply, so the stand-in runs at 1.2 V only.
.subckt open_data D CLK Q VDD VSS
.model track_low sw vt=-0.6 vh=0 ron=1 roff=1e12
.model track_high sw vt=0.6 vh=0 ron=1 roff=1e12

* sampler input held low
rsampled sampled VSS 1k

* master and slave
smaster sampled master VSS CLK track_low
cmaster master VSS 1f
emaster held VSS master VSS 1
sslave held Q CLK VSS track_high
cslave Q VSS 1f
.ends open_data
