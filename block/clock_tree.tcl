# ----------------------------------------------------------------------------
# clock_tree.tcl    limits clock tree synthesis to the leaf nets
# ----------------------------------------------------------------------------

# The builder takes every load of a clock net for a sink, the chains'
# inputs included, and rewires the net. It skips the dont_touch nets, which
# leaves it the leaf nets. The nets of the input ports stay in, because a
# skipped root net stops its walk through the written tree.
set block   [ord::get_db_block]
set skipped {}
set leaves  {}
foreach net [$block getNets] {
    if {[$net getSigType] ni {SIGNAL CLOCK}} { continue }
    set port 0
    foreach bterm [$net getBTerms] {
        if {[$bterm getIoType] eq "INPUT"} { set port 1 }
    }
    if {![$net isDoNotTouch]} {
        lappend leaves $net
    } elseif {!$port} {
        lappend skipped [$net getName]
    }
}
set_cts_config -skip_nets $skipped

# The written instances on a leaf net lose dont_touch while the builder runs,
# so that their inputs can move onto its buffers. The release is wrapped
# round the builder's command because the flow first runs
# repair_clock_inverters, which would replace every clock inverter that is
# not dont_touch by one copy per load.
set ::leaf_loads {}
foreach net $leaves {
    foreach iterm [$net getITerms] {
        set instance [$iterm getInst]
        if {[$iterm isInputSignal] && [$instance isDoNotTouch] && $instance ni $::leaf_loads} {
            lappend ::leaf_loads $instance
        }
    }
}

rename clock_tree_synthesis clock_tree_builder
proc clock_tree_synthesis {args} {
    foreach instance $::leaf_loads { $instance setDoNotTouch 0 }
    clock_tree_builder {*}$args
    foreach instance $::leaf_loads { $instance setDoNotTouch 1 }
    puts "clock_tree.tcl: dont_touch lifted from [llength $::leaf_loads] instances for the builder and set again"
}
puts "clock_tree.tcl: [llength $leaves] leaf nets, [llength $skipped] nets skipped"
