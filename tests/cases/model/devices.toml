# ----------------------------------------------------------------------------
# devices.toml    extraction of the area-model test's device-only cases
# ----------------------------------------------------------------------------

kind = "analog"
kit  = "ihp-sg13g2"

[library]
cells     = ["dev_n_x1", "dev_n_x2", "dev_n_x4", "dev_n_x8", "dev_n_x16",
             "dev_p_x1", "dev_p_x2", "dev_p_x4", "dev_p_x8", "dev_p_x16",
             "dev_n_off_x1", "dev_n_off_x2", "dev_p_off_x1", "dev_p_off_x2"]
layout    = "build/model/gds/{cell}.gds"
schematic = "tests/cases/model/{cell}.cdl"
joined    = ["D", "G", "S"]

[[cell]]
name      = "uvr_inv_x1"
schematic = "cells/uvr_inv_x1.cdl"
joined    = []

[[cell]]
name      = "uvr_tiehi"
schematic = "cells/uvr_tiehi.cdl"
joined    = []

[[cell]]
name      = "uvr_inv_x8"
schematic = "cells/uvr_inv_x8.cdl"
joined    = []

[[cell]]
name      = "uvr_buf_x4"
schematic = "cells/uvr_buf_x4.cdl"
joined    = []

[[cell]]
name      = "uvr_clkbuf_x16"
schematic = "cells/uvr_clkbuf_x16.cdl"
joined    = []

[[cell]]
name      = "uvr_inv_x2"
schematic = "cells/uvr_inv_x2.cdl"
joined    = []

[[cell]]
name      = "uvr_inv_x4"
schematic = "cells/uvr_inv_x4.cdl"
joined    = []

[[cell]]
name      = "uvr_buf_x2"
schematic = "cells/uvr_buf_x2.cdl"
joined    = []

[[cell]]
name      = "uvr_buf_x8"
schematic = "cells/uvr_buf_x8.cdl"
joined    = []

[[cell]]
name      = "uvr_buf_x16"
schematic = "cells/uvr_buf_x16.cdl"
joined    = []

[[cell]]
name      = "uvr_clkbuf_x4"
schematic = "cells/uvr_clkbuf_x4.cdl"
joined    = []

[[cell]]
name      = "uvr_clkbuf_x8"
schematic = "cells/uvr_clkbuf_x8.cdl"
joined    = []

[[cell]]
name      = "uvr_clkinv_x8"
schematic = "cells/uvr_clkinv_x8.cdl"
joined    = []

[[cell]]
name      = "uvr_tielo"
schematic = "cells/uvr_tielo.cdl"
joined    = []

[[cell]]
name      = "uvr_nand2_x1"
schematic = "cells/uvr_nand2_x1.cdl"
joined    = []

[[cell]]
name      = "uvr_nand2_x2"
schematic = "cells/uvr_nand2_x2.cdl"
joined    = []

[[cell]]
name      = "uvr_nor2_x1"
schematic = "cells/uvr_nor2_x1.cdl"
joined    = []

[[cell]]
name      = "uvr_nor2_x2"
schematic = "cells/uvr_nor2_x2.cdl"
joined    = []

[[cell]]
name      = "uvr_dff_x1"
schematic = "cells/uvr_dff_x1.cdl"
joined    = []
