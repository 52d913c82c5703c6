# ----------------------------------------------------------------------------
# registers.tcl    places the flip-flops before the tap cells
# ----------------------------------------------------------------------------

# A flip-flop is wider than the pitch of the tap cells in a row, so after
# tapcell the placer finds no free span for it. Each is fixed here, in an R0
# row above the bottom one, and tapcell leaves its span. Every second one is
# mirrored, so that each Q lies over the next D.
#
# The flip-flops start 23 sites into the row. There no Metal2 wire of the
# cell, in either orientation, ends within the Metal2 spacing (M2.b) of the
# via stacks that join the straps of pdn.tcl to the rails; at the row's left
# end 18 such pairs are found.
set offset 23

set block     [ord::get_db_block]
set micron    [expr {double([$block getDbUnitsPerMicron])}]
set registers [lsort -dictionary [lmap cell [all_registers -cells] {get_full_name $cell}]]

set heights {}
foreach row [$block getRows] {
    if {[$row getOrient] eq "R0"} {
        lappend heights [expr {[lindex [$row getOrigin] 1] / $micron}]
        set left [expr {([lindex [$row getOrigin] 0] + $offset * [[$row getSite] getWidth]) / $micron}]
    }
}
set heights [lrange [lsort -real $heights] 1 end]
if {[llength $registers] > [llength $heights]} {
    error "registers.tcl: [llength $registers] flip-flops for [llength $heights] rows"
}

set index 0
foreach name $registers {
    place_inst -name $name -location [list $left [lindex $heights $index]] \
        -orientation [lindex {R0 MY} [expr {$index % 2}]] -status LOCKED
    incr index
}
puts "registers.tcl: [llength $registers] flip-flops fixed at x = $left um"
