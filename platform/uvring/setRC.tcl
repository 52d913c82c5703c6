# ----------------------------------------------------------------------------
# setRC.tcl    wire parasitics of the kit's ORFS platform
# ----------------------------------------------------------------------------

source $::env(FLOW_HOME)/platforms/ihp-sg13g2/setRC.tcl
