# ----------------------------------------------------------------------------
# rc.toml    uvr_inv_x1 extracted with wire resistance, for the step study
# ----------------------------------------------------------------------------

kind = "cells"
kit  = "ihp-sg13g2"

[library]
cells      = ["uvr_inv_x1"]
layout     = "build/gds/{cell}.gds"
schematic  = "cells/{cell}.cdl"
lef        = ["lef/{cell}.lef", "lef/uvr_site.lef"]
verilog    = "verilog/{cell}.v"
parasitics = "rc"
