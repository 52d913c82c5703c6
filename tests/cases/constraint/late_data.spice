* late_data.spice    stand-in flip-flop whose data reaches the sampler late
* ----------------------------------------------------------------------------
* The switches turn at 0.6 V, half of a 1.2 V supply, so the stand-in runs at 1.2 V only.
.subckt late_data D CLK Q VDD VSS
.model track_low sw vt=-0.6 vh=0 ron=1 roff=1e12
.model track_high sw vt=0.6 vh=0 ron=1 roff=1e12

* data line
rline D line 10k
cline line VSS 10f
eline sampled VSS line VSS 1

* master, tracking while CLK is low
smaster sampled master VSS CLK track_low
cmaster master VSS 1f
emaster held VSS master VSS 1

* slave, tracking while CLK is high
sslave held Q CLK VSS track_high
cslave Q VSS 1f
.ends late_data
