# ----------------------------------------------------------------------------
# pdn.tcl    power grid on the uvring rails
# ----------------------------------------------------------------------------

add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

# ----------------------------------------------------------------------------
# Rails and straps
# ----------------------------------------------------------------------------

# The straps start 11.5 sites into the core and repeat every 52 sites, so
# that their centres lie on Metal4 tracks; their pins label the supplies.
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {Metal4}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -followpins
add_pdn_stripe -grid {grid} -layer {Metal4} -width {1.20} -pitch {24.96} -offset {5.52}
add_pdn_connect -grid {grid} -layers {Metal1 Metal4}
