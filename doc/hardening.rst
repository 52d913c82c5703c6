=======================
uvring hardening deck
=======================

1. Rules
========

The hardening deck (decks/hardening.drc) is a KLayout Ruby deck that checks the hardening rules of tech/hardening.csv on a drawn layout. It reads the table with Ruby's CSV at every run and stops with a message and exit status 2 when the file is missing, a row is missing or given twice, a unit is unknown or a value is not understood. The rules and the way the deck computes each are listed below.

=============  ========  =================================================================================
Rule           Value     As computed by the deck
=============  ========  =================================================================================
ring.closed    closed    every NMOS island lies inside a hole of ptap Activ, and every PMOS island inside a hole of ntap Activ
ring.width     0.30 um   width of all ptap and ntap Activ, Euclidean
ring.tie       1         tying contacts that lie within one ring width (0.30 um) of each ring hole, Euclidean; a ring with none, or whose tap Activ is on the other rail or on no rail, is reported
ring.own       1         devices in each ring hole at most, a device being the MOS islands that one connected GatPoly region crosses; an empty hole is allowed
G0             0.40 um   separation, Euclidean, from NMOS drain diffusion to ptap Activ and from PMOS drain diffusion to ntap Activ
tap.reach      1.00 um   every point of NMOS source and drain diffusion within 1.00 um of a tying contact on ptap Activ, and of PMOS diffusion of a tying contact on ntap Activ
drain.spacing  1.00 um   space, Euclidean, between drain diffusions of different nets, leaving out pairs that lie on one MOS island
=============  ========  =================================================================================

2. Layers and nets
==================

The deck works on the flattened layout. Tap Activ is Activ that no GatPoly crosses, taken as ptap where it has pSD outside NWell and as ntap where it lies inside NWell without pSD. MOS islands are the Activ islands that GatPoly crosses, NMOS outside NWell and PMOS inside it, and source and drain diffusion is their Activ less GatPoly. Nets come from the deck's own connectivity through Cont, Metal1, Via1, Metal2, Via2 and Metal3, named by the Metal1 and Metal2 labels and by the node names that a recipe writes on the kit's TEXT layer (63/0), which no pin and no LVS reads. Tap Activ joins the nets through its contacts as source and drain diffusion does. A drain is source or drain diffusion on a net other than VDD and VSS, and an uncontacted inner node of a series stack is a drain of its own net. Two instances of one cell keep separate nets, because the deck tells nets apart by their connectivity and not by their label names. No file written by the drivers is read.

A contact ties a ring only where the tap Activ under it reaches the ring's own rail through this connectivity: ptap on the net named VSS and ntap on the net named VDD. The Metal1 above a contact need not join the rail itself, because a contact whose pad stands alone still reaches the rail through the ring's Activ (three of the eight ptap contacts of uvr_inv_x1 do so). A tap island cut from its ring and rail, whose contacts sit on a floating net, ties nothing, and neither does a ring whose net carries the other rail's label or both labels (a short, which KLayout names VDD,VSS). Only tying contacts count in ring.tie and in tap.reach and its figures.

The deck fails (exit status 2) when a layout given as a cell with devices holds no MOS diffusion, no tap Activ or no drain, and when a layout given as a cell without devices (``-rd devices=0``, the filler) holds MOS diffusion.

A cell whose rows stand in tech/pairs.csv also has the rule pair.spacing: the drain diffusion of the two nodes of each row must stand at least the row's spacing apart, measured Euclidean between the diffusion of the two named nets, and each row's least distance is printed as the figure pair.FIRST.SECOND. The table (cell, first, second, value, unit, reason) is read by the deck and by the recipe, which names the nodes and refuses a placement that brings a pair closer. A node that the table names and no label names, or a table that cannot be read, stops the deck. The flip-flop's rows ask 3.00 um between every two nodes of one latch, all six pairs of the master's m1 to m4 and of the slave's s1 to s4: the nodes that hold the same level, which a track through both could upset together, and the neighbours of opposite level, which the study of pair strikes on the schematic (uvring charge injection, section 7) upsets at the least charge of all. In the run of tests/test_dff.py at commit 0de92ec the least pair spacing is 4.651 um (m2 and m3), and the same-level pairs stand 18.661 and 19.615 um apart in the master and 25.279 and 25.757 um in the slave. ``make hardening`` at commit 068458a printed every other cell's, both arrays' and the routed block's figures unchanged by the joins through Via2 and Metal3.

3. Measurements
===============

