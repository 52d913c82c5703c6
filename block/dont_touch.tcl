# ----------------------------------------------------------------------------
# dont_touch.tcl    keeps every written instance and net of the test block
# ----------------------------------------------------------------------------

# global_connect skips a dont_touch instance (ODB-0383), and the power grid
# can put no pin on a dont_touch supply net (ODB-0376): the signal nets are
# marked first, the rails then joined to VDD and VSS, the instances last.
# The flip-flops and the leaf nets that clock them are left out, because the
# tree builder moves the clock pins onto its own buffers and cannot rewrite a
# dont_touch net (ODB-0370).
set registers [lmap cell [all_registers -cells] {get_full_name $cell}]
set leaves    [lsort -unique [lmap pin [all_registers -clock_pins] {get_full_name [get_nets -of_objects $pin]}]]

set signal_nets {}
foreach net [get_nets *] {
    if {[get_full_name $net] ni $leaves} { lappend signal_nets $net }
}
set_dont_touch $signal_nets

add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

set instances {}
foreach cell [get_cells *] {
    if {[get_full_name $cell] ni $registers} { lappend instances $cell }
}
set_dont_touch $instances
puts "dont_touch on [llength $instances] instances and [llength $signal_nets] nets"
puts "left out: [llength $registers] flip-flops and the leaf nets [join $leaves {, }]"
