=========================
uvring characterisation
=========================

1. Method
=========

Every cell with logic is characterised by ``python -m uvring.characterise`` at the three locked corners (typ_1p20V_25C, slow_1p08V_125C and fast_1p32V_m40C), and the results are written as the whole libraries lib/uvring_CORNER.lib. The method is summarised below.

=====================  ==========================================================================================
Item                   Method
=====================  ==========================================================================================
Netlist                build/extracted/CELL.spice, as written by ``signoff extract signoff/uvring.toml CELL``
Models                 the kit's corner libraries for MOS (lv and hv), resistors, capacitors, HBT and diodes, the bondpad include and the kit's OSDI models, as the sign-off loads them, with seed 1
Grid                   10 x 9: input transitions 0.0186, 0.032, 0.055, 0.0966, 0.174, 0.3294, 0.6408, 1.0, 1.6 and 2.5074 ns, and loads 0.001 pF, then 0.0015, 0.004, 0.0105, 0.0234, 0.039, 0.0648, 0.14 and 0.3 pF times the drive
Thresholds             50 % for delay, 20 to 80 % for input and output transitions
Input waveform         a straight ramp of 0 to 100 % in (input transition) / 0.6, each edge in a transient of its own that starts from the DC operating point, and in a two-input gate the opposite edge after the hold too
Transient step         a tenth of the faster of the input ramp and the output edge expected at the grid point, from 2 ps to 20 ps (section 2)
Side states            every state of the other inputs that lets an arc through; each entry is the slowest of them
Pin capacitance        charge drawn from the input source over an edge, divided by the swing, at input transition 0.3294 ns and load 0.0648 pF times the drive; the range covers every grid point
Leakage                supply current times VDD at DC, in every input state; the cell's leakage is their mean
Internal energy        energy drawn from VDD over the edge's window, less the leakage of the state after the edge over the window, and less C VDD times the output's rise over the window where the output rises
=====================  ==========================================================================================

Each side state of each arc at each corner is one ngspice process, one thread, in its own folder under build/characterise, and it runs the 90 grid points in turn, so that the kit's models are read once for all of them. Each grid point gets its own edges and step, and two transients, the input rising and then falling, each of which starts from the DC operating point with the input at its first level, so that each edge is timed on the cell at rest. The ramp starts at 0.2 ns, and the transient runs on for 0.25 ns plus 2.5 times the slowest output edge that the library's cells give at that load and corner after the ramp ends (the hold, section 2). In a cell with devices in series (the NAND2 and NOR2 gates, whose ``stack`` in uvring/characterise.py is 2), each transient then makes the opposite edge at the end of the hold and runs the hold again after that ramp, so that each edge is timed a second time just after the output has settled (next paragraph). The output must lie within 2 % of one rail as each ramp starts and within 2 % of the other at the end of its hold. The processes run in a pool whose worker count is ``JOBS``, or the number of cores the process may run on where ``JOBS`` is not set, and the largest cells (by the MOS in their extracted netlists) start first. ngspice now and then gives up at the end of an input ramp ("timestep too small") at one step and not at another, so an aborted run is repeated at 0.5 and then 0.25 of the step, and a run that still aborts stops the characterisation. No table entry is written from a run with a missing or garbled measurement.

A cell's inner nodes can keep a charge after an edge that they lose only slowly, and a delay then depends on how long the input has held its level. In uvr_nor2_x1 and uvr_nor2_x2, with A high and B low, the node between the two PMOS is pulled towards the low output only through B's PMOS. It stands well above its DC value after the output has fallen and drains towards it by subthreshold conduction over microseconds, and A's PMOS must charge it again when A falls. The node between the NAND2's two NMOS, with A high, keeps the charge of B's last edge in the same way. The output's edge through the stack, the NOR2's rise from A and the NAND2's fall from B, is therefore latest, with the shortest transition, in a cell at rest, and soonest, with the longest transition, when the input makes it just after the output has settled from the opposite edge. With the input held 0.3 ns after that edge's ramp, the rise of uvr_nor2_x2 from A came up to 6.8 % sooner than at rest and its transition up to 8.8 % longer, and the fall of uvr_nand2_x2 from B up to 4.8 % sooner with its transition up to 7.4 % longer, over the three corners, every input transition and the first three loads (the runs of the benches held and settled below, on the tree of commit b75bd31). The tables of the two-input gates take the middle of the two ends: each delay and transition is the mean of the edge from rest and the same edge after the characteriser's hold, so that the edges after holds of 0.3, 1, 3 and 10 ns and from rest all lie within the 5 % or 2 ps of the tables (the two benches below). For uvr_nor2_x2 at the typical corner, 0.174 ns and 0.001 pF, the table gives 0.0807 ns, between 0.0836 ns from rest and 0.0779 ns with A held high 0.3 ns. Energy and input capacitance are those of the edge from rest. The energy that the supply puts into the load is taken as C VDD times the output's rise over its window, whether or not the output has settled by the window's end, so the internal energy does not follow the length of the hold.

The internal energy keeps the energy of each edge where the supply spends it. When the input of uvr_inv_x1 rises, its coupling to VDD returns charge to the supply, so the output's fall energy is slightly negative at small input transitions (down to -0.0007 pJ at the typical corner in lib/uvring_typ_1p20V_25C.lib of commit 2526de6). The sum of rise and fall energy is what the sign-off compares with its own simulation.

The Verilog models (verilog/CELL.v, written by ``python -m uvring.verilog``) take their specify delays from the typical Liberty at input transition 0.0966 ns and load 0.0234 pF times the drive (the fourth input transition and the fifth load). Their power pins are declared under ``USE_POWER_PINS``.

OpenSTA reads a table at any point inside its index range by straight lines between the index points on each axis, so the tables must hold the cell there too. ``python -m uvring.between CELL ...`` (uvring/between.py) re-simulates every delay arc of the named cells at each corner, with the Liberty's own input ramp, the side inputs at their non-controlling levels and an ideal capacitor as load, at points between the index points of the shipped tables lib/uvring_CORNER.lib: at 0.2 and 0.5 of the first load step and the middle of every later one, each at the middle of the first and of the last step of input transition, 14 points an arc. Each delay and transition must lie within 5 % or 2 ps (whichever is larger) of the value that the table gives there, the slowest side state's where an arc has several; the flip-flop's clock-to-Q arc runs in its clock run. It runs the characteriser's own transients, so for the two-input gates each figure is the same middle of the edge from rest and after the hold, which the benches settled and held below re-simulate apart. ``test_shipped_tables_hold_between_index_points`` runs it on every cell of the library in CI, and ``test_table_value_is_the_one_opensta_reads`` holds the reading of a table against OpenSTA's own (``report_dcalc``) for uvr_inv_x1 at 0.05 ns and 4.1 fF.

The sign-off holds the tables to the cells at rest with decks written apart from the characteriser's, which take from it only the thresholds, the input ramp, the cells' functions and the shares of the step at which a run that ngspice gave up is repeated. ``python -m uvring.settled`` (uvring/settled.py), which it runs at each corner as the command bench settled (row settled_arcs), applies each input edge of every combinational arc and side state in a transient of its own from the DC operating point, on the sign-off's models and extracted cells, with the Liberty's ramp and an ideal capacitor as load, at every input transition and the first three loads of the shipped index. ngspice's own measure times each edge, and each delay and transition must lie within 5 % or 2 ps of the table at the same grid point. In the run of the bench (``signoff sim signoff/uvring.toml settled``) on the tree of commit b75bd31 none of the 2400 figures of a corner lay past the bound. The worst lay at 0.82, 0.85 and 0.63 of it at the typical, slow and fast corners, each in the A to Y rise of uvr_nor2_x2 at 0.001 pF, whose tables lie half way to the edge after a short hold: its transition at 0.3294 ns and 0.6408 ns and its delay at 0.0966 ns.