ring.tie counts the contacts that touch a band grown from the hole by the same inscribed circle, within the tap Activ of the ring, so a contact of a neighbouring hole's segment that lies beyond a corner of the hole, more than the ring width away, is left out. ring.own groups the MOS islands inside each hole by the connected GatPoly regions that cross them and reports the hole where more than one region does. The tiles of a tiled PMOS share one comb-shaped hole and one GatPoly bar, so they count as one device, and a hole that a filler closes between two cells holds none.

On a large layout the rules' checks keep to the shapes near each piece: the tap reach's contacts are sorted into 2 um buckets, so that each piece of diffusion meets only the contacts whose boxes lie within the rule of its own, and ring.tie grows each distinct hole shape once. On the edge array of the eleven cells at commit d301e6f this took the deck from 100 s to 41 s on one core.

The tap reach is measured with true circles. Each contact is grown by a 128-sided polygon inscribed in the circle of the radius (a Minkowski sum), so a point that the grown contacts cover lies within the radius, and a point beyond the radius in any direction stays uncovered. Squares or octagons in place of circles would pass a point at 1.01 um in a diagonal direction, which a deck test checks. The worst reach is found by bisection to 1 nm on each diffusion piece with the contacts that can reach it, up to the rule and, for a piece past it, up to four times the rule. Pieces whose shape and nearby contacts repeat, as in an array, are measured once. The inscribed polygon and the bisection round the figure up, by at most 2 nm. The least G0 and the least drain spacing come from the same separation and space checks as the rules, searched from twice the rule outwards to 20 um.

4. Running the deck
===================

The deck is run as::

    klayout -b -r decks/hardening.drc -rd input=GDS -rd cell=CELL -rd report=LYRDB

