===================
uvring test block
===================

1. Design
=========

The test block shows that the uvring cells place and route in a real block through OpenROAD. Its netlist, tests/cases/block.v (module uvring_block), is written as source and lists every instance, because the library has no sequential cell for synthesis to map to. It holds a clock tree of three uvr_clkbuf_x16 (a root and two branches), inverter chains of eight uvr_inv_x1 and four uvr_inv_x8, a chain of four uvr_buf_x4 and a mixed chain of every inverter and buffer, all driven from the branches of the tree, and two uvr_tiehi cells that hold the inputs of a two-inverter chain and of a buffer. The flow fills every free site with uvr_fill1, so every row cell of the library is in the block.

``make block`` runs OpenROAD-flow-scripts (``make -C $FLOW_HOME finish``) on the design configuration in block/ and the platform folder platform/uvring, both written in this project. Every step runs in build/block (the flow's WORK_HOME), which is emptied first, and its output goes to build/block/flow.log. The written netlist is handed to the flow as its synthesis result (SYNTH_NETLIST_FILES), so no synthesis runs. The flow then runs floorplan, placement, clock tree synthesis, global and detailed routing and the filler step, and writes 6_final.odb and 6_final.gds, the routed block merged with the cells' GDS from build/gds.

2. Platform
===========

The platform hands the library to the flow as the table below gives it. Files of the kit and of the flow's own ihp-sg13g2 platform are named in place and never copied.

==========================  ==================================================================================
Setting                     Value
==========================  ==================================================================================
Site                        uvr_site, 0.48 x 5.46 um, from lef/uvr_site.lef
Technology LEF              the kit's sg13g2_tech.lef, under $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef
Cell LEF                    lef/CELL.lef of every built cell
Liberty                     lib/uvring_typ_1p20V_25C.lib (the slow and fast files are named for later corners)
Cell GDS                    build/gds/CELL.gds of every built cell
Layer map, KLayout tech     the kit's sg13g2.map and sg13g2.lyt, under $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech
Wire RC, extraction rules   setRC.tcl and rcx_patterns.rules of the flow's ihp-sg13g2 platform, sourced in place
Tracks                      every metal at x = 0.24 + 0.48 k um (the cells' pin wires) and y = 0.42 k um
Routing layers              Metal2 to Metal5
Power grid                  Metal1 rails 0.44 um wide on the cell rows, Metal4 straps 1.20 um wide every 24.96 um
Fill cell                   uvr_fill1 (uvr_fill4 is not built)
Tie cells                   uvr_tiehi; no tie-low cell (uvr_tielo is not built), and the tie fan-out repair is off
Tap cell                    none; rows are cut only, because every cell taps its wells in its rings (uvr_tap is not built)
Kept as written             dont_touch on every instance and signal net, timing-driven placement off, buffer removal off, and every repair, resizing, gate cloning, pin swap and antenna repair step off
Clock tree synthesis        the root net of the written tree is skipped, so the tree is kept as written
==========================  ==================================================================================

Two repair calls of the flow have no switch of their own, the floorplan's timing repair and the design repair after global placement. The dont_touch set before the floorplan holds both back, and their logs report no change (28 instances before and after). The signal nets are marked dont_touch before the supply pins are connected, and the instances after, because the flow's global connection skips a dont_touch instance.

3. Results
==========

The table gives the figures of ``make block`` in the CI run of commit 7172aa1 on eight cores, from its floorplan, placement and detailed routing logs.

==========================  ==============================================
Figure                      Value
==========================  ==============================================
Die                         60.48 x 65.52 um
Core                        50.88 x 54.60 um (10 rows of 106 sites)
Instances                   28 written, and 666 uvr_fill1 from the flow
Utilisation                 37.2 % (1032.6 um2 of cells in the core)
Wire length                 206 um (133 um on Metal2, 72 um on Metal3), 74 vias
Detailed routing            0 violations
Clock tree synthesis        0 sinks (CTS-0083, no clock nets found)
==========================  ==============================================

The sign-off check routed of ``signoff run`` holds the routed block to the kit's DRC and LVS, and checks that it uses every row cell as now drawn. It passed in both CI runs of commit 7172aa1. The hardening deck also runs on 6_final.gds through ``make hardening``, with its rules checked in full on the rows as the flow placed and flipped them, and its worst reach not searched, as on the arrays. In the same run it found no marker, a least G0 of 0.400 um and a least drain spacing of 1.220 um.

The picture of the routed block is made by ``make picture``, which runs ``klayout -b -r uvring/picture.py`` and writes build/block/uvring_block.png. It is not committed.

4. Tests
========

tests/test_block.py compares the final netlist (6_final.v) with block.v, instance by instance, in name, master and pin connections, with the flow's uvr_fill1 cells set aside (finding R4 in the uvring design review). Its cases, made from the final netlist, have one instance removed, one added, one master swapped, one pin moved to another net and two nets joined by an assign statement, and each must fail. A garbled and an unparsed final netlist under tests/cases/block and a missing one must fail too.

The same file reads the clock tree synthesis log (4_1_cts.log) and sums the sinks of every clock net that the log reports (CTS-0010 and CTS-0011), after its count of clock nets found (CTS-0008). A log with no such count, or with clock nets found and no sink count, is undecided and fails, and so does a missing log. The test prints the block's sink count, and while it is 0 the row block:clock_tree_synthesis must stand in signoff/pending (finding R5). With no sequential cell in the library there is no register clock pin for the tree builder, so the count stays 0 until the hardened flip-flop exists.

5. Time
=======

The block stage of ``.ci/run`` took 51 s on eight cores and 47 s on two cores in the CI runs of commit 7172aa1 (uvring CI times). The stage is the flow alone, because the cells and views that it reads are built by the stages before it. The flow runs every step again on each run, from the written netlist, so ``make block`` empties build/block first.
