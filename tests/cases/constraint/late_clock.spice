* late_clock.spice    stand-in flip-flop whose clock reaches the sampler late
* ----------------------------------------------------------------------------
* The switches turn at 0.6 V, half of a 1.2 V supply, so the stand-in runs at 1.2 V only.
.subckt late_clock D CLK Q VDD VSS
.model track_low sw vt=-0.6 vh=0 ron=1 roff=1e12
.model track_high sw vt=0.6 vh=0 ron=1 roff=1e12

* clock line
rline CLK line 15k
cline line VSS 10f
eline late VSS line VSS 1

* master, tracking while the late clock is low
esampled sampled VSS D VSS 1
smaster sampled master VSS late track_low
cmaster master VSS 1f
emaster held VSS master VSS 1

* slave, tracking while the late clock is high
sslave held Q late VSS track_high
cslave Q VSS 1f
.ends late_clock
