===================
uvring test block
===================

1. Design
=========

The test block shows that the uvring cells place and route in a real block through OpenROAD. Its netlist, tests/cases/block.v (module uvring_block), is written as source and lists every instance, so that every row cell is placed by name. It holds a clock tree built from the clock cells, a uvr_clkbuf_x16 root, two uvr_clkbuf_x8 branches, a uvr_clkbuf_x4 leaf buffer on the left branch and a uvr_clkinv_x8 that drives an inverted branch, inverter chains of eight uvr_inv_x1 and four each of uvr_inv_x2, uvr_inv_x4 and uvr_inv_x8, buffer chains of three uvr_buf_x2, four uvr_buf_x4 and two each of uvr_buf_x8 and uvr_buf_x16, a mixed chain of inverters and a buffer, all driven from the branches of the tree, a chain of two uvr_inv_x1 on the inverted branch, two uvr_tiehi cells that hold the inputs of a two-inverter chain and of a buffer, and a uvr_tielo that holds the input of another two-inverter chain. A shift register of six uvr_dff_x1 (shift_0 to shift_5) runs from the input shift_in to the output shift_out, each Q driving the next D, and its flip-flops are clocked from the three leaf nets of the tree, two on each, from the latest to the earliest (section 4). The flow places uvr_tap in every row and fills every free site with uvr_fill4 and uvr_fill1, so every row cell of the library is in the block.

