=======================
uvring design review
=======================

1. Findings
===========

The findings R1 to R11 come from the design review of the library architecture, held before any cell was drawn, and are tracked here with the state of this project. R12 and R13 come from the cases of a second review of the plan, and R14 was found while drawing uvr_inv_x1. R15 to R17 come from a first review of the project as a new user would meet it, on a clean clone of commit ddca7e8, and R18 was found while drawing to the layout model. P1 to P5 come from the review of the plan for steps 7 to 11. R19 to R23 come from a second review of the project, which scored the hardening deck with planted faults and tried the project as a new user would, on a clean clone of commit 7b560fa. P6 to P12 come from the review of the plan of the next release (steps 12 to 16), R27 was found while building the tap cell, R28 while drawing the two-input gates, R29 while sizing the flip-flop with its write bench and R30 while characterising its extraction, and R24 to R26 come from a third review of the project at commit 82ae57e, which searched the critical charges again by a method of its own, scored the hardening deck with random planted faults and tried the project as a new user would. Where the covering test belongs to a later part of the work, the row says so and signoff/pending keeps the item open.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R1
     - PMOS band contact rows 2.38 um apart with no side contacts; the uvr_inv_x1 PMOS reached 1.03 to 1.07 um from every contact, so every central cell failed tap.reach.
     - high
     - PMOS devices are tiled with a contacted tap column beside every two-finger tile, or drawn as one finger between two contacted side columns. The template's worst PMOS reach is 0.94 um for a tile and 0.79 um for a single finger (uvring cell template, section 4).
     - The hardening deck's tap.reach on every cell (``make hardening``, 0.786 um on the uvr_inv_x1 PMOS) and the reach cases of tests/test_hardening.py. The planted fault tests/faults/tap_island_deleted.patch deletes one tap column between the x16 PMOS tiles of uvr_clkbuf_x16, and the faults check of ``signoff run`` finds it in tap.reach.
   * - R2
     - NMOS band with contact rows at y = 0.08 and 2.06 left 0.994 um, and 1.009 to 1.014 um under an output crossing.
     - medium
     - NMOS band of 0.80 um, which gives 0.94 um under a whole strap, and under one crossing 0.96 um with contacts 0.31 um aside and 0.99 um at the farthest that kept strap pieces allow (uvring cell template, section 4).
     - The hardening deck's tap.reach on every cell and array (``make hardening``): 0.965 um on the NMOS of uvr_inv_x1 and uvr_buf_x4, and 0.956 um on uvr_inv_x8, whose drains are joined in the gate rows so that only A and Y cross the straps.
   * - R3
     - A 0.44 um gate contact row put the gate pad 0.14 to 0.17 um from source and drain Metal1, and strap pieces of 0.080 um2 broke M1.d.
     - medium
     - Gate contact rows of 0.52 um with the contact above a source column, GatPoly bars joining the fingers, and strap pieces of at least 0.09 um2.
     - The kit's DRC in `signoff run` passes on uvr_inv_x1 and uvr_fill1 (the CI run recorded in uvring CI times). uvr_inv_x8 is a later part (cell:uvr_inv_x8).
   * - R4
     - The ihp-sg13g2 platform of ORFS overrides PLACE_SITE and the tie cells, and timing-driven placement removes buffers (RSZ-0026).
     - high
     - The project's own platform folder, dont_touch on every instance and timing-driven placement off.
     - ``test_final_netlist_is_the_written_one`` of tests/test_block.py, with its cases of an instance missing, added, of another master and rewired, and the check routed of `signoff run` on the block that ``make block`` routes (uvring test block). The platform platform/uvring sets the site, tracks and cells, dont_touch holds every instance, and the logs of the flow's two repair calls without a switch show 28 instances before and after.
   * - R5
     - Clock tree synthesis with no register sinks only warns (CTS-0083) and writes no tree.
     - high
     - The test block holds a shift register of six uvr_dff_x1 on the written tree's leaf nets, which the tree builder balances with uvr_clkbuf_x4 cells (16 sinks, nine buffers; uvring test block, section 3).
     - ``test_block_sink_count_is_not_zero`` of tests/test_block.py reads the test block's CTS log and fails on a count of 0 sinks, and ``test_clock_tree_row_has_left_pending`` fails while the row block:clock_tree_synthesis stands. A log without the count of clock nets found, or with nets found and no sink count, fails.
   * - R6
     - The paper's finger-type model gives 0.79 um2 for the uvr_inv_x1 NMOS where the ring encloses at least 2.61 um2, and AD differs for a single finger.
     - medium
     - The model is re-derived for the fixed band height with end, gap and tile-column terms (uvring layout model). Its optimum is the fewest legal fingers, N* is printed beside each pick, and the drivers take every finger count from it.
     - tests/test_area_model.py on uvr_inv_x1 and ten device-only cases, the tests of tests/test_model.py, and the [[fault]] entry tests/faults/double_fingers.patch, which the faults check of `signoff run` plants and the area-model test catches.
   * - R7
     - Removing the ptap contacts of one ring in a cell with two NMOS rings leaves LVS clean, because the extraction has one substrate node.
     - medium
     - The LVS fault is planted on uvr_inv_x1, whose NMOS ring is its only ptap, and the deck's ring.tie counts contacts per ring hole.
     - The [[fault]] entries of tests/faults/ptap_ties_removed.patch, caught by LVS (the NMOS body on an untied substrate) and by the deck's ring.tie through ``make hardening-cell``, and the deck cases tie_one and tie_none, which count contacts per ring hole. The deck test ``test_ring_tie_sees_one_of_two_nmos_rings_untied`` removes the contacts around the x4 NMOS hole of uvr_buf_x4, a cell with two NMOS rings, and ring.tie finds that hole.
   * - R8
     - The charge-injection search can write its bracket as a critical charge, and one bracket cannot serve x1 and x16.
     - medium
     - Both bracket ends are simulated first, the bracket scales with the node's capacitance and widens 4 times by 4 at most, bisection stops at 1 % within 24 simulations, and a node that never upsets, one that always upsets and one that no state exposes are reported as such, never as a number (uvring charge injection, section 1).
     - tests/test_seu.py: a threshold of 6 fC found within 1 % on a stand-in, also from a bracket that must widen, a held node that never upsets, a node below half the supply that always upsets, a strike of the wrong polarity, the tie cells reported as not exposed, and the estimate check on uvr_inv_x1.
   * - R9
     - Fill and tap cells had no bench, and the deck could pass G0 and drain.spacing with nothing to judge.
     - medium
     - uvr_fill1 has a stated bench with two rows, fill_rail_current and fill_rail_capacitance, at every corner. The hardening table is a CSV file that the Python reader refuses when a row is missing or a value is not parsed.
     - The spec check of `signoff run` on uvr_fill1, the tests of tests/test_tables.py, and the deck tests on an empty layout, on uvr_fill1 given as a cell with devices, and on tables with a missing row, an unparsed value and an unknown unit, all of which fail. The tap cell's bench is a later part (cell:uvr_tap).
   * - R10
     - The whole library came to about 40 minutes on two cores at a 10 ps step, and characterisation alone to 40 minutes at 1 ps.
     - medium
     - The transient step of each grid point is a tenth of the faster of the input ramp and the expected output edge, from 2 ps to 20 ps, and is bounded by a second simulation at 0.4 ps over the whole grid of two cells at two corners. Each side state of an arc is one ngspice run over the whole grid, and every stage's time is recorded.
     - uvring CI times, from the CI runs of commit f9767c2 (457 s on two cores at six cells, a projection of about 1,110 s at the full library), and the step study of uvring characterisation (section 2), whose three points ``test_step_rule_is_within_its_bound`` holds at the typical and the fast corner.
   * - R11
     - With the NWell ending at the cell edge the kit's DRC reported NW.e at the ntap side segments, and strap pieces 0.07 um from the edge broke M1.b across abutments and M1.d.
     - medium
     - The NWell reaches 0.24 um beyond both side edges, no Metal1 but the rails comes within 0.09 um of a side edge, and strap pieces under 0.09 um2 are left out.
     - The checks drc and abutment of `signoff run` on uvr_inv_x1 and uvr_fill1 (the CI run recorded in uvring CI times).
   * - R12
     - Rail contacts at 0.34 um pitch from each cell's origin: in two rows of uvr_inv_x1, the upper one flipped and one site to the right, contacts 0.14 um apart merge into 0.30 x 0.16 um shapes. A scratch run on 2026-12-20, in a throwaway copy of the project drawn with the earlier pitch, of the kit's sg13g2_maximal.drc on that arrangement reported 31 errors (CntB.a1, CntB.b, CntB.b2), and none with the fix.
     - high
     - One rail contact per site, centred at x = 0.24 + 0.48 k, in every cell including the filler. A track lies straight above a rail contact, so the NMOS reach under a crossing keeps the bottom contact below it (0.964 um as drawn under the output of uvr_inv_x1).
     - tests/test_views.py: the rail contacts of every built cell sit on site centres, the offset flipped rows keep square contacts, and the earlier pitch planted in a copy merges them.
   * - R13
     - drain.spacing between any diffusions of different non-rail nets forbids every series stack: the upper NMOS of a NAND2 has its internal node and Y one gate length (0.13 um) apart.
     - high
     - drain.spacing is measured between drain diffusions of different nets on different MOS Activ islands, leaving out the two sides of one transistor's own gate (tech/hardening.csv).
     - The deck case series_stack in tests/test_hardening.py (two NMOS on one island, the inner node 0.13 um from the output), which passes drain.spacing, beside spacing_out (0.99 um between islands), which fails it.
   * - R14
     - In uvr_inv_x1, with the input crossing the middle rings at the NMOS source column and the output at its drain column, the two strap cuts merge into one 1.13 um gap over the whole 0.81 um device. The NMOS diffusion then lies up to 1.01 um from every contact (worked out from the contact rows).
     - medium
     - Two crossings over one finger-type NMOS keep a contacted strap piece between them, 0.66 um of wire spacing or more. The input of uvr_inv_x1 crosses two tracks to the right of the output and joins its gate contacts with short Metal1 jogs in the gate rows.
     - The hardening deck's tap.reach on every cell and on both arrays (``make hardening``).
   * - R15
     - ``make`` accepted bad input silently or half-wrote the views. With tech/template.csv deleted it exited 0 and kept the old GDS and LEF. A PMOS of w=0 built a device with no gate. A cell whose LEF failed left a new site LEF, so the next ``make`` did nothing. The messages for an unset PDK_ROOT, an unknown cell and a missing KLAYOUT_PATH did not say what to set, and README and CI left out OpenROAD and Icarus Verilog.
     - high
     - The Makefile names its tables and builds the GDS with a static pattern rule, so a missing table stops it by name. The schematic reader refuses a width that is not positive, a finger below Act.a (0.15 um) or off the 10 nm finger grid, and a length below Gat.a, and the drivers check every drawn finger the same way. The build driver and the LEF writer write nothing unless every cell given builds, and the site LEF, make's target, is written last. README section 2 and ``.ci/run`` name and check every tool the tests call.
     - tests/test_setup.py (the Makefile, build driver and tool tests) and the schematic and LEF cases of tests/test_views.py.
   * - R16
     - The LEF abstracts gave ANTENNAGATEAREA on inputs but no ANTENNAMODEL, and no ANTENNADIFFAREA on outputs, which the kit's own cells carry and OpenROAD's antenna repair reads.
     - low
     - Inputs carry ANTENNAMODEL OXIDE1, and every output carries the source and drain diffusion under its Metal1's contacts, measured from the GDS (0.4644 um2 on Y of uvr_inv_x1).
     - tests/test_views.py compares the output's ANTENNADIFFAREA with the sum of the AD and AS of the output's terminals in the netlist that ``signoff extract`` writes.
   * - R17
     - The template section on tap reach worked out 0.96 um under one crossing with middle contacts 0.31 um either side of the track. In uvr_inv_x1 the contact right of Y is 0.40 um away, and sampling the drawn layout gave 0.963 um.
     - low
     - The section gives the calculation for any contact positions a and b, its bound of 0.99 um for single centred contacts 0.48 um aside, and the drawn figure of uvr_inv_x1 (0.964 um) from its contact positions.
     - test_worked_reach_matches_the_drawn_layout in tests/test_template.py, which repeats the calculation from the built GDS and compares it with a sampling of the drawn NMOS diffusion on a 2 nm grid. The hardening deck's measurement is a later part (deck:hardening).
   * - R18
     - Drawn to the layout model, the first uvr_inv_x1 left its NMOS ring hole 2.28 um long, where the model gives 1.42 um, because the six-site cell was as wide as its PMOS tile needed. The model's ring-enclosed area then did not describe the drawn device.
     - low
     - Tap Activ fills each band wherever no ring hole is, so every hole is exactly the model's length and a segment is 0.30 um (0.34 um where contacted) or wider. With the model's single-finger PMOS, uvr_inv_x1 is five sites wide.
     - tests/test_area_model.py compares the drawn hole lengths and heights with the model on every built cell and device case.
   * - P3
     - Four planted faults ran ``make hardening``, so every fault copy rebuilt the GDS of all six cells (the patches edit uvring/cells.py), routed the test block again and searched the worst reach on every cell. The faults check took 621 s of the sign-off's 710 s on two cores in the clean-clone run of commit 7b560fa, and the pair array of ``make hardening`` grew with the square of the cell count (100 pairs at six cells). The plan's step 7 could have closed with the whole of CI still over its budget.
     - high
     - ``make hardening-cell CELL=NAME`` rebuilds and checks one cell with every rule and no reach search, and each hardening fault names the cell it is planted in. The pair array gave way to an array with one row for each edge profile, which grows with the cells times the profiles. Step 7 closes only on a projection of the whole of CI within 35 minutes on two cores.
     - The faults check of ``signoff run`` catches each hardening fault through ``make hardening-cell`` (72 s for all six faults on two cores at commit f9767c2). ``test_every_cell_meets_every_edge_profile``, ``test_added_cell_meets_every_edge_profile``, ``test_array_without_a_row_misses_its_profile`` and ``test_edge_array_grows_with_the_cells_times_the_profiles`` of tests/test_hardening.py. uvring CI times, section 2: the projection of about 1,110 s on two cores at the full library.
   * - P4
     - The step rule was to be held at the typical corner only, but the fast corner has the library's fastest output edges (the clock buffer bench's rise is 233 ps at fast against 325 ps at typical), so an output edge expected from the typical corner is about 1.4 times too long there, where a step tied to the input ramp already missed a transition by 5.3 %.
     - medium
     - The expected output edge of the step rule takes a slope for each corner's process (1.85 ns/pF at the fast corner against 2.9 ns/pF at the typical one), and the whole-grid study and the three points held in CI run at the typical and the fast corner.
     - ``make study`` on the code of commit f9767c2: no point of uvr_inv_x8 and uvr_clkbuf_x16 past the bound at either corner, the worst at 0.37 of it (uvring characterisation, section 2). ``test_step_rule_is_within_its_bound`` at typ_1p20V_25C and fast_1p32V_m40C.
   * - P1
     - The tap columns between the tiles of a tiled PMOS hang from the top ring and stop below the PMOS band, so all tiles of a device share one comb-shaped hole: the ntap hole of uvr_inv_x8 holds 4 islands and that of the x4 stage of uvr_buf_x4 holds 2. A rule of one island per hole would fail these correct cells.
     - high
     - ring.own counts devices, a device being the MOS islands that one connected GatPoly region crosses (tech/hardening.csv and the deck).
     - The deck case own_tiles (three tiles in one comb-shaped hole, clean) and own_fingers (one island of two joined fingers, clean) of tests/test_hardening.py, every built cell clean in ``make hardening``, and ``test_ring_own_finds_two_holes_merged`` on a copy of uvr_buf_x4.
   * - P2
     - uvr_fill1 draws tap strips without side segments, so between two cells, in the rows array and in the routed block it closes empty ptap and ntap holes (0.48 x 1.72 um and 0.48 x 2.36 um), which a rule of exactly one island per hole would report.
     - high
     - ring.own allows at most one device in a hole, so an empty hole passes.
     - The deck case own_empty (a device and an empty hole beside it, clean), and the arrays and the routed block clean in ``make hardening``.
   * - R19
     - ring.tie counted a contact of the neighbouring ring. In uvr_buf_x4 with the ring contacts of its x4 NMOS hole removed, the contact (1.600, -0.080; 1.760, 0.080) of the x1 hole's bottom segment, 0.308 um from the x4 hole's corner, still counted, because the square corners of the 0.30 um band reached it.
     - medium
     - The band is grown from the hole by the inscribed circle of the ring width, so a contact counts only where it lies within the ring width, Euclidean, as every other distance of the deck.
     - ``test_ring_tie_leaves_out_a_contact_beyond_a_corner`` on a copy of uvr_buf_x4, and the deck cases tie_29 (a contact 0.29 um from the hole counts) and tie_corner (0.308 um beyond a corner does not).
   * - R20
     - Cutting the tap column that two NMOS holes of uvr_buf_x4 share merges the holes, and no rule fired: every island still lay in a hole of ptap Activ, though two transistors shared one ring.
     - high
     - The rule ring.own: at most one device in each ring hole, reported in its own category.
     - ``test_ring_own_finds_two_holes_merged`` on a copy of uvr_buf_x4, and the deck cases own_two and series_stack, which fail ring.own.
   * - R21
     - build/extracted/uvr_inv_x1.spice cut to half its length went unnoticed: ``make lib`` exited 0, because make did not track the extraction and the characteriser did not check the netlist.
     - medium
     - The extraction of each cell is a make target of its GDS, its schematic and the sign-off configuration, and the characteriser refuses a netlist that does not hold the cell's subcircuit once from its .subckt line to an .ends, naming the file.
     - ``test_truncated_netlist_fails_naming_it`` and ``test_netlist_without_the_cell_once_fails`` of tests/test_characterise.py.
   * - R22
     - A cell named twice in the cell list of signoff/uvring.toml was accepted, and the cell list was kept in four places (Makefile, signoff/uvring.toml, uvring.characterise and the layout model's plan), held together only by tests.
     - medium
     - [library] cells of signoff/uvring.toml is the one list, read by the Makefile and every module through ``python -m uvring.library``, which refuses a cell named twice and one without a recipe and a schematic, naming it. The layout model's plan stays the plan of the whole library, built or not.
     - ``test_bad_cell_list_stops_make_with_the_cell``, ``test_garbled_cell_list_fails`` and ``test_makefile_builds_the_listed_cells`` of tests/test_setup.py.
   * - R23
     - ``make block`` read the committed lef/ and lib/, not the views just built, so a user who edited a cell, ran ``make`` and then ``make block`` routed the old abstracts.
     - medium
     - The platform reads the folder that UVRING_VIEWS names (the committed views by default), and ``make block`` gives it build/ and depends on build/lef and build/lib. README says which views it reads.
     - ``test_block_routes_the_views_just_built`` and ``test_platform_reads_the_views_it_is_given`` of tests/test_setup.py.
   * - P5
     - uvr_clkbuf_x16's x4 first stage is narrower than sg13g2_buf_16's, so the critical-charge floor can ask for a resize, and the ratio sweep takes each stage's NMOS from the schematic, so the recorded ratio of 2.12 would move while the test holds a new sweep within 0.005 of it.
     - medium
     - A resized clock cell reruns the sweep, re-records its ratio and widths, and reruns its bench at every corner.
     - The study of commit 33376b2 found uvr_clkbuf_x16's least critical charge above sg13g2_buf_16's (146.87 fC against 143.31 fC), so no clock cell was resized and the ratio test and the spec row clkbuf_rise_fall stand as they were. The first stage of uvr_buf_x4, which is no clock cell, was resized (uvring charge injection, section 3).
   * - P6
     - With every device of the DICE flip-flop at x1, transmission gates included, D rising while CLK is low never writes the master (its N1 stays at 0.03 V at every corner). With x4 data inverters the master is written, but the slave's write pulls the master's N1 to 0.81 V at slow_1p08V_125C, 25 % of the rail.
     - high
     - A width chain of about x6 data inverters, x3 master core, x0.5 slave core and x1 transmission gates, with the area estimate raised to about 114 sites.
     - The write bench of uvr_dff_x1 at every corner (the master's nodes within 10 % of their rails while the slave is written), as the sign-off's rows dff_write_master_held, dff_write_q_high and dff_write_q_low on the extracted cell (R30).
   * - P7
     - Counted as uvring CI times counts, the next release brings CI to about 67 minutes on two cores, and to 114 minutes at the loaded run's factor of 1.69.
     - high
     - CI runs the charge-injection study at the typical corner on the library's cells only. The kit cells' strikes, the slow corner, the flip-flop's pair strikes and the gcd block are named studies, the flip-flop's constraint searches start from the committed Liberty's values, and the projection is made from the slower of two runs and held under 50 minutes.
     - uvring CI times, section 6, for the split of the charge-injection stage (R26), and section 12 for the flip-flop's Liberty, whose searches from the committed values verify each point in one ngspice process of two trials, and for the flip-flop's strikes, which make seu leaves to the named study (seu:uvr_dff_x1). The gcd study is not yet written (study:gcd_benchmark).
   * - P8
     - block/dont_touch.tcl marks every net and instance, and the clock tree builder walks through the written buffers to the leaf nets, which it cannot rewrite (ODB-0370). Skipping those nets leaves zero sinks, and any buffer it inserts breaks the final-netlist test.
     - high
     - The leaf nets and the flip-flops are left out of dont_touch, and the final-netlist test holds the written instances and nets unchanged and allows the builder's buffers.
     - The CTS log test (16 sinks on the three leaf nets) and the final-netlist test of tests/test_block.py on the block with its shift register of six flip-flops, with the tree builder's nine uvr_clkbuf_x4 beside the written instances (uvring test block, section 3).
   * - P9
     - The 2.24 um series PMOS of uvr_nor2_x2 has drains on both sides, so a tile keeps G0 to both tap columns and its centre drain lies 1.13 um from a contact, over tap.reach. The model's 0.21 um source gap also misdescribes such devices (1.61 um drawn against 1.42 um for the upper NMOS of uvr_nand2_x1).
     - high
     - A series device with no diffusion on a rail takes G0 on both sides in the model, and a series PMOS over 1.44 um is drawn as parallel single-finger devices in holes of their own.
     - The area-model test and the hardening deck on the four gates. Not yet written: the gates are not built (cell:uvr_nand2_x1, cell:uvr_nand2_x2, cell:uvr_nor2_x1, cell:uvr_nor2_x2).
   * - P10
     - platform/uvring/config.mk exports the switches that keep the test block as written, and ORFS reads the platform after the design, so gcd would run with none of the kit run's repairs, uvr_clkbuf_x16 as its only tree buffer and ABC_DRIVER_CELL unset, where synthesis stops.
     - medium
     - The switches move into block/config.mk, and the platform names ABC_DRIVER_CELL, ABC_LOAD_IN_FF, the tie-low cell and the three clock buffers.
     - The gcd study and the test block's final-netlist test. Not yet written: the gcd study needs the gates and the flip-flop.
   * - P11
     - With CLK low, Q = 0 and D = 0, a strike on a clock-phase node that opens both latches passes a 0, and the search reports no upset.
     - medium
     - For the clock-phase and data-inverter nodes D is held at the complement of the stored value.
     - A case of the search on the flip-flop with a known race-through. Not yet written: the flip-flop is not built (cell:uvr_dff_x1).
   * - P12
     - A side ring segment shared across the cell boundary leaves 0.15 um of tap in each cell, under ring.width, and no contact fits inside the Metal1 keep-out, which leaves the PMOS of uvr_inv_x1 1.25 um from a contact.
     - low
     - The area study shares only the NMOS-band side segments and judges their ring.width in the arrays.
     - The area study's deck runs. Not yet written: the area study is the last step of the order of work.
   * - R24
     - The output X of uvr_buf_x2 held 32.64 fC against an n+ strike, under the 32.94 fC of sg13g2_buf_2's output. A node held high is restored by the output-stage PMOS alone, and the drive of an x2 cell does not fix that width to the kit's 2.24 um.
     - medium
     - The output-stage PMOS of uvr_buf_x2 is 2.40 um (one tile of two 1.20 um fingers). Its output holds 34.70 fC in the run of commit 3bbb904, with the cell's least charge, 29.50 fC on n1, its input capacitance and its area unchanged (uvring charge injection, section 2).
     - The spec row seu_uvr_buf_x2_x of ``signoff run`` (at least 32.94 fC), and ``test_record_holds_the_library_as_built`` of tests/test_seu.py, which holds the study's record to the cell as drawn.
   * - R25
     - A tap that does not reach its rail still counted. In a copy of uvr_clkbuf_x16 with one PMOS tap column cut from the top ring and the VDD rail, four contacts on a floating island gave a PMOS reach of 0.945 um where without them it is 1.264 um. In a copy of uvr_inv_x1 with Metal1 joining the ptap ring to the ntap ring, so that the ptap ring sits on VDD, the deck was clean.
     - high
     - Tap Activ joins the deck's nets through its contacts, and a contact counts in ring.tie and tap.reach only where its tap Activ is on the ring's own rail (VSS for ptap, VDD for ntap). A contact whose Metal1 pad stands alone still ties through the ring's Activ (uvring hardening deck, section 2).
     - ``test_floating_tap_column_does_not_tie`` (4 markers in tap.reach) and ``test_ptap_ring_joined_to_vdd_does_not_tie`` (2 markers in ring.tie) of tests/test_hardening.py on copies of the built cells, the deck cases tie_activ (clean), tie_floating, tie_other_rail and reach_untied, and every built cell, both arrays and the routed block clean in ``make hardening``.
   * - R26
     - The charge-injection stage struck the kit's cells and the slow corner on every landing. In the review's idle two-core run of commit 82ae57e it took 316 s of 1317 s, and it would grow with the next release.
     - medium
     - ``make seu`` strikes the library's cells at the typical corner, which the spec rows and the family orders need, and takes the kit cells' figures from the committed record of the named study ``make seu-study``, which strikes the kit's cells and both corners (uvring charge injection, section 1).
     - ``test_record_holds_the_library_as_built`` (a cell changed without a new study fails), ``test_record_that_differs_from_the_run_is_named`` and ``test_record_missing_a_cell_or_garbled_fails`` of tests/test_seu.py, and uvring CI times, section 6.
   * - R27
     - With uvr_tap named as the library's tap cell in [library] tap of signoff/uvring.toml, the sign-off judged the cells as cells that do not tie their own wells. Its LVS then left each cell's ties out, and the planted fault tests/faults/ptap_ties_removed.patch, which removes the only ptap ties of uvr_inv_x1, passed LVS in the faults check (a run on the tree of commit b31714b with the setting).
     - high
     - uvr_tap is not named in [library] tap. It is a row cell like any other to the sign-off, judged by its rail bench, and only its LEF abstract marks it as a well tap (CLASS CORE WELLTAP) for the flow, from uvring.library.TAP_CELL, which the platform's TAP_CELL_NAME must equal.
     - The faults check of ``signoff run``, where LVS catches ptap_ties_removed again (7 of 7 faults caught without the setting), and ``test_platform_names_both_fillers_and_the_tap_cell`` of tests/test_block.py.
   * - R28
     - The template's signal pins are Metal1, and in Metal1 alone no two-input gate can be drawn. The parallel pair's gate row holds the two inputs on either side of the output, because its drains face each other between the gate contacts, while the stack's gate row holds both inputs on the same side of the output, so in one metal the output must cross an input. At x2 the lower stack device's middle drain is also shut in by its source columns.
     - high
     - The output of each two-input gate joins its NMOS and PMOS halves on Metal2, a 0.20 um wire on an M2 track through Via1 pads, and the LEF gives the pin Y on Metal1 and Metal2 (uvring cell template, section 5). The inputs and the inner node stay in Metal1. The middle straps are now cut over their full height wherever signal Metal1 comes within M1.b of them, because a Via1 pad in a gate row only grazes the strap and left a 0.13 um notch that the kit's DRC reported (M1.b).
     - The kit's DRC, LVS, LEF, abutment and original checks of ``signoff run`` on all four gates, the routed test block with every gate (0 routing violations), and ``make hardening`` on the cells, the arrays and the block.
   * - R29
     - The flip-flop's width chain of P6 (x6 data inverters, x3 master core, x0.5 slave core and x1 transmission gates) did not write the master at fast_1p32V_m40C in the write bench (benches/dff_write.sp, as committed at 0b6f0e8, run by ngspice on schematics that differed only in those widths): with D changed 1 ns before the clock's edge, Q kept its first value and the master's nodes stood at the opposite rails. At the typical and the slow corner it passed, with the master's nodes 6.1 % and 5.6 % from their rails while the slave was written.
     - high
     - The master's transmission gates are widened to NMOS 0.80 um, the widest single finger of the NMOS band, and PMOS 1.68 um (x1.5). With them the master is written at all three corners and its nodes stay 5.5 %, 5.2 % and 5.6 % from their rails at the typical, slow and fast corners, in the bench on the schematic of commit aa49d39. x1.5 gates with a 1.11 um NMOS gave the same figures, and x8 data inverters with x1 gates also passed, at more area.
     - ``test_schematic_is_written_and_holds_its_master`` of tests/test_dff.py at the three corners, ``test_x1_throughout_is_never_written`` on the planted fault tests/faults/dff_x1_throughout.patch, and the bench's rows of the sign-off on the extracted cell with the faults check's entry of the same patch (R30).
   * - R30
     - On the extracted flip-flop, with D changed as late as a setup defined by the push-out of clock-to-Q alone (0.2336 ns for a rising D at the typical corner and the first grid point, from a characterisation of the extraction of the cell with x2 clock inverters, run with the code of the working tree before commit 463e720), Q took D but the master's nodes stood 70.6 %, 70.1 % and 69.5 % from their rails at the typical, slow and fast corners while the slave was written, in the write bench with that corner's setups. The master was still being written at the clock edge, and its nodes reached the rails only with D 150 ps earlier (6.95 % at the typical corner). With the planned x1 clock inverters the extraction's clock phases, about 24 fF and 32 fF of wiring across the 80 um cell, gave a clock-to-Q of 334 ps at the fastest transitions and least load.
     - high
     - The flip-flop's setup and pulse widths now also ask that each of the master's four nodes stay within 9 % of a rail from the checked rising clock edge to the reading, in the reference trial too (uvring characterisation, section 7), so the Liberty's setup is the one at which the write bench holds. The clock inverters are x2 (NMOS 1.48 um, PMOS 2.24 um), which made the cell one site wider, and the planted x1-throughout fault sets them back to x1 with the rest.
     - The sign-off's rows dff_write_master_held, dff_write_q_high and dff_write_q_low at every corner, with D at the committed Liberty's setups, ``test_bench_takes_each_corners_setup_from_the_liberty`` and ``test_extracted_cell_with_d_a_fifth_later_than_its_setup_fails`` of tests/test_dff.py, and the faults check's entry of tests/faults/dff_x1_throughout.patch.
   * - R31
     - Tables of 9f12dcd read by straight lines missed the cells by up to 51 % below 0.0234 pF per drive.
     - high
     - A 10 x 9 grid, denser at short and long transitions and small loads (uvring characterisation, section 1).
     - ``test_shipped_tables_hold_between_index_points``
   * - R32
     - At 2bd2ca2 the least high CLK pulse was the slave's metastable point: clock-to-Q 2.5 to 3 times a wide pulse's.
     - high
     - Pulse-width trials ask the 10 % push-out of setup and hold (uvring characterisation, section 7).
     - Sign-off rows dff_pulse_high_pushout, dff_pulse_low_pushout.
   * - R33
     - At dc32363 a NOR2's A rise from rest was up to 7.4 % later than the Liberty.
     - high
     - Each edge is characterised from the DC operating point (uvring characterisation, section 1).
     - Sign-off row settled_arcs.
   * - R34
     - At e608983 stacked NOR2 rises and NAND2 falls after 0.3 to 10 ns holds missed the Liberty by up to 8.8 %.
     - high
     - Tables take the middle of rest and short-hold edges (uvring characterisation, section 1).
     - Sign-off row held_arcs.