``python -m uvring.settled --held``, which the sign-off runs at each corner as the command bench held (row held_arcs), holds the same tables to the edges through a series stack after a short hold. It takes every arc of the four two-input gates whose output edge runs through devices in series, the NAND2's fall and the NOR2's rise from either input, and finds them in the cell's schematic: a device in series is one whose drain or source is a net that is neither a port nor any device's gate. Each transient starts from the DC operating point with the input at the level that the timed edge ends at, makes the opposite edge, holds 0.3, 1, 3 or 10 ns after its ramp and then makes the timed edge, at every input transition and the first three loads, with the step, the load and the bound of the bench settled. ngspice's measure reads the delay, the transition and the output's level from the timed edge on, and the output must start the edge within 2 % of its rail. ngspice gives up ("timestep too small") at the end of the slowest ramp in some of the 10 ns runs, so in both benches a point whose transient aborted is run again alone at 0.5 and then 0.25 of the step, and a point that aborts at every step fails. In the run of the bench (``signoff sim signoff/uvring.toml held``) on the tree of commit b75bd31 none of the 1920 figures of a corner lay past the bound. The worst lay at 0.80, 0.83 and 0.61 of it at the typical, slow and fast corners, each in the A to Y rise of uvr_nor2_x2 0.3 ns after A's rise at 0.001 pF: its transition at 0.3294 ns and 0.6408 ns, 0.0688 ns and 0.1249 ns against the tables' 0.0662 ns and 0.1199 ns, and its delay at 0.0966 ns.

