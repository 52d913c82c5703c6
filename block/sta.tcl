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

# worst path, with the clock network through the chains written out, and the worst hold check
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4

# arrival of both clock edges at the tree's leaves, the inputs other than clock cells that the
# buffered branches drive, through the clock cells that the tree builder adds; the flip-flops'
# clock pins are printed apart, and the inverted branch too, its edges being the other way
proc arrivals {pin} {
    return [list [get_property $pin arrival_max_rise] [get_property $pin arrival_max_fall]]
}

set registers [lsort -dictionary [lmap pin [all_registers -clock_pins] {get_full_name $pin}]]
set nets      [get_nets {clock_left clock_right clock_leaf}]
set visited   {}
set leaves    {}
while {[llength $nets]} {
    set net  [lindex $nets 0]
    set nets [lrange $nets 1 end]
    if {[get_full_name $net] in $visited} { continue }
    lappend visited [get_full_name $net]
    foreach pin [get_pins -of_objects $net -filter "direction == input"] {
        set cell [get_cells -of_objects $pin]
        if {[string match uvr_clk* [get_property $cell ref_name]]} {
            lappend nets {*}[get_nets -of_objects [get_pins -of_objects $cell -filter "direction == output"]]
        } elseif {[get_full_name $pin] ni [concat $leaves $registers]} {
            lappend leaves [get_full_name $pin]
        }
    }
}

foreach {label group names} [list leaf leaves [lsort -dictionary $leaves] register registers $registers] {
    set rises {}
    set falls {}
    foreach name $names {
        lassign [arrivals [get_pins $name]] rise fall
        puts [format "%s %-20s rise %.4f fall %.4f" $label $name $rise $fall]
        lappend rises $rise
        lappend falls $fall
    }
    puts [format "spread rise %.4f fall %.4f over %d %s" [spread $rises] [spread $falls] [llength $rises] $group]
}
foreach pin [get_pins -of_objects [get_nets clock_inverted] -filter "direction == input"] {
    lassign [arrivals $pin] rise fall
    puts [format "inverted leaf %-20s rise %.4f fall %.4f" [get_full_name $pin] $rise $fall]
}
