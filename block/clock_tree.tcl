# ----------------------------------------------------------------------------
# clock_tree.tcl    keeps the written clock tree through CTS
# ----------------------------------------------------------------------------

# CTS takes the loads of the written tree for sinks and rebuilds the nets
# below its root, which dont_touch forbids (ODB-0370); it skips the clock.
set_cts_config -skip_nets {clock}