The grid is denser than the kit's where the cells' delay and transition bend most, so that those straight lines hold: below the kit's second transition (0.032 and 0.055 ns), toward the slowest (1.0 and 1.6 ns in place of the kit's 1.263 ns), and at small loads (0.0015, 0.004 and 0.0105 pF times the drive below 0.0234, and 0.039 and 0.14 above it). It keeps the kit's transitions and loads that the Verilog models, the pin capacitance, the datasheets and the comparisons of section 3 read, and at those points the Liberty of commit 44e58bb holds the same values as that of commit 9f12dcd, on the kit's 7 x 7 grid. On the Liberty of commit 44e58bb, and again on those of commits 2526de6 and b75bd31, the bench, run on every cell at the three corners, found all of its 4536 figures within the bound. The worst lay at 0.80 of it, the rise of uvr_clkinv_x8 at the fast corner, 2.0537 ns and 0.058 pF (0.1087 ns against the table's 0.1045 ns), and the flip-flop's clock-to-Q at 0.14 of it. On the kit's grid (the Liberty of commit 9f12dcd) 563 of 3528 figures lay past it, every one at a load below 0.0234 pF times the drive, and delays up to 51 % later than the tables.

2. Step and parasitics
======================

The largest step of each transient follows its grid point. It is a tenth of the faster of the input ramp (the input transition over 0.6) and the output edge expected at that point, and lies between 2 ps and 20 ps. The expected edge is the fastest 20 to 80 % output transition that the library's cells give there, the larger of two lower bounds read from the Liberty of commit 7b560fa. The first is a slope times the load per unit of drive, the least slope over the cells at the fastest input (2.9 ns/pF at typ_1p20V_25C, 4.5 ns/pF at slow_1p08V_125C and 1.85 ns/pF at fast_1p32V_m40C, the last from the rise of uvr_clkbuf_x16). The second is 0.03 times the input transition, because a buffer's first stage sharpens a slow input (0.031 for uvr_buf_x4 at the fast corner and the smallest load). A step tied to the input ramp alone moved a fall transition of uvr_inv_x8 by 5.3 % at input transition 2.5074 ns and load 0.001 pF, where the output switches far faster than the input ramp, and the fast corner's edges are the library's fastest, so both bounds and the corner enter the rule.

The hold, the time that each transient runs on after its input ramp, is 0.25 ns plus 2.5 times the most slope over the cells (4.6, 7.0 and 2.95 ns/pF at the three corners) times the load per unit of drive. In the runs of commit 7b560fa the output of every cell settled within 2 % of a rail no later than 2.1 times that slope times the load after the end of the ramp (uvr_buf_x4 at the fastest input and its largest load, at all three corners), and the settle check still stops a run whose output has not settled.

``make study`` (``python -m uvring.characterise --step-study uvr_inv_x8 uvr_clkbuf_x16``) runs every grid point of both cells at the typical and the fast corner with the rule, again at a fixed 0.4 ps and again at a fixed 2 ps, with the same edges. Every timing figure must lie within 1 % or 1 ps (whichever is larger) of the 0.4 ps run, and the sum of rise and fall internal energy within 2 %. The run on the code of commit f9767c2 (four workers) found no point past the bound. The table gives the worst point of each figure, as a share of its bound, with the input transition and load where it lies.

================  ==============================  ==============================  ==============================  ==============================
Figure            uvr_inv_x8, typ                 uvr_inv_x8, fast                uvr_clkbuf_x16, typ             uvr_clkbuf_x16, fast
================  ==============================  ==============================  ==============================  ==============================
Cell rise         0.10 (0.0966 ns, 0.5184 pF)     0.11 (0.0966 ns, 0.864 pF)      0.09 (0.3294 ns, 1.0368 pF)     0.17 (0.174 ns, 1.728 pF)
Cell fall         0.13 (0.0966 ns, 0.5184 pF)     0.11 (0.0966 ns, 0.864 pF)      0.07 (0.3294 ns, 1.0368 pF)     0.13 (0.174 ns, 1.728 pF)
Rise transition   0.17 (0.174 ns, 0.1872 pF)      0.15 (0.3294 ns, 0.864 pF)      0.35 (0.6408 ns, 0.624 pF)      0.37 (0.6408 ns, 1.0368 pF)
Fall transition   0.35 (0.174 ns, 0.5184 pF)      0.29 (0.174 ns, 0.5184 pF)      0.28 (1.263 ns, 1.0368 pF)      0.29 (1.263 ns, 1.0368 pF)
Energy            0.12 (0.174 ns, 0.5184 pF)      0.23 (0.174 ns, 0.864 pF)       0.06 (0.6408 ns, 1.0368 pF)     0.15 (0.174 ns, 1.728 pF)
================  ==============================  ==============================  ==============================  ==============================

The worst timing figure is the rise transition of uvr_clkbuf_x16 at the fast corner, 0.37 of its bound (0.134627 ns against 0.134133 ns). The processor time of the whole grid of each run is given below.

========================  ===========  ===========  ===========  ================
Cell and corner           Rule         0.4 ps       2 ps         Rule over 2 ps
========================  ===========  ===========  ===========  ================
uvr_inv_x8, typ           14 s         244 s        42 s         0.34
uvr_inv_x8, fast          13 s         220 s        37 s         0.34
uvr_clkbuf_x16, typ       24 s         447 s        118 s        0.20
uvr_clkbuf_x16, fast      22 s         423 s        90 s         0.24
Both cells and corners    73 s         1,334 s      287 s        0.25
========================  ===========  ===========  ===========  ================

The rule costs a quarter of a fixed 2 ps step over both grids. The ceiling and the share were chosen in trial runs of the same comparison on uvr_inv_x8 before commit d4e5b11, whose measurement of energy was still the earlier one. There a 100 ps ceiling left the energy of the largest loads at 0.95 of its bound at the fast corner, against 0.25 with 20 ps, and a share of a fifth in place of a tenth put the fall transition past its bound (1.05 of it) for about 20 % less time. Three points of the study run again in every CI run, at the typical and the fast corner, in ``test_step_rule_is_within_its_bound``: the fastest point, the slowest input with the smallest load, and the largest point of uvr_inv_x8, the cell of the library whose edges are fastest.

The energy is also held against a second simulation with a longer hold. ``test_energy_does_not_follow_the_hold`` runs uvr_buf_x4 at the slow corner, the fastest input and its largest load, where the output is least settled at the end of the hold, with the hold and with twice its share, and the rise and the fall energy must agree within 1 %. ``test_hold_lets_the_largest_load_settle`` runs uvr_inv_x1 at the same point, which settles with the rule's hold and must fail the settle check with 0.6 times the expected edge in its place.

The study of wire resistance compares the middle grid point (input transition 0.3294 ns, load 0.0648 pF) of uvr_inv_x1 extracted with ``parasitics = "rc"`` (tests/cases/characterise/rc.toml) with the default extraction (``make study``, ``--rc-study``). The run on the code of commit b379894 gave the differences below, at the fixed 2 ps step of that commit.

====================  ========================
Figure                Default to rc extraction
====================  ========================
Cell rise             +0.22 %
Cell fall             +0.33 %
Rise transition       +0.42 %
Fall transition       +0.68 %
====================  ========================

The difference with wire resistance stays under 2 % at the middle grid point, so the default extraction (capacitance only) is kept.

3. Comparison with the kit
==========================

The figures of this section come from the Liberty of the commits named with each table. At their three grid points, lib/uvring_typ_1p20V_25C.lib as written at commit f9767c2, with the step rule and the present measurement of energy, differs from lib/uvring_typ_1p20V_25C.lib of commit 7b560fa by at most 0.34 % in delay and transition and 0.6 % in energy, for each of the four cells with arcs, so the ratios below move by at most 0.01.

The table compares uvr_inv_x1 with the kit's sg13g2_inv_1 from the two typical Liberty files, lib/uvring_typ_1p20V_25C.lib as written at commit b379894 and the kit's sg13g2_stdcell_typ_1p20V_25C.lib, at three grid points. The energy is the sum of rise and fall internal energy.

=======================  ===============  =========  =========  =======
Figure                   Point            uvring     Kit        Ratio
=======================  ===============  =========  =========  =======
Cell rise (ns)           0.0186, 0.001    0.0205     0.0206     1.00
Cell fall (ns)           0.0186, 0.001    0.0188     0.0199     0.95
Rise transition (ns)     0.0186, 0.001    0.0133     0.0126     1.05
Fall transition (ns)     0.0186, 0.001    0.0101     0.0104     0.97
Energy (pJ)              0.0186, 0.001    0.00389    0.00307    1.27
Cell rise (ns)           0.3294, 0.0648   0.3326     0.3633     0.92
Cell fall (ns)           0.3294, 0.0648   0.3016     0.3372     0.89
Rise transition (ns)     0.3294, 0.0648   0.2789     0.3104     0.90
Fall transition (ns)     0.3294, 0.0648   0.2142     0.2576     0.83
Energy (pJ)              0.3294, 0.0648   0.00433    0.00341    1.27
Cell rise (ns)           2.5074, 0.3      1.9256     2.0554     0.94
Cell fall (ns)           2.5074, 0.3      1.7920     1.9242     0.93
Rise transition (ns)     2.5074, 0.3      1.4459     1.6675     0.87
Fall transition (ns)     2.5074, 0.3      1.1723     1.4303     0.82
Energy (pJ)              2.5074, 0.3      0.00753    0.00597    1.26
Input capacitance (pF)   all              0.00367    0.00287    1.28
Leakage (pW)             mean of states   45.76      63.00      0.73
=======================  ===============  =========  =========  =======

The points are given as input transition (ns) and load (pF). uvr_inv_x1 has the kit's device widths, and its delays lie within 0 to 18 % of the kit's. Its input carries 28 % more capacitance and each cycle 27 % more energy, from the longer gate wiring and the wider drains of its ringed layout. The sign-off's check arcs simulates the same tables again at each corner and held every table, the pin capacitance, the three leakage states and the energy within its bounds in the run at commit b379894.

The central cells uvr_inv_x8 and uvr_buf_x4 compare with the kit's sg13g2_inv_8 and sg13g2_buf_4 as below, from lib/uvring_typ_1p20V_25C.lib as written at commit 9a5cb5e for uvr_inv_x8 and at commit 33376b2 for uvr_buf_x4, whose first-stage PMOS the charge-injection study widened to 1.44 um, and the kit's typical Liberty, on the kit's grid for their drive (loads up to 2.4 pF and 1.2 pF).

=======================  ===============  ===============  ===============  ===============  ===============  ===============
Figure                   Point            uvr_inv_x8       sg13g2_inv_8     Ratio            uvr_buf_x4       sg13g2_buf_4
=======================  ===============  ===============  ===============  ===============  ===============  ===============
Cell rise (ns)           smallest         0.0162           0.0163           0.99             0.0635           0.0709
Cell fall (ns)           smallest         0.0153           0.0159           0.96             0.0623           0.0624
Rise transition (ns)     smallest         0.0086           0.0087           1.00             0.0184           0.0192
Fall transition (ns)     smallest         0.0068           0.0072           0.94             0.0177           0.0164
Energy (pJ)              smallest         0.02325          0.01914          1.21             0.03418          0.03586
Cell rise (ns)           middle           0.3309           0.3633           0.91             0.3687           0.3849
Cell fall (ns)           middle           0.3003           0.3382           0.89             0.3239           0.3251
Rise transition (ns)     middle           0.2771           0.3108           0.89             0.2706           0.2744
Fall transition (ns)     middle           0.2129           0.2590           0.82             0.2057           0.2096
Energy (pJ)              middle           0.02833          0.02421          1.17             0.03722          0.03792
Cell rise (ns)           largest          1.9238           2.0575           0.93             1.3507           1.3752
Cell fall (ns)           largest          1.7905           1.9324           0.93             1.0659           1.0567
Rise transition (ns)     largest          1.4444           1.6724           0.86             1.2136           1.2270
Fall transition (ns)     largest          1.1714           1.4381           0.81             0.9086           0.9255
Energy (pJ)              largest          0.05405          0.04302          1.26             0.05497          0.05481
Input capacitance (pF)   all              0.02482          0.02245          1.11             0.00409          0.00370
Leakage (pW)             mean of states   366.06           503.80           0.73             286.69           337.35
=======================  ===============  ===============  ===============  ===============  ===============  ===============

The smallest point is the first grid entry (0.0186 ns, 0.001 pF), the middle the sixth input transition and the seventh load (0.3294 ns, and 0.5184 pF or 0.2592 pF), and the largest the last of both. The ratios of uvr_buf_x4 to sg13g2_buf_4 are, in the order of the table, 0.90, 1.00, 0.96, 1.08, 0.95, 0.96, 1.00, 0.99, 0.98, 0.98, 0.98, 1.01, 0.99, 0.98, 1.00, 1.11 and 0.85. At the middle point uvr_inv_x8 is 9 to 18 % faster than sg13g2_inv_8, and uvr_buf_x4 lies within 4 % of sg13g2_buf_4. With the first stage of uvr_inv_x1 (commit 9a5cb5e) its small-load fall delay was 16 % longer than the kit buffer's; the wider first-stage PMOS brought it level (uvring charge injection, section 3).

The clock buffer uvr_clkbuf_x16 compares with sg13g2_buf_16, the kit's nearest cell (the kit has no clock buffer), as below, from lib/uvring_typ_1p20V_25C.lib as written at commit f7b1434 and the kit's typical Liberty, on the grid for drive 16 (loads up to 4.8 pF). The middle point is input transition 0.3294 ns and load 1.0368 pF.

=======================  ===============  ===============  ===============  =======
Figure                   Point            uvr_clkbuf_x16   sg13g2_buf_16    Ratio
=======================  ===============  ===============  ===============  =======
Cell rise (ns)           smallest         0.0645           0.0560           1.15
Cell fall (ns)           smallest         0.0643           0.0631           1.02
Rise transition (ns)     smallest         0.0191           0.0144           1.32
Fall transition (ns)     smallest         0.0188           0.0163           1.16
Energy (pJ)              smallest         0.1587           0.1439           1.10
Cell rise (ns)           middle           0.3250           0.3501           0.93
Cell fall (ns)           middle           0.3263           0.3289           0.99
Rise transition (ns)     middle           0.1990           0.2742           0.73
Fall transition (ns)     middle           0.2071           0.2112           0.98
Energy (pJ)              middle           0.1722           0.1532           1.12
Cell rise (ns)           largest          1.1454           1.2587           0.91
Cell fall (ns)           largest          1.0667           1.0922           0.98
Rise transition (ns)     largest          0.8808           1.2313           0.72
Fall transition (ns)     largest          0.9107           0.9301           0.98
Energy (pJ)              largest          0.2455           0.2455           1.00
Input capacitance (pF)   all              0.01541          0.01705          0.90
Leakage (pW)             mean of states   1382.17          1385.39          1.00
=======================  ===============  ===============  ===============  =======

The PMOS of uvr_clkbuf_x16 is 2.12 times its NMOS, against 1.51 in sg13g2_buf_16, so its rise transition at the middle and largest points is 27 and 28 % shorter than the kit's while its fall transition is within 2 %. Its x4 first stage is smaller than the kit's x6, so at the smallest point, where the first stage dominates, it is 2 to 15 % slower.

The second group's inverters and buffers compare with the kit's cells of the same drive as below, from lib/uvring_typ_1p20V_25C.lib as written at commit d301e6f (uvr_buf_x2 at commit 3bbb904, with its wider output PMOS) and the kit's typical Liberty, on the kit's grid for each drive, at the three points named above.

=====================  ==============  =============  =============  =====  =============  =============  =====
Figure                 Point           uvr_inv_x2     sg13g2_inv_2   Ratio  uvr_inv_x4     sg13g2_inv_4   Ratio
=====================  ==============  =============  =============  =====  =============  =============  =====
Cell rise (ns)         smallest        0.0170         0.0179         0.95   0.0163         0.0167         0.98
Cell fall (ns)         smallest        0.0160         0.0173         0.92   0.0154         0.0163         0.95
Rise transition (ns)   smallest        0.0095         0.0100         0.95   0.0088         0.0090         0.98
Fall transition (ns)   smallest        0.0075         0.0083         0.90   0.0069         0.0075         0.92
Energy (pJ)            smallest        0.00555        0.00501        1.11   0.01119        0.00969        1.16
Cell rise (ns)         middle          0.3307         0.3625         0.91   0.3307         0.3630         0.91
Cell fall (ns)         middle          0.3000         0.3365         0.89   0.3001         0.3380         0.89
Rise transition (ns)   middle          0.2771         0.3098         0.89   0.2772         0.3105         0.89
Fall transition (ns)   middle          0.2134         0.2572         0.83   0.2135         0.2588         0.82
Energy (pJ)            middle          0.00677        0.00607        1.12   0.01372        0.01198        1.15
Cell rise (ns)         largest         1.9235         2.0538         0.94   1.9235         2.0567         0.94
Cell fall (ns)         largest         1.7901         1.9243         0.93   1.7902         1.9316         0.93
Rise transition (ns)   largest         1.4441         1.6695         0.86   1.4442         1.6721         0.86
Fall transition (ns)   largest         1.1713         1.4300         0.82   1.1714         1.4377         0.81
Energy (pJ)            largest         0.01326        0.01125        1.18   0.02672        0.02207        1.21
Input capacitance (pF) all             0.00661        0.00567        1.16   0.01265        0.01122        1.13
Leakage (pW)           mean of states  91.51          125.96         0.73   183.03         251.89         0.73
=====================  ==============  =============  =============  =====  =============  =============  =====

=====================  ==============  =============  =============  =====  =============  =============  =====  =============  =============  =====
Figure                 Point           uvr_buf_x2     sg13g2_buf_2   Ratio  uvr_buf_x8     sg13g2_buf_8   Ratio  uvr_buf_x16    sg13g2_buf_16  Ratio
=====================  ==============  =============  =============  =====  =============  =============  =====  =============  =============  =====
Cell rise (ns)         smallest        0.0497         0.0561         0.89   0.0508         0.0559         0.91   0.0495         0.0560         0.89
Cell fall (ns)         smallest        0.0491         0.0610         0.80   0.0495         0.0630         0.79   0.0484         0.0631         0.77
Rise transition (ns)   smallest        0.0139         0.0149         0.93   0.0144         0.0143         1.00   0.0140         0.0144         0.97
Fall transition (ns)   smallest        0.0133         0.0158         0.84   0.0135         0.0162         0.83   0.0132         0.0163         0.81
Energy (pJ)            smallest        0.02043        0.01912        1.07   0.07153        0.07243        0.99   0.14024        0.14388        0.97
Cell rise (ns)         middle          0.3233         0.3444         0.94   0.3403         0.3490         0.97   0.3382         0.3501         0.97
Cell fall (ns)         middle          0.2878         0.3170         0.91   0.2934         0.3284         0.89   0.2904         0.3289         0.88
Rise transition (ns)   middle          0.2514         0.2725         0.92   0.2695         0.2729         0.99   0.2704         0.2742         0.99
Fall transition (ns)   middle          0.2022         0.2073         0.98   0.2036         0.2111         0.96   0.2036         0.2112         0.96
Energy (pJ)            middle          0.02244        0.02022        1.11   0.07890        0.07721        1.02   0.15539        0.15324        1.01
Cell rise (ns)         largest         1.2043         1.2489         0.96   1.2703         1.2545         1.01   1.2670         1.2587         1.01
Cell fall (ns)         largest         0.9703         1.0587         0.92   0.9870         1.0941         0.90   0.9769         1.0922         0.89
Rise transition (ns)   largest         1.1331         1.2278         0.92   1.2123         1.2276         0.99   1.2165         1.2313         0.99
Fall transition (ns)   largest         0.9048         0.9193         0.98   0.9062         0.9313         0.97   0.9065         0.9301         0.97
Energy (pJ)            largest         0.04136        0.03318        1.25   0.13461        0.12164        1.11   0.26872        0.24555        1.09
Input capacitance (pF) all             0.00409        0.00262        1.56   0.01106        0.00857        1.29   0.02123        0.01705        1.25
Leakage (pW)           mean of states  175.26         181.54         0.97   632.89         692.69         0.91   1246.75        1385.39        0.90
=====================  ==============  =============  =============  =====  =============  =============  =====  =============  =============  =====

uvr_inv_x2 and uvr_inv_x4 have the kit's widths and behave as uvr_inv_x1 and uvr_inv_x8 do: at the middle point they are 9 to 18 % faster than the kit's inverters, their input carries 13 to 16 % more capacitance and each cycle 11 to 21 % more energy, and they leak 27 % less. The buffers' first stages are sized by the charge-injection study (uvring charge injection, section 3), wider than the kit's in uvr_buf_x2 and as wide in uvr_buf_x8 and uvr_buf_x16 with a wider PMOS, so their falling output is 9 to 23 % faster than the kit's at the smallest and middle points and their input carries 25 to 56 % more capacitance. Their rising output lies within 11 % of the kit's, and their energy from 3 % below to 25 % above it.

The output-stage PMOS of uvr_buf_x2 was widened from 2.24 um (the kit's width) to 2.40 um at commit 3bbb904, so that its output holds the critical charge of sg13g2_buf_2's (uvring charge injection, section 2). The table gives the cell before (commit 82ae57e) and after, from the typical Liberty at the middle point and the typical run of the charge-injection study.

==================================  =============  =============  ==============
Figure                              Before         After          sg13g2_buf_2
==================================  =============  =============  ==============
Output PMOS (um)                    2.24           2.40           2.24
Area (um2)                          26.21          26.21          9.07
Cell rise, middle point (ns)        0.3341         0.3233         0.3444
Cell fall, middle point (ns)        0.2861         0.2878         0.3170
Input capacitance (pF)              0.00409        0.00409        0.00262
Critical charge of X, n+ (fC)       32.64          34.70          32.94
Least critical charge, typ (fC)     29.51          29.50          22.59
==================================  =============  =============  ==============

The wider PMOS makes the rising output 3.2 % faster at the middle point and the falling output 0.6 % slower, and it fits the cell's existing width, so the area and the input capacitance do not move.

The two-input gates compare with the kit's gates of the same drive as below, from lib/uvring_typ_1p20V_25C.lib as written at commit b75bd31 and the kit's typical Liberty, at the three points named above, for the arc from each input (A and B) to Y. Energy is the sum of rise and fall internal energy of that arc. The kit's sg13g2_nor2_2 is tabulated on the load grid of drive 1 (up to 0.3 pF), so uvr_nor2_x2 is read at the kit's loads (0.0648 pF and 0.3 pF at the middle and largest points), interpolated linearly in load between its own grid points. The other three kit gates share their uvring cell's grid.

======================  =========  ===========  =========  ======  ===========  =========  ======
Figure                  Point      A nand2_x1   A kit      Ratio   B nand2_x1   B kit      Ratio
======================  =========  ===========  =========  ======  ===========  =========  ======
Cell rise (ns)          smallest   0.0250       0.0227     1.10    0.0283       0.0265     1.07
Cell fall (ns)          smallest   0.0328       0.0301     1.09    0.0377       0.0351     1.07
Rise transition (ns)    smallest   0.0190       0.0143     1.32    0.0227       0.0176     1.29
Fall transition (ns)    smallest   0.0259       0.0190     1.36    0.0259       0.0183     1.41
Energy (pJ)             smallest   0.00627      0.00402    1.56    0.00788      0.00601    1.31
Cell rise (ns)          middle     0.3369       0.3654     0.92    0.3410       0.3698     0.92
Cell fall (ns)          middle     0.4172       0.4555     0.92    0.4131       0.4382     0.94
Rise transition (ns)    middle     0.2844       0.3119     0.91    0.2882       0.3155     0.91
Fall transition (ns)    middle     0.3733       0.3991     0.94    0.3731       0.3877     0.96
Energy (pJ)             middle     0.00656      0.00429    1.53    0.00809      0.00597    1.36
Cell rise (ns)          largest    1.9296       2.0565     0.94    1.9346       2.0621     0.94
Cell fall (ns)          largest    2.2562       2.4716     0.91    2.1727       2.3178     0.94
Rise transition (ns)    largest    1.4507       1.6709     0.87    1.4537       1.6734     0.87
Fall transition (ns)    largest    1.7691       2.0401     0.87    1.7406       1.9194     0.91
Energy (pJ)             largest    0.00943      0.00625    1.51    0.01070      0.00770    1.39
Input capacitance (pF)  all        0.00369      0.00289    1.28    0.00338      0.00298    1.14
Leakage (pW)            mean       55.48        81.25      0.68
======================  =========  ===========  =========  ======  ===========  =========  ======

======================  =========  ===========  =========  ======  ===========  =========  ======
Figure                  Point      A nand2_x2   A kit      Ratio   B nand2_x2   B kit      Ratio
======================  =========  ===========  =========  ======  ===========  =========  ======
Cell rise (ns)          smallest   0.0211       0.0204     1.03    0.0242       0.0246     0.98
Cell fall (ns)          smallest   0.0269       0.0278     0.97    0.0316       0.0335     0.94
Rise transition (ns)    smallest   0.0138       0.0122     1.13    0.0171       0.0155     1.11
Fall transition (ns)    smallest   0.0187       0.0164     1.14    0.0187       0.0156     1.20
Energy (pJ)             smallest   0.00986      0.00736    1.34    0.01296      0.01165    1.11
Cell rise (ns)          middle     0.3346       0.3656     0.92    0.3384       0.3703     0.91
Cell fall (ns)          middle     0.4137       0.4675     0.88    0.4093       0.4509     0.91
Rise transition (ns)    middle     0.2814       0.3126     0.90    0.2849       0.3162     0.90
Fall transition (ns)    middle     0.3690       0.4135     0.89    0.3687       0.4021     0.92
Energy (pJ)             middle     0.01073      0.00820    1.31    0.01353      0.01168    1.16
Cell rise (ns)          largest    1.9271       2.0593     0.94    1.9318       2.0649     0.94
Cell fall (ns)          largest    2.2527       2.5331     0.89    2.1688       2.3782     0.91
Rise transition (ns)    largest    1.4483       1.6748     0.86    1.4510       1.6772     0.87
Fall transition (ns)    largest    1.7653       2.1056     0.84    1.7367       1.9857     0.87
Energy (pJ)             largest    0.01649      0.01197    1.38    0.01877      0.01482    1.27
Input capacitance (pF)  all        0.00669      0.00559    1.20    0.00629      0.00571    1.10
Leakage (pW)            mean       110.97       160.60     0.69
======================  =========  ===========  =========  ======  ===========  =========  ======

======================  =========  ===========  =========  ======  ===========  =========  ======
Figure                  Point      A nor2_x1    A kit      Ratio   B nor2_x1    B kit      Ratio
======================  =========  ===========  =========  ======  ===========  =========  ======
Cell rise (ns)          smallest   0.0478       0.0419     1.14    0.0393       0.0354     1.11
Cell fall (ns)          smallest   0.0246       0.0251     0.98    0.0219       0.0219     1.00
Rise transition (ns)    smallest   0.0368       0.0272     1.36    0.0367       0.0274     1.34
Fall transition (ns)    smallest   0.0172       0.0146     1.18    0.0132       0.0114     1.16
Energy (pJ)             smallest   0.00836      0.00635    1.32    0.00583      0.00400    1.46
Cell rise (ns)          middle     0.5167       0.5289     0.98    0.5209       0.5492     0.95
Cell fall (ns)          middle     0.3088       0.3438     0.90    0.3045       0.3395     0.90
Rise transition (ns)    middle     0.5479       0.5501     1.00    0.5478       0.5565     0.98
Fall transition (ns)    middle     0.2212       0.2615     0.85    0.2173       0.2579     0.84
Energy (pJ)             middle     0.00850      0.00618    1.38    0.00616      0.00431    1.43
Cell rise (ns)          largest    2.5583       2.6819     0.95    2.6851       2.8965     0.93
Cell fall (ns)          largest    1.8006       1.9318     0.93    1.7946       1.9266     0.93
Rise transition (ns)    largest    2.4875       2.6049     0.95    2.4981       2.6959     0.93
Fall transition (ns)    largest    1.1778       1.4353     0.82    1.1752       1.4309     0.82
Energy (pJ)             largest    0.01089      0.00803    1.36    0.00891      0.00640    1.39
Input capacitance (pF)  all        0.00341      0.00304    1.12    0.00370      0.00292    1.27
Leakage (pW)            mean       51.63        82.92      0.62
======================  =========  ===========  =========  ======  ===========  =========  ======

======================  =========  ===========  =========  ======  ===========  =========  ======
Figure                  Point      A nor2_x2    A kit      Ratio   B nor2_x2    B kit      Ratio
======================  =========  ===========  =========  ======  ===========  =========  ======
Cell rise (ns)          smallest   0.0408       0.0394     1.03    0.0333       0.0311     1.07
Cell fall (ns)          smallest   0.0219       0.0236     0.92    0.0196       0.0198     0.99
Rise transition (ns)    smallest   0.0286       0.0221     1.29    0.0285       0.0225     1.27
Fall transition (ns)    smallest   0.0138       0.0132     1.04    0.0105       0.0096     1.09
Energy (pJ)             smallest   0.01470      0.01278    1.15    0.01005      0.00716    1.40
Cell rise (ns)          middle     0.3258       0.3380     0.96    0.3327       0.3543     0.94
Cell fall (ns)          middle     0.2302       0.2462     0.94    0.2252       0.2398     0.94
Rise transition (ns)    middle     0.2933       0.3038     0.97    0.2974       0.3186     0.93
Fall transition (ns)    middle     0.1469       0.1752     0.84    0.1449       0.1716     0.84
Energy (pJ)             middle     0.01493      0.01266    1.18    0.01078      0.00811    1.33
Cell rise (ns)          largest    1.6645       1.7275     0.96    1.8053       1.9020     0.95
Cell fall (ns)          largest    1.3100       1.3616     0.96    1.3012       1.3526     0.96
Rise transition (ns)    largest    1.4176       1.5102     0.94    1.4871       1.6438     0.90
Fall transition (ns)    largest    0.8930       1.0017     0.89    0.8912       1.0032     0.89
Energy (pJ)             largest    0.02279      0.01966    1.16    0.01983      0.01633    1.21
Input capacitance (pF)  all        0.00646      0.00580    1.11    0.00729      0.00560    1.30
Leakage (pW)            mean       103.25       165.86     0.62
======================  =========  ===========  =========  ======  ===========  =========  ======

The gates have the kit's widths (uvr_nand2_x2 has 1.48 um NMOS against 1.44 um in sg13g2_nand2_2), and at the middle and largest points they are 2 to 12 % faster than the kit's gates in every arc and edge, as the inverters are. At the smallest point the output's own capacitance dominates, and the split stack's inner node and the output's Metal2 make them up to 14 % slower (the rise of uvr_nor2_x1 from A, whose inner node must be charged first) with transitions up to 41 % longer. Each cycle costs 11 to 56 % more energy, most in uvr_nand2_x1, whose off-rail NMOS drains and wiring double the kit's small output capacitance, and the inputs carry 10 to 30 % more capacitance. They leak 31 to 38 % less than the kit's gates.

The table below sets every sized cell beside its kit cell: the area ratio, and the ratio of the cell rise and fall delay and of the sum of rise and fall energy at the middle point, from the Liberty of commit d301e6f (uvr_buf_x2 from that of commit 3bbb904, and the two-input gates from that of commit b75bd31).

==============  ==============  ==========  ==========  ======  =======  =======  ======
Cell            Kit cell        Area (um2)  Kit (um2)   Area    Rise     Fall     Energy
==============  ==============  ==========  ==========  ======  =======  =======  ======
uvr_inv_x1      sg13g2_inv_1    13.10       5.44        2.41    0.92     0.89     1.27
uvr_inv_x2      sg13g2_inv_2    15.72       7.26        2.17    0.91     0.89     1.12
uvr_inv_x4      sg13g2_inv_4    26.21       10.89       2.41    0.91     0.89     1.15
uvr_inv_x8      sg13g2_inv_8    47.17       18.14       2.60    0.91     0.89     1.17
uvr_buf_x2      sg13g2_buf_2    26.21       9.07        2.89    0.94     0.91     1.11
uvr_buf_x4      sg13g2_buf_4    34.07       14.52       2.35    0.96     1.00     0.98
uvr_buf_x8      sg13g2_buf_8    70.76       23.59       3.00    0.97     0.89     1.02
uvr_buf_x16     sg13g2_buf_16   115.32      45.36       2.54    0.97     0.88     1.01
uvr_nand2_x1    sg13g2_nand2_1  23.59       7.26        3.25    0.92     0.92     1.53
uvr_nand2_x2    sg13g2_nand2_2  28.83       10.89       2.65    0.92     0.88     1.31
uvr_nor2_x1     sg13g2_nor2_1   23.59       7.26        3.25    0.98     0.90     1.38
uvr_nor2_x2     sg13g2_nor2_2   36.69       10.89       3.37    0.96     0.94     1.18
uvr_clkbuf_x16  sg13g2_buf_16   136.28      45.36       3.00    0.93     0.99     1.13
==============  ==============  ==========  ==========  ======  =======  =======  ======

The rings cost 2.2 to 3.4 times the kit's area. At the middle point the delays lie within 12 % below and none above the kit's, and the energy from 2 % below to 53 % above. The gates' rows are those of the arc from A.

4. Time
=======

The time follows the number of MOS in the extracted netlist, because every cell runs the same grid and Magic extracts each finger or tile as a device. Measured run by run on the code of commit f9767c2 with two workers, the processor time of one arc over the 49 grid points at the three corners was 6.9 s for uvr_inv_x1 (2 MOS), 26.4 s for uvr_buf_x4 (10 MOS), 38.9 s for uvr_inv_x8 (16 MOS) and 99.8 s for uvr_clkbuf_x16 (44 MOS), about 3.5 s a cell and 2.2 s a MOS. ``make lib verilog`` took 94 s in the CI run of commit f9767c2 on two cores and 29 s on eight, extraction and Verilog included. At commit 7172aa1, with a fixed 2 ps step, the longer holds and one ngspice run for each input transition, the same stage took 641 s on two cores.

The planned library has 14 cells with logic, 12 with one arc each and the two tie cells with none, and 203 extracted MOS in its cells with arcs. By the figures above its characterisation comes to about 490 s of processor time and 270 s on two cores (uvring CI times, section 2), within the characterisation's share of 10 minutes.

5. Clock buffer ratio
=====================

The PMOS of uvr_clkbuf_x16 is sized for equal rise and fall delay at the typical corner. The bench benches/clkbuf.sp drives the cell at the middle grid point of drive 16 (input transition 0.3294 ns, load 1.0368 pF), measures the 50 % delay of the rising and the falling output, and prints both (rise_ps, fall_ps) and their difference over their mean (skew_pct).

``python -m uvring.ratio`` (``make ratio``) runs the bench at the typical corner on a stand-in of the schematic for each ratio from 1.30 to 2.50 in steps of 0.05. In the stand-in every PMOS is the ratio times the NMOS of its stage, rounded to the drawable width on the 10 nm finger grid in the fewest fingers that fit the band, and each device carries the layout model's AD, PD, AS and PS. The stand-in has no wiring capacitance. The ratio at which rise less fall delay crosses zero is interpolated between the two sweep points that bracket it. Selected points of the sweep at commit f7b1434 are given below.

==========  ==========  ==========  ===============
Ratio       Rise (ps)   Fall (ps)   Rise less fall
==========  ==========  ==========  ===============
1.50        319.80      292.21      +27.59 ps
1.80        297.12      286.05      +11.08 ps
2.00        285.77      283.11      +2.66 ps
2.10        282.04      281.50      +0.54 ps
2.15        280.29      281.09      -0.81 ps
2.30        274.80      279.54      -4.74 ps
2.50        269.04      277.53      -8.49 ps
==========  ==========  ==========  ===============

The crossing lies at a ratio of 2.120, which is recorded as ``uvring.ratio.BALANCED``. At that ratio the PMOS widths are 6.30 um (six fingers of 1.05 um) in the x4 stage and 25.02 um (18 fingers of 1.39 um) in the x16 stage, as cells/uvr_clkbuf_x16.cdl gives them. At the buffer's ratio of 1.51 (the stand-in at 1.50) the difference is 9.0 % of the mean delay.

The same bench on the extracted cell, ``python -m uvring.ratio --extracted``, confirms the balance at the typical corner. Its delays are about 15 % longer than the stand-in's, from the wiring, and the remaining difference is 1.4 ps. The table gives it at every corner beside the kit's sg13g2_buf_16 at the same grid point, whose figures come from the kit's Liberty. The uvring figures are from the run at commit f7b1434, and ``signoff sim signoff/uvring.toml clkbuf`` printed the same values to 0.01 ps.

=================  =============  =============  ===============  ========  ===========================
Corner             Rise (ps)      Fall (ps)      Rise less fall   skew_pct  sg13g2_buf_16 (ps, %)
=================  =============  =============  ===============  ========  ===========================
typ_1p20V_25C      324.92         326.30         -1.38 ps         0.42 %    +21.2, 6.25 %
slow_1p08V_125C    458.62         481.76         -23.15 ps        4.92 %    +23.6, 4.70 %
fast_1p32V_m40C    233.38         226.02         +7.36 ps         3.20 %    +13.8, 5.82 %
=================  =============  =============  ===============  ========  ===========================

The difference is the sign-off row clkbuf_rise_fall of signoff/uvring.toml, at most 6 % at every corner. The limit lies below the kit's buffer at the typical corner (6.2 %) and below the same cell at the buffer's ratio (9.0 %), so a clock buffer must be better balanced than a plain buffer. The PMOS weakens against the NMOS at the slow corner and strengthens at the fast corner, so the difference there is set by the process and not by the sizing. The characteriser's Liberty gives the same delays at this grid point (0.3250 and 0.3263 ns at the typical corner) from its own waveform measurement, which is the second measurement of the bench's figures.

The bench's measurement has its own tests in tests/test_ratio.py. Stand-ins whose output switches 300 ps after a rising input and 260 ps after a falling one, and the reverse, are measured to 0.01 ps, and an output that never switches prints no delay and fails. The tests also cover the reading of a missing, doubled or garbled printout, the interpolation in both orders of the sweep, a sweep that never changes sign, the PMOS rounding just past each band bound, and a new sweep, which must balance within 0.005 of the recorded ratio.

6. Clock cells, tie-low, filler and tap cell
============================================

The clock cells of the second group are sized as uvr_clkbuf_x16 is. ``python -m uvring.ratio`` sweeps each cell's stand-in with its own bench, benches/clkbuf_x4.sp, benches/clkbuf_x8.sp and benches/clkinv_x8.sp, at the middle grid point of its drive (input transition 0.3294 ns, load 0.2592 pF for drive 4 and 0.5184 pF for drive 8). For the inverter, rise means the output rising after the input's fall, and fall the reverse. The table gives the points of the sweep that bracket each crossing, at commit 93ea79b.

==============  ============================================  ===========  ==========
Cell            Rise less fall at the bracketing ratios       Crossing     Recorded
==============  ============================================  ===========  ==========
uvr_clkbuf_x4   2.05: +0.12 ps, 2.10: -1.68 ps                2.053        2.05
uvr_clkbuf_x8   2.15: +0.15 ps, 2.20: -1.05 ps                2.156        2.16
uvr_clkinv_x8   1.80: +1.11 ps, 1.85: -3.41 ps                1.812        1.81
uvr_clkbuf_x16  2.10: +0.54 ps, 2.15: -0.81 ps                2.120        2.12
==============  ============================================  ===========  ==========

At the recorded ratios the PMOS of uvr_clkbuf_x4 is 1.52 um (two fingers of 0.76 um) in its x1 stage and 6.06 um (six fingers of 1.01 um) in its x4 stage, that of uvr_clkbuf_x8 4.80 um (four fingers of 1.20 um) in its x3 stage and 12.80 um (ten fingers of 1.28 um) in its x8 stage, and that of uvr_clkinv_x8 10.72 um (eight fingers of 1.34 um). The curve of uvr_clkbuf_x4 is flat near its crossing (+0.62 ps at 2.00, -2.05 ps at 2.15), so its ratio is less sharply set than the others. The inverter balances at a lower ratio than the buffers, because its input ramp drives the output stage directly and not through a first stage that sharpens it.

The bench on each extracted cell at every corner (``python -m uvring.ratio --extracted build/extracted``) and the same bench on the extracted netlist of the kit's nearest cell (``--kit``, the bench's instance rewritten in the kit cell's port order) gave the delays below, in the runs of commit 93ea79b. ``signoff sim`` printed the same uvring figures to 0.01 ps. The kit has no clock cell, so its buffers and sg13g2_inv_8 stand beside them.

==============  ===============  ===============  ===============  ===============  =================  =================
Cell            Corner           Rise (ps)        Fall (ps)        Rise less fall   Kit cell           Kit rise less fall
==============  ===============  ===============  ===============  ===============  =================  =================
uvr_clkbuf_x4   typ_1p20V_25C    332.45           334.31           -1.85, 0.56 %    sg13g2_buf_4       +58.44, 17.61 %
uvr_clkbuf_x4   slow_1p08V_125C  468.85           491.49           -22.64, 4.71 %   sg13g2_buf_4       +67.12, 13.80 %
uvr_clkbuf_x4   fast_1p32V_m40C  238.51           232.30           +6.22, 2.64 %    sg13g2_buf_4       +46.94, 20.40 %
uvr_clkbuf_x8   typ_1p20V_25C    297.05           298.57           -1.52, 0.51 %    sg13g2_buf_8       +25.45, 8.01 %
uvr_clkbuf_x8   slow_1p08V_125C  423.11           448.87           -25.76, 5.91 %   sg13g2_buf_8       +27.90, 5.95 %
uvr_clkbuf_x8   fast_1p32V_m40C  210.81           203.62           +7.19, 3.47 %    sg13g2_buf_8       +15.96, 7.30 %
uvr_clkinv_x8   typ_1p20V_25C    300.96           300.91           +0.05, 0.02 %    sg13g2_inv_8       +30.48, 9.68 %
uvr_clkinv_x8   slow_1p08V_125C  397.97           405.55           -7.58, 1.89 %    sg13g2_inv_8       +39.43, 9.31 %
uvr_clkinv_x8   fast_1p32V_m40C  230.13           240.08           -9.96, 4.24 %    sg13g2_inv_8       +12.98, 5.29 %
uvr_clkbuf_x16  typ_1p20V_25C    324.92           326.30           -1.38, 0.42 %    sg13g2_buf_16      +25.95, 8.25 %
uvr_clkbuf_x16  slow_1p08V_125C  458.62           481.76           -23.15, 4.92 %   sg13g2_buf_16      +28.51, 6.14 %
uvr_clkbuf_x16  fast_1p32V_m40C  233.38           226.02           +7.36, 3.20 %    sg13g2_buf_16      +16.25, 7.51 %
==============  ===============  ===============  ===============  ===============  =================  =================

Each difference is a row of the sign-off (clkbuf_x4_rise_fall, clkbuf_x8_rise_fall, clkinv_x8_rise_fall and clkbuf_rise_fall), at most 6 % at every corner. Every clock cell lies below its kit cell at every corner, uvr_clkbuf_x8 at the slow corner by only 0.04 points (5.91 % against 5.95 %), and 0.09 points under the row's bound. As for uvr_clkbuf_x16, the PMOS weakens against the NMOS at the slow corner and strengthens at the fast corner. The bench on the kit's extracted sg13g2_buf_16 gives 8.25 % at the typical corner, where section 5 gives 6.25 % from the kit's Liberty at the same grid point: the two come from the extracted netlist and from the kit's own characterisation, and the row's bound stays below both.

The clock cells compare with the kit's cells of the same drive as below, from lib/uvring_typ_1p20V_25C.lib as written at commit b31714b and the kit's typical Liberty, at the three points named in section 3.

=====================  ==============  =============  =============  =====  =============  =============  =====  =============  =============  =====
Figure                 Point           uvr_clkbuf_x4  sg13g2_buf_4   Ratio  uvr_clkbuf_x8  sg13g2_buf_8   Ratio  uvr_clkinv_x8  sg13g2_inv_8   Ratio
=====================  ==============  =============  =============  =====  =============  =============  =====  =============  =============  =====
Cell rise (ns)         smallest        0.0676         0.0709         0.95   0.0536         0.0559         0.96   0.0155         0.0163         0.95
Cell fall (ns)         smallest        0.0682         0.0624         1.09   0.0533         0.0630         0.85   0.0158         0.0159         0.99
Rise transition (ns)   smallest        0.0199         0.0192         1.04   0.0151         0.0143         1.06   0.0083         0.0087         0.96
Fall transition (ns)   smallest        0.0199         0.0164         1.21   0.0151         0.0162         0.94   0.0072         0.0072         0.99
Energy (pJ)            smallest        0.04041        0.03586        1.13   0.08495        0.07243        1.17   0.02514        0.01914        1.31
Cell rise (ns)         middle          0.3328         0.3849         0.86   0.2974         0.3490         0.85   0.3009         0.3633         0.83
Cell fall (ns)         middle          0.3345         0.3251         1.03   0.2988         0.3284         0.91   0.3008         0.3382         0.89
Rise transition (ns)   middle          0.2037         0.2744         0.74   0.1929         0.2729         0.71   0.2416         0.3108         0.78
Fall transition (ns)   middle          0.2075         0.2096         0.99   0.2050         0.2111         0.97   0.2139         0.2590         0.83
Energy (pJ)            middle          0.04362        0.03792        1.15   0.09308        0.07721        1.21   0.03079        0.02421        1.27
Cell rise (ns)         largest         1.1679         1.3752         0.85   1.0640         1.2545         0.85   1.7626         2.0575         0.86
Cell fall (ns)         largest         1.0967         1.0567         1.04   0.9887         1.0941         0.90   1.7922         1.9324         0.93
Rise transition (ns)   largest         0.9009         1.2270         0.73   0.8574         1.2276         0.70   1.3097         1.6724         0.78
Fall transition (ns)   largest         0.9103         0.9255         0.98   0.9077         0.9313         0.97   1.1705         1.4381         0.81
Energy (pJ)            largest         0.06100        0.05481        1.11   0.15127        0.12164        1.24   0.06147        0.04302        1.43
Input capacitance (pF) all             0.00431        0.00370        1.16   0.01168        0.00857        1.36   0.02707        0.02245        1.21
Leakage (pW)           mean of states  347.15         337.35         1.03   765.01         692.69         1.10   415.38         503.80         0.82
=====================  ==============  =============  =============  =====  =============  =============  =====  =============  =============  =====

The wider PMOS makes the clock cells' rising output 14 to 17 % faster than the kit's at the middle and largest points, with a rise transition 22 to 30 % shorter, while the falling output lies from 15 % faster to 9 % slower (uvr_clkbuf_x4 at the smallest point). It costs 11 to 43 % more energy a cycle and up to 36 % more input capacitance (uvr_clkbuf_x8, whose first stage is x3 with the wider PMOS). The areas are 3.25, 3.44 and 2.60 times the kit's (uvring cell template, section 5).

uvr_tielo, uvr_fill4 and uvr_tap have no arcs and are judged by their benches at every corner, on the extracted cells, as ``signoff sim`` printed them at commit 93ea79b. The tie-low's bench pushes 1 uA into LO and prints its rise above VSS (benches/tielo.sp), and the rail benches print the DC current and the 1 MHz capacitance between VDD and VSS (benches/fill4.sp, benches/tap.sp).

=============  ==================================  ===============  ===============  ===============  ============
Cell           Figure                              typ_1p20V_25C    slow_1p08V_125C  fast_1p32V_m40C  Limit
=============  ==================================  ===============  ===============  ===============  ============
uvr_tielo      LO above VSS, 1 uA in (mV)          1.00             1.50             0.82             at most 50
uvr_tiehi      VDD less HI, 1 uA out (mV)          1.81             2.52             1.26             at most 50
uvr_fill4      rail current (pA)                   0                0                0                at most 1
uvr_fill4      rail capacitance (fF)               0.254            0.254            0.254            0.01 to 1
uvr_tap        rail current (pA)                   0                0                0                at most 1
uvr_tap        rail capacitance (fF)               0.237            0.237            0.237            0.01 to 1
=============  ==================================  ===============  ===============  ===============  ============

The tie-low's output holds within 1.5 mV of VSS, closer than the tie-high's to VDD, because its 0.74 um NMOS pulls harder than the tie-high's 1.12 um PMOS. The fillers and the tap cell hold no device, so their extracted netlists carry only the wiring capacitance between the rails. Beside the kit, uvr_tielo is 13.10 um2 against 7.26 um2 for sg13g2_tielo (1.81 times) and leaks 20.47 pW against 57.85 pW at the typical corner (the Liberty's mean of states), and uvr_fill4 is 10.48 um2 against 7.26 um2 for sg13g2_fill_4 (1.44 times). The kit has no tap cell.

7. Flip-flop
============

The characteriser's sequential path writes, for a flip-flop at each corner, the ff group (next_state D, clocked_on CLK), CLK as a clock pin, clock-to-Q cell_rise, cell_fall, rise_transition and fall_transition tables on the rising edge of CLK over the grid of drive 1 (clock transition and Q load), setup_rising and hold_rising groups on D for both data edges, the least pulse width of CLK high and low, internal energy and leakage. The constraint tables take the grid of the kit's sg13g2_dfrbp_1 at the same corner, read from the kit's Liberty: data and clock transitions of 0.0186, 0.51636, 1.263 and 2.5074 ns at all three corners.

Each constraint is found as the least passing value of a trial. A trial passes where Q takes the intended value and its clock-to-Q (from the 50 % point of the rising clock edge that captures, a high pulse's first and a low pulse's last, to Q's last 50 % crossing, Q carrying 0.001 pF) is at most 1.1 times the reference clock-to-Q. For setup and the pulse widths, each of the master's four nodes, which the cell's entry names (m1 to m4), must also stay within 9 % of the supply from one rail from the 50 % point of the checked rising clock edge until Q is read, 1 ns and half the clock ramp later. The reference is the clock-to-Q of the same bench with the data edge 2 ns and both ramps from the clock edge, or for a pulse width a pulse 2 ns and its ramp wide, at the grid's first data transition, one for each check and clock transition, and for setup and the pulse widths it must hold the master too. A hold check does not ask the master's condition: with it, the holds of a falling D came out more than 30 % above those at which the sign-off's arcs check found the cell capturing with under 1 % push-out (a table value of -0.1794 ns where the check's cell worked at -0.2332 ns at the typical corner, D transition 0.51636 ns and CLK transition 0.0186 ns, in the sign-off run of commit be169eb), because D's late edge moves the open master before it closes without changing what is captured. The setup time is the least time from the data edge to the clock edge (50 % points) that passes, the hold time the least time from the clock edge to the data edge at which the old value is still captured, and the least pulse width the least clock pulse, between its 50 % points, after which the value that D held before the pulse is captured.

The master's condition is that of the write bench (benches/dff_write.sp), which holds the master's nodes to 10 % of their rails while the slave is written, with D changed at each corner's Liberty setup at the first grid point. With the push-out alone, the setup of the extracted cell at the typical corner and the first grid point was 0.2336 ns for a rising D, and with D that late the master was still being written as the clock rose, its nodes 70.6 % from their rails in the bench (design review, R30). The characteriser holds the master to 9 %, a point inside the bench's 10 %, because the bench's 1 ps step and its history gave 11.0 % at a setup found with 10 % and a 5 ps step, and because the slave's write alone moves the master 8.2 % at the fast corner (7.0 % at the typical and the slow corner), in the bench with D at twice those setups before the edge (runs of the bench and the characteriser with the code of the working tree before commit 463e720). At the committed setups, rounded up to the whole ps, the bench gives 9.09 %, 8.97 % and 9.02 % at the typical, slow and fast corners (its datasheet, section 8). A plain pass-or-fail capture would make setup plus hold about zero and let clock-to-Q grow without bound near the limit. The pulse bench (benches/dff_pulse.sp) holds the Liberty's least pulses to it in the sign-off: after a high and a low CLK pulse of the least width at the first point of the pulse table, clock-to-Q must lie within 15.5 % of that after a 2 ns pulse, the 10 % push-out and the 5 % within which the Liberty must re-simulate. On the Liberty committed at d9b2d91 it gave 9.998 %, 9.679 % and 9.363 % for the high pulse at the typical, slow and fast corner and -1.889 %, -1.839 % and -2.048 % for the low one (``signoff run --only spec`` on that tree). The least low pulses did not move when the push-out joined the master's condition.

Only the checked edges of a trial take the grid's transitions. The first clock pulse, which sets Q to the value that the checked edges must change, and the data edge that prepares a hold check or a pulse take a ramp of 31 ps and lie 0.5 ns apart, and the checked edges follow the preparing data edge by 0.5 ns, or by 1.5 ns where the open master must first settle on it (hold, and a high pulse). The largest transient step is the slower of the two ramps over 200, within 1 and 20 ps, and every corner of the sources is a breakpoint. All trials of a search that run together, the two ends of its first bracket, run in one ngspice process, each a transient of its own whose source corners are parameters set again before it.

A search from a committed value, the committed Liberty's at the same cell, check, corner and point, first tries the bracket of 1 ps below that value, so that a cell that has not changed costs one process of two trials a point. Where that bracket does not hold the limit, and from the kit's sg13g2_dfrbp_1 value where the committed Liberty does not hold the cell, the search brackets the start by 25 ps or a tenth of the slower ramp either side, widens the failing side twice its width at most four times, and bisects to 1 ps within 22 trials. A pulse as short as its ramp (a triangle) is the least the bench can draw; where it passes, the ramp is written as the least pulse width, an upper bound, which is the case at the clock transitions of 0.51636 ns and more. A search that never passes, always passes or does not reach 1 ps stops the characterisation with the cell, check, corner and point, and no number is written for it.

The clock runs, one for each clock transition holding the nine loads, take the step rule's step but no finer than 5 ps. At the fastest clock transition the rule's 2 ps took 2.5 times the processor time (82 s against 33 s) and moved clock-to-Q by 0.2 ps at most and Q's transition by 0.4 ps, against a 5 ps step, in runs of all seven loads at the typical corner on the extraction of the cell with x1 clock inverters, as drawn at commit 175bce0.

The table compares uvr_dff_x1 with the kit's sg13g2_dfrbp_1 (which also has a reset) at the first point of each table: clock-to-Q at the fastest clock transition and the least load, setup, hold and pulse width at both transitions 0.0186 ns. The figures are those of the Liberty committed at ca66212, which ``make lib`` rebuilt unchanged from itself on that tree, but for the least high pulses, which are those of the Liberty committed at d9b2d91, and of the kit's Liberty.

===============  ==============  ================  =================  ==============  ==============  =================  =================  ==============
Corner           Cell            Clock-to-Q rise   Clock-to-Q fall    Setup, D rise   Setup, D fall   Hold, D rise       Hold, D fall       Pulse high/low
===============  ==============  ================  =================  ==============  ==============  =================  =================  ==============
typ_1p20V_25C    uvr_dff_x1      0.2596            0.2223             0.3648          0.4587          0.0492             -0.3333            0.1642/0.5279
typ_1p20V_25C    sg13g2_dfrbp_1  0.1899            0.1723             0.1125          0.1149          -0.0562            -0.0318            0.1118/0.1311
slow_1p08V_125C  uvr_dff_x1      0.4201            0.3555             0.5781          0.6959          0.0868             -0.4886            0.2705/0.8230
slow_1p08V_125C  sg13g2_dfrbp_1  0.2934            0.2699             0.1883          0.1834          -0.0929            -0.0465            0.1759/0.2144
fast_1p32V_m40C  uvr_dff_x1      0.1689            0.1462             0.2655          0.3083          0.0351             -0.2243            0.1079/0.3682
fast_1p32V_m40C  sg13g2_dfrbp_1  0.1273            0.1187             0.0734          0.0685          -0.0391            -0.0220            0.0766/0.0862
===============  ==============  ================  =================  ==============  ==============  =================  =================  ==============

All figures are in ns. At the typical corner uvr_dff_x1 takes 1.37 and 1.29 times the kit cell's clock-to-Q, 3.2 and 4.0 times its setup, and a positive hold for a rising D where the kit's is negative, so its window from setup to hold is 0.41 ns for a rising D against 0.06 ns. Its area is 445.54 um2, 8.47 times the kit cell's 52.62 um2, its D capacitance 20.3 fF (the x6 data inverter) against 1.5 fF, its CLK capacitance 8.2 fF against 2.8 fF, its internal energy of a rise and a fall of Q at the middle point of the grid 0.246 pJ against 0.154 pJ, and its leakage 1994 pW against 567 pW. The slow setup comes from the master: its nodes carry 19 to 28 fF each of Metal2 and Metal3 across the 81.6 um cell, and the master must be within 9 % of its rails before the slave is written.

A characterisation of the flip-flop alone from the kit's starting values, before the master's condition, took 4763 s of processor time (862 s on six workers). From its own committed values, as CI runs it, ``make lib`` rebuilt the three files unchanged. CI's stage times are in uvring CI times, section 12.
