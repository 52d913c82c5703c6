# ----------------------------------------------------------------------------
# sta.tcl    OpenSTA of the routed test block at one corner
# ----------------------------------------------------------------------------

foreach name {UVRING_VIEWS UVRING_CORNER PDK_ROOT} {
    if {![info exists ::env($name)]} {
        puts stderr "sta.tcl: $name is not set"
        exit 1
    }
}
set root    [file normalize [file dirname [info script]]/..]
set views   $::env(UVRING_VIEWS)
set liberty $views/lib/uvring_$::env(UVRING_CORNER).lib
set result  $root/build/block/results/uvring/uvring_block/base
foreach file [list $liberty $result/6_final.def $result/6_final.spef] {
    if {![file isfile $file]} {
        puts stderr "sta.tcl: no $file"
        exit 1
    }
}

source $root/block/spread.tcl

read_lef $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
read_lef $views/lef/uvr_site.lef
foreach lef [lsort [glob $views/lef/uvr_*.lef]] {
    if {![string match *uvr_site* $lef]} { read_lef $lef }
}
read_liberty $liberty
read_def $result/6_final.def
read_spef $result/6_final.spef
read_sdc $root/block/block.sdc
set_propagated_clock [all_clocks]

# worst path, with the clock network through the chains written out
report_checks -path_delay max -format full_clock_expanded -digits 4

# arrival of both clock edges at the tree's leaves, the inputs other than clock cells that the
# buffered branches drive; the inverted branch is printed apart, its edges being the other way
set rises {}
set falls {}
foreach pin [get_pins -of_objects [get_nets {clock_left clock_right clock_leaf}] -filter "direction == input"] {
    if {[string match uvr_clk* [get_property [get_cells -of_objects $pin] ref_name]]} { continue }
    set rise [get_property $pin arrival_max_rise]
    set fall [get_property $pin arrival_max_fall]
    puts [format "leaf %-20s rise %.4f fall %.4f" [get_full_name $pin] $rise $fall]
    lappend rises $rise
    lappend falls $fall
}
foreach pin [get_pins -of_objects [get_nets clock_inverted] -filter "direction == input"] {
    puts [format "inverted leaf %-20s rise %.4f fall %.4f" [get_full_name $pin] \
              [get_property $pin arrival_max_rise] [get_property $pin arrival_max_fall]]
}
puts [format "spread rise %.4f fall %.4f over %d leaves" [spread $rises] [spread $falls] [llength $rises]]