Optional settings are ``table`` (default tech/hardening.csv), ``summary`` (default the report's name with .txt), ``devices=0`` for a cell without devices, and ``figures=0``, which leaves out the search for the worst reach (the rules are checked in full). The report holds one category per rule and a category of figures. The summary holds a line for each rule with its marker count and a line for each figure. The exit status is 0 for a clean layout, 1 where a rule has markers (the first such category is printed) and 2 where the deck cannot judge the layout.

``make hardening`` runs the deck, through ``python -m uvring.hardening``, on every built cell, on two arrays that it builds from them, and on the routed test block (6_final.gds of ``make block``, described in the uvring test block document). It prints each layout's figures and stops at the first layout with a marker. The worst reach is not searched on the arrays and the block, because each cell's is measured alone and a neighbour only adds contacts. In the block the flow places the cells in rows of its own, every other row flipped, with the fillers between them. The search takes most of the deck's time: on the pair array of the five cells at commit 9a5cb5e the deck took 109 s with it and 21 s without. ``.ci/run`` runs it as its own stage before the sign-off.

The first array, uvr_edges, puts every cell's left and right edge against every edge profile of the library. An edge profile is what the deck can see of a cell from beyond one of its side edges: the Activ, GatPoly, Cont, pSD and NWell within a contacted side ring segment (0.34 um) of the edge, and the Metal1, Via1 and Metal2 within the Metal1 keep-out (0.09 um), where only the rails may lie. Everything of a cell farther in lies inside its own ring holes. A drain there is at least the ring width plus G0 (0.70 um) from the edge, so two drains of neighbouring cells stand at least 1.40 um apart, a neighbour's tap Activ is of the same type as the side segment it meets, and a neighbour's contacts can only add to the tap reach, which each cell's own run measures. Cells that show the same profile therefore meet a neighbour alike. The array has one row for each distinct profile, plain and flipped. In the row of a profile each cell stands, plain and mirrored, between two cells that show it that profile on both sides, the narrowest cell that has the profile serving as the neighbour. The array grows with the number of cells times the number of profiles, where the earlier pair array grew with the square of the number of cells. The eleven cells built at commit d301e6f show eight profiles among their 22 edges (``make hardening``), and the array holds 1,056 instances, where the pair array would hold 968 and grow with the square of the cells. The seventeen cells of commit 93ea79b show eleven profiles among their 34 edges, and the array holds 2,244 instances. The second array, uvr_rows, is two rows of every cell, the upper one flipped and one site to the right, sharing the VDD rail (the case of finding R12 in the uvring design review).

``make hardening-cell CELL=NAME`` rebuilds the GDS of one cell and runs the deck on it alone, with every rule but without the search for the worst reach (``python -m uvring.hardening --alone``). The planted faults of the deck use it, so that a copy of the project with a fault rebuilds and checks the faulted cell and nothing else. CELL must name exactly one cell of the library.

5. Measured figures
===================

The table gives the figures that ``make hardening`` printed for the built cells and their arrays (at commit 9a5cb5e for the first five cells, with uvr_clkbuf_x16 at commit f7b1434, on the routed block in the CI run of commit 7172aa1, and on the edge array in the CI runs of commit f9767c2, which printed the same figures for the cells, the rows and the block; and the second group's inverters and buffers, the rows and the edge array at commit d301e6f; the second group's clock, tie-low, filler and tap cells, both arrays and the routed block at commit 93ea79b, where every figure of the earlier cells, arrays and block was printed again unchanged; the two-input gates at commit 3b68c52), beside the worked figures of the uvring cell template (section 4). The kit's cells were measured by the deck of commit a4cf9d4, one run for each cell, as ``klayout -b -r decks/hardening.drc -rd input=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds -rd cell=sg13g2_inv_1 -rd report=REPORT`` (and the same for sg13g2_inv_8).

==============  ================  ================  ==========  ==============  ==================================
Layout          NMOS reach (um)   PMOS reach (um)   G0 (um)     Drain spacing   Worked reach (um)
==============  ================  ================  ==========  ==============  ==================================
uvr_inv_x1      0.965             0.786             0.400       one net         0.964 NMOS, 0.79 PMOS
uvr_fill1       none              none              none        none            no devices
uvr_tiehi       0.956             0.786             0.400       2.120 um        0.96 NMOS, 0.79 PMOS
uvr_inv_x8      0.956             0.945             0.460       one net         0.96 NMOS, 0.94 PMOS
uvr_buf_x4      0.965             0.945             0.400       1.380 um        0.964 NMOS, 0.94 PMOS
uvr_clkbuf_x16  0.956             0.945             0.450       1.660 um        0.96 NMOS, 0.94 PMOS
uvr_inv_x2      0.965             0.945             0.460       one net         not worked out
uvr_inv_x4      0.956             0.945             0.460       one net         not worked out
uvr_buf_x2      0.965             0.993             0.400       1.570 um        not worked out
uvr_buf_x8      0.957             0.945             0.400       1.660 um        not worked out
uvr_buf_x16     0.962             0.945             0.400       1.660 um        not worked out
uvr_clkbuf_x4   0.965             0.945             0.400       1.660 um        not worked out
uvr_clkbuf_x8   0.957             0.945             0.400       1.660 um        not worked out
uvr_clkinv_x8   0.956             0.945             0.460       one net         not worked out
uvr_tielo       0.956             0.786             0.400       2.120 um        as uvr_tiehi
uvr_fill4       none              none              none        none            no devices
uvr_tap         none              none              none        none            no devices
uvr_nand2_x1    0.964             0.786             0.400       1.570 um        not worked out
uvr_nand2_x2    0.964             0.945             0.400       1.430 um        not worked out
uvr_nor2_x1     0.964             0.815             0.400       1.570 um        not worked out
uvr_nor2_x2     0.956             0.950             0.400       1.610 um        not worked out
uvr_edges       not searched      not searched      0.400       1.380 um        as its cells
uvr_rows        not searched      not searched      0.400       1.105 um        as its cells
uvring_block    not searched      not searched      0.400       1.220 um        as its cells
sg13g2_inv_1    1.261             1.633             0.435       one net         kit cell, no rings
sg13g2_inv_8    1.261             1.648             0.440       one net         kit cell, no rings
==============  ================  ================  ==========  ==============  ==================================

The NMOS figure of uvr_inv_x1 lies 1 nm above the worked 0.964 um, within the rounding of section 3. The PMOS of uvr_buf_x2 reaches 0.993 um, 7 nm inside the rule. Its second stage is set 0.19 um to the right so that its single drain column lies on a track, which makes the tap column between the stages 0.49 um wide. A column that borders two holes and is too narrow for two contact columns takes one in its middle, so the contacts stand 0.095 um farther from the output tile's drain than in a 0.30 um column, against the template's 0.94 um. The kit's cells have no rings, so ring.closed reports each of their MOS islands and ring.tie has no hole to judge. Their taps lie under the rails, and their tap reach (1.261 um NMOS, up to 1.648 um PMOS) is over the 1.00 um of the hardening table, which is what the uvring rings and tap columns are for. G0 and drain spacing apply to them as to any layout.

6. Tests
========

tests/test_hardening.py runs the deck on small layouts drawn by tests/cases/hardening/draw.py, each just inside and just outside one limit, and checks that only that rule has markers. The cases are listed below.

=================================  ===================================================================
Case                               Expected
=================================  ===================================================================
reach_in_45, reach_out_45          a drain corner 0.99 and 1.01 um from the one ring contact, at 45 degrees; figure within 2 nm of the drawn distance
reach_in_22, reach_out_22          the same at 22.5 degrees from the vertical, where an octagon would pass 1.01 um
g0_in, g0_out                      a drain 0.40 and 0.39 um from the ring
spacing_in, spacing_out            drains of two nets on two islands 1.00 and 0.99 um apart; both also fail ring.own, because drains in two holes stand at least 1.10 um apart and the case needs one hole
ring_closed, ring_open             a ring whole and with its right segment missing
tie_one, tie_none                  one contact and none within a ring width of the hole, with contacts 0.31 um out for the reach
tie_29, tie_corner                 a contact 0.29 um below the hole, which counts, and one 0.30 um aside and 0.07 um below its corner (0.308 um), which does not
tie_activ                          ring contacts without Metal1, the ring joined to VSS by one labelled pad on its right segment 1.37 um from the source's far end; the bare contacts tie through the Activ and the case is clean
tie_floating, tie_other_rail       the same ring with no pad, and with its pad labelled VDD; both fail ring.tie and tap.reach
reach_untied                       reach_in_45 with its one contact bare, on a ring that reaches no rail; fails ring.tie and tap.reach
series_stack                       two NMOS on one island, the inner node one gate length from the output; passes drain.spacing and fails ring.own, as two gates make two devices
own_two                            two NMOS islands with gates of their own in one hole; fails ring.own
own_fingers                        one island of two fingers whose gates a GatPoly bar joins
own_tiles                          three two-finger tiles in one comb-shaped hole, between tap columns that hang from the top segment, their gates joined by one bar
own_empty                          a device in one hole and an empty hole beside it, as a filler closes one
order_abc, order_cba               three devices drawn in both orders; the same least G0, least drain spacing and worst reach
empty                              an empty layout given as a cell with devices; fails
table cases                        a missing row, an unparsed value, an unknown unit and a missing table; each fails
=================================  ===================================================================

Three cases are copies of the built uvr_buf_x4. In the first the 15 contacts within the ring width of its x4 NMOS hole are removed. The contact (1.600, -0.080; 1.760, 0.080) of the x1 hole's bottom segment stays, 0.308 um from the x4 hole's corner, and ring.tie must report the hole. In the second the tap column that its two NMOS holes share is cut out of the NMOS band, and ring.own must report the merged hole with ring.closed still clean. A third copy removes the contacts around the x4 NMOS hole alone, and ring.tie must find that hole while the x1 ring stays tied.

Two more copies hold the rule that a contact ties only on its own rail (``test_floating_tap_column_does_not_tie`` and ``test_ptap_ring_joined_to_vdd_does_not_tie``). In a copy of uvr_clkbuf_x16 the PMOS tap column at x = 14.32 to 14.62 um is cut from the top ring segment (Activ 14.320, 4.770 to 14.620, 5.310 removed) and from the VDD rail (Metal1 14.320, 4.750 to 14.620, 5.240 removed), and the contact at (14.390, 4.880) is deleted, which leaves four contacts on a floating island. In runs of the deck of commit cc03703 on these copies, the first gave 4 markers in tap.reach and a PMOS reach of 1.264 um, where the deck of commit 82ae57e reported the copy clean with 0.945 um. In a copy of uvr_inv_x1, Metal1 from (1.510, 1.870) to (2.310, 2.950) joins the ptap ring's top pad to the ntap ring's bottom pad. Both rings then sit on the net VDD,VSS, and the deck of commit cc03703 reported 2 markers in ring.tie, where that of commit 82ae57e reported the copy clean. The kit's LVS is expected to report the second copy, as a short of the rails, and not the first, whose island sits on the well's net; neither copy was run through LVS here.

The deck also runs on the built uvr_inv_x1, whose NMOS reach is compared with the worked calculation from its drawn contacts, and on uvr_fill1 with and without ``devices=0``. The planted faults tests/faults/ring_segment_removed.patch, tests/faults/drain_inside_g0.patch and tests/faults/ptap_ties_removed.patch are [[fault]] entries of signoff/uvring.toml, and the faults check of ``signoff run`` found each one reported in ring.closed, G0 and ring.tie in a run on commit ac25a26 with the entries added. Their command is now ``make hardening-cell CELL=uvr_inv_x1`` (``CELL=uvr_clkbuf_x16`` for the tap-island fault below), so that each copy rebuilds and checks only the cell the fault is planted in. The planted fault tests/faults/tap_island_deleted.patch deletes the fourth of the eight tap columns between the x16 PMOS tiles of uvr_clkbuf_x16. In the faults check of a run with the entry added, before it was committed, the deck measured a PMOS reach of 1.264 um on that cell and reported 4 markers in tap.reach.
