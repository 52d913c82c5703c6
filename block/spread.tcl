# ----------------------------------------------------------------------------
# spread.tcl    spread of the clock's arrival over the leaves
# ----------------------------------------------------------------------------

proc spread {values} {
    if {[llength $values] == 0} {
        error "spread.tcl: no leaves to measure"
    }
    set sorted [lsort -real $values]
    return [expr {[lindex $sorted end] - [lindex $sorted 0]}]
}
