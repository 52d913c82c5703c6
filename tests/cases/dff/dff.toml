# ----------------------------------------------------------------------------
# dff.toml    kit's checks of the flip-flop's layout, before its views
# ----------------------------------------------------------------------------

kind = "cells"
kit  = "ihp-sg13g2"

[library]
cells     = ["uvr_dff_x1"]
layout    = "build/dff/gds/{cell}.gds"
schematic = "cells/{cell}.cdl"
lef       = ["build/dff/lef/{cell}.lef", "build/dff/lef/uvr_site.lef"]
