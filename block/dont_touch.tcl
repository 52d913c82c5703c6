# ----------------------------------------------------------------------------
# dont_touch.tcl    keeps every instance and net of the test block
# ----------------------------------------------------------------------------

# global_connect skips a dont_touch instance (ODB-0383), and the power grid
# can put no pin on a dont_touch supply net (ODB-0376): the signal nets are
# marked first, the rails then joined to VDD and VSS, the instances last.
set signal_nets [get_nets *]
set_dont_touch $signal_nets

add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

set instances [get_cells *]
set_dont_touch $instances
puts "dont_touch on [llength $instances] instances and [llength $signal_nets] nets"