``make block`` runs OpenROAD-flow-scripts (``make -C $FLOW_HOME finish``) on the design configuration in block/ and the platform folder platform/uvring, both written in this project. Every step runs in build/block (the flow's WORK_HOME), which is emptied first, and its output goes to build/block/flow.log. The written netlist is handed to the flow as its synthesis result (SYNTH_NETLIST_FILES), so no synthesis runs. The flow then runs floorplan, placement, clock tree synthesis, global and detailed routing and the filler step, and writes 6_final.odb and 6_final.gds, the routed block merged with the cells' GDS from build/gds.

A flip-flop (80.64 um) is wider than the 40 um pitch of the tap cells in a row, so the placer would find no free span for it once the tap cells are in. block/registers.tcl therefore fixes the flip-flops before the tap cells, one in each R0 row above the bottom one, 23 sites from the row's start, and mirrors every second one so that each Q lies over the next D. At that offset no Metal2 wire of the cell, in either orientation, ends within the Metal2 spacing (M2.b, 0.21 um) of the via stacks that join the Metal4 straps to the rails. At the row's start the wires end 0.13 um from the stacks' Metal2 in 18 places, which the kit's DRC reports and the detailed router does not.

2. Platform
===========

The platform hands the library to the flow as the table below gives it. Files of the kit and of the flow's own ihp-sg13g2 platform are named in place and never copied.

==========================  ==================================================================================
Setting                     Value
==========================  ==================================================================================
Site                        uvr_site, 0.48 x 5.46 um, from lef/uvr_site.lef
Technology LEF              the kit's sg13g2_tech.lef, under $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef
Cell LEF                    build/lef/CELL.lef of every built cell, as UVRING_VIEWS gives it (lef/ where it is not set)
Liberty                     build/lib/uvring_typ_1p20V_25C.lib, and the slow and fast files for OpenSTA (lib/ where UVRING_VIEWS is not set)
Cell GDS                    build/gds/CELL.gds of every built cell
Layer map, KLayout tech     the kit's sg13g2.map and sg13g2.lyt, under $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech
Wire RC, extraction rules   setRC.tcl and rcx_patterns.rules of the flow's ihp-sg13g2 platform, sourced in place
Tracks                      every metal at x = 0.24 + 0.48 k um (the cells' pin wires) and y = 0.42 k um
Routing layers              Metal2 to Metal5
Power grid                  Metal1 rails 0.44 um wide on the cell rows, Metal4 straps 1.20 um wide every 24.96 um
Fill cells                  uvr_fill4 and uvr_fill1, the wider first
Tie cells                   uvr_tiehi and uvr_tielo, which the flow's tie fan-out repair uses; in the test block the repair runs and leaves the dont_touch ties as written
Tap cell                    uvr_tap, placed by ``tapcell -distance 20`` (every 40 um in a row, alternate rows offset by 20 um); every cell also taps its wells in its rings
Kept as written             dont_touch on every written instance and signal net but the flip-flops and their leaf nets, timing-driven placement off, buffer removal off, and every repair, resizing, gate cloning, pin swap and antenna repair step off
Clock tree synthesis        the tree builder's buffers are uvr_clkbuf_x4, uvr_clkbuf_x8 and uvr_clkbuf_x16; in the test block it builds a tree on each leaf net alone, without insertion delays or dummy loads
==========================  ==================================================================================

Two repair calls of the flow have no switch of their own, the floorplan's timing repair and the design repair after global placement. The dont_touch set before the floorplan holds both back, and their logs report no change (28 instances before and after). The signal nets are marked dont_touch before the supply pins are connected, and the instances after, because the flow's global connection skips a dont_touch instance.

The flip-flops and the leaf nets that clock them are left out of dont_touch, because the tree builder moves the flip-flops' clock pins onto its buffers and cannot rewrite a dont_touch net (ODB-0370). The builder takes every load of a clock net for a sink, the chains' inputs and the leaf buffer included, so block/clock_tree.tcl skips every dont_touch net but the clock port's, whose skipping would stop the builder's walk through the written tree. The written loads of the leaf nets lose dont_touch while the builder runs and get it back when it ends. The release is made inside the builder's command, because the flow first runs repair_clock_inverters in the same step, which would replace every clock inverter that is not dont_touch by one copy per load. block/config.mk gives the builder the flow's arguments with -no_insertion_delay, which leaves out the latency balancing that would rewrite the dont_touch nets above the leaves, and -dont_use_dummy_load.

3. Results
==========

The table gives the figures of ``make block`` on the tree of commit ca66212, from its floorplan, tap cell, placement, clock tree synthesis and detailed routing logs and the final DEF.

==========================  ==============================================
Figure                      Value
==========================  ==============================================
Die                         120.00 x 87.36 um
Core                        110.40 x 76.44 um (14 rows of 230 sites)
Instances                   56 written, 9 uvr_clkbuf_x4 from the tree builder, 28 uvr_tap, and 307 uvr_fill4 and 90 uvr_fill1 from the flow
Utilisation                 54 % before clock tree synthesis (4560 um2 of cells in the core), 59 % after it
Wire length                 1423 um (422 um on Metal2, 991 um on Metal3, 8 um on Metal4), 236 vias
Detailed routing            0 violations
Clock tree synthesis        16 sinks on the three leaf nets (6 on clock_left, 6 on clock_right, 4 on clock_leaf), 3 buffers on each
==========================  ==============================================

The sinks are every load of the leaf nets: the six flip-flops' clock pins, the nine inputs of the chains and the leaf buffer. On each leaf net the builder put one uvr_clkbuf_x4 at the root and two below it, so every sink sees two of its buffers beside the written ones. The Metal3 trunks of the flip-flops did not stop the router.

The tap cell step reported 28 tap cells (TAP-0005), placed after the flip-flops are fixed (block/registers.tcl). ``test_every_row_of_the_routed_block_holds_a_tap_cell`` reads the final DEF and finds a tap cell in each of the 14 rows, and ``test_routed_block_holds_fillers_of_both_widths`` finds both fillers that the platform names.

The sign-off check routed of ``signoff run`` holds the routed block to the kit's DRC and LVS, and checks that it uses every row cell as now drawn. The hardening deck also runs on 6_final.gds through ``make hardening``, with its rules checked in full on the rows as the flow placed and flipped them, and its worst reach not searched, as on the arrays. On the block of section 3 it found no marker, a least G0 of 0.400 um and a least drain spacing of 1.100 um.

The picture of the routed block is made by ``make picture``, which runs ``klayout -b -r uvring/picture.py`` and writes build/block/uvring_block.png. It is not committed.

4. Timing
=========

block/block.sdc puts a 10 ns clock on the port clock, an input delay of 2 ns on shift_in and an output delay of 2 ns on every output, against that clock, with 0.01 pF on each. ``make sta`` runs OpenSTA (block/sta.tcl, in OpenROAD) on the routed block at each corner: the LEF and the corner's Liberty that ``make`` built, the final DEF, and the parasitics that the flow extracted with the kit platform's OpenRCX rules (6_final.spef). The clock is propagated through the written tree and on through the chains, so each output's path starts at the clock port. sta.tcl reports the worst setup path and the worst hold check. The leaves of the tree are the inputs, other than clock cells, that the two branches and the leaf buffer drive, through the buffers that the tree builder adds, nine in all. The six flip-flops' clock pins are printed apart, with the spread of their arrival, which is the skew of the shift register, and so is the inverted branch's one input. The table gives the worst setup path, the worst hold check and the spread of the rising edge's arrival at the nine leaves and at the six flip-flops' clock pins, the skew of the shift register, in the run of ``make sta`` on the tree of commit b75bd31, whose ``make views`` routed the block again.

=================  =================  ================  ================  ====================  ====================
Corner             Worst path to      Setup slack (ns)  Hold slack (ns)   Leaves, spread (ns)   Flip-flops, skew (ns)
=================  =================  ================  ================  ====================  ====================
typ_1p20V_25C      gate_out           1.9965            0.3119            0.2762                0.2761
slow_1p08V_125C    gate_out           1.4324            0.5119            0.4469                0.4468
fast_1p32V_m40C    gate_out           2.3377            0.1868            0.1833                0.1831
=================  =================  ================  ================  ====================  ====================

The worst setup path starts at the clock's falling edge (5 ns), runs through the root, the left branch and the leaf buffer to the chain of two-input gates, and ends at its output gate_out, which the next rising edge captures, so its slack is half the period less the path and the output delay. The skew of the shift register is that of the written tree: the two flip-flops on clock_leaf see the leaf buffer's stage more than the four on the branches. The builder balances the loads of each leaf net, not the three nets against each other. The shift register therefore runs from the latest clock to the earliest: shift_0 and shift_1 on clock_leaf, shift_2 and shift_3 on clock_right, and shift_4 and shift_5 on clock_left, so that each flip-flop's clock arrives no later than that of the one that drives its D. In the first run, with the clocks in turn from the three nets, the flip-flops on clock_leaf took D from a flip-flop clocked 0.27 ns earlier, and the hold checks failed by 44 ps, 34 ps and 73 ps at the typical, slow and fast corners.

5. Tests
========

tests/test_block.py compares the final netlist (6_final.v) with block.v, instance by instance, in name, master and pin connections, with the fillers and the tap cell that platform/uvring/config.mk names (FILL_CELLS, TAP_CELL_NAME) set aside (finding R4 in the uvring design review). The tree builder's buffers are allowed beside the written instances, where their master is one that CTS_BUF_LIST names and their chain starts on a leaf net, the net of a flip-flop's clock pin in block.v. A written pin on a leaf net may then hang on any net of that chain. The tap cells have no signal pin and are left out of 6_final.v, so the test that every row cell is in the block, and those of the fillers and the tap cells, read the final DEF. The DEF cases under tests/cases/block hold a tap in every row, a row without one, and a component without a placement, which must fail, and a platform file without FILL_CELLS, with TAP_CELL_NAME given twice or without CTS_BUF_LIST must fail too. Its cases, made from the final netlist, have one instance removed (an inverter or a flip-flop), one added, one master swapped, one pin moved to another net and two nets joined by an assign statement, and each must fail. One more uvr_clkbuf_x4 before a chain's input on a leaf net, or two in a chain before a flip-flop's clock pin, declared in either order, must pass. The same buffer fails where its net is not named a leaf, and so does a uvr_buf_x4 in its place. A garbled and an unparsed final netlist under tests/cases/block and a missing one must fail too. ``test_sta_times_every_leaf_and_a_path`` runs block/sta.tcl at the typical corner and finds a met path to an output, the arrival at each of the nine leaves and at the clock pin of each of the six flip-flops that the written netlist gives, and an unknown corner must stop it with the missing Liberty file named.

The same file reads the clock tree synthesis log (4_1_cts.log) and sums the sinks of every clock net that the log reports (CTS-0010 and CTS-0011), after its count of clock nets found (CTS-0008). A net skipped with one sink (CTS-0041) and the summaries after the tree is built (CTS-0099) are not counted. The log cases hold no clock net (0 sinks), two nets with a net for macros (16), and the three leaf nets of the test block (16). A log with no count of clock nets found, or with clock nets found and no sink count, is undecided and fails, and so does a missing log. ``test_block_sink_count_is_not_zero`` prints the block's sink count and fails where it is 0, and ``test_clock_tree_row_has_left_pending`` fails while the row block:clock_tree_synthesis stands in signoff/pending (finding R5).

6. Time
=======

The block stage of ``.ci/run`` took 51 s on eight cores and 47 s on two cores in the CI runs of commit 7172aa1 (uvring CI times). The stage is the flow alone, because the cells and views that it reads are built by the stages before it. The flow runs every step again on each run, from the written netlist, so ``make block`` empties build/block first.
