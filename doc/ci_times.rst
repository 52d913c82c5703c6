===============
uvring CI times
===============

1. Stage times
==============

Every stage of `.ci/run` prints its time, and the table records the two runs of commit f9767c2 (2026-12-20), each on a clean clone of main with an empty HOME. The first ran on all eight cores of the machine. The second ran on two cores only (under `taskset -c 0,1`), the size of the CI machine that the 60-minute limit is set for, and its characteriser and hardening runner took two workers from the cores they may run on. The last column gives the two-core run of commit 7172aa1 (section 3), before the step rule, the grouped ngspice runs, the edge-profile array and the faults checked on their own cell.

============  =========================================================  ==========  ==========  ===============
Stage         Work                                                       8 cores     2 cores     2 cores, 7172aa1
============  =========================================================  ==========  ==========  ===============
install       tool checks, pytest in build/venv                          7 s         7 s         9 s
build         GDS and LEF of 6 cells                                     18 s        23 s        22 s
characterise  extraction, Liberty at 3 corners of 5 cells, Verilog       29 s        94 s        641 s
block         the test block through the flow (``make block``)           36 s        42 s        47 s
test          305 pytest tests                                           97 s        133 s       114 s
hardening     hardening deck on 6 cells, 2 arrays and the routed block   22 s        41 s        53 s
signoff       `signoff run` whole                                        59 s        117 s       496 s
Total                                                                    268 s       457 s       1382 s
============  =========================================================  ==========  ==========  ===============

Both runs of commit f9767c2 ended in SIGNOFF PASS, the eight-core run with lock compared (its clone lay beside the shared folder) and the two-core run with lock not applicable. A clean-clone run of commit 7b560fa on two cores took 1796 s, with characterise 747 s, test 162 s and signoff 710 s, of which the faults check took 621 s. On two cores at commit f9767c2 the sign-off's checks took faults 72 s, arcs 45 s, logic 40 s, spec 38 s, drc 35 s, routed 32 s and abutment 28 s, run side by side. The faults check plants its six faults in copies of the project, and each copy now rebuilds and checks only the cell its fault is planted in (``make hardening-cell``, uvring hardening deck, section 4). The test stage grew by the 0.4 ps runs of ``test_step_rule_is_within_its_bound`` (22 s on two cores).

2. Projection for the full library
==================================

The full library of the library architecture (section 5) has seventeen cells and the tap cell, eighteen in all, of which twelve have one arc each and 203 extracted MOS between them, counting the clock cells of the second group at the ratio of 2.12 that the clock buffer's bench found (uvring characterisation, section 5). The projection below counts each stage by what it grows with, from the two-core run of commit f9767c2.

The characterisation runs one ngspice process for each arc at each corner over the 49 grid points. Measured run by run on the code of commit f9767c2 with two workers, the processor time of the three corners of a cell came to 6.9 s for uvr_inv_x1 (2 MOS), 26.4 s for uvr_buf_x4 (10 MOS), 38.9 s for uvr_inv_x8 (16 MOS) and 99.8 s for uvr_clkbuf_x16 (44 MOS). A straight line through them gives 3.5 s a cell and 2.2 s a MOS, which is 0.024 s a grid point and 0.015 s a grid point and MOS, and 487 s of processor time for the twelve cells. Those runs of the four cells with arcs took 172 s of processor time together, and in the two-core run the stage took 94 s, extraction, leakage and Verilog included, or 0.55 s for each second. The full library's stage so comes to about 270 s, 4.5 minutes, under the characterisation's share of 10 minutes. Extraction is small at any size (2 s for the six cells on two cores).

The hardening stage ran each deck job on one core in 60 s at commit f9767c2: the six cells alone 26.8 s (with the search for the worst reach), the edge array 19.7 s, the rows 5.7 s and the routed block 7.8 s. The cells and the rows grow with the library's total cell width, 45 um now and 118 um for the seventeen cells by the layout model's picks (uvring layout model, section 4), taken as 127 um with the tap cell and the wider PMOS of the second group's clock cells, or 2.8 times. The edge array grows with the width times the number of edge profiles, six now and taken as ten at eighteen cells, or 4.7 times, and the block three times. That is about 206 s of processor time and 110 s on two cores. The earlier pair array, which grew with the square of the cell count, would have taken about 170 s alone.

The sign-off's checks took 298 s in all, run side by side in 117 s. Scaled by the number of cells (drc, lvs, pex, routed and spec three times, logic and arcs by the cells with logic, 2.8 times) and the abutment check by its square as an upper bound (nine times), with the six fault copies at 80 s, they come to about 916 s, which at the same overlap is about 360 s.

==============  ==========  ===================================================  ===========
Stage           Now         Grows with                                           18 cells
==============  ==========  ===================================================  ===========
install         7 s         nothing                                              7 s
build           23 s        cells (3 times)                                      69 s
characterise    94 s        grid points times cells and MOS                      270 s
block           42 s        cells in the block (3 times, an upper bound)         126 s
test            133 s       the area-model tests (19 s) with the cells           171 s
hardening       41 s        cell width, and the edge array by its profiles       110 s
signoff         117 s       cells, abutment by their square, faults by copies    360 s
Total           457 s                                                            1113 s
==============  ==========  ===================================================  ===========

The charge-injection stage (``make seu``, uvring charge injection) came later and is counted apart, in section 4.

The whole of CI projects to about 1,110 s, 19 minutes, on two cores at the full library, inside the 35 minutes that the library architecture (section 7) leaves before the charge-injection stage, and the characterisation's share to 4.5 minutes, inside its 10. With the sign-off's checks taking their 916 s on two cores with no more overlap than two (458 s), the total is about 1,210 s. The projection is coarse, as not every test and check grows with the cells, and it will be measured again as the second group is built.

3. Earlier runs
===============

The table gives the totals of the earlier recorded runs, each on a clean clone with an empty HOME.

===========  ===========================================================  ==========  ==========
Commit       Library                                                      8 cores     2 cores
===========  ===========================================================  ==========  ==========
e49f994      uvr_inv_x1 and uvr_fill1, GDS and LEF, 52 tests              43 s        61 s
70954ff      the same two cells with Liberty and Verilog, 183 tests       224 s       398 s
5bb9d09      five central cells, the hardening stage, 199 tests           374 s       799 s
f7b1434      six central cells, 240 tests, routed still open              439 s       1143 s
7172aa1      six central cells and the test block, 258 tests              650 s       1382 s
7b560fa      the same, 260 tests                                          580 s       1796 s
f9767c2      the step rule, grouped runs, the edge array (section 1)      268 s       457 s
3e61d72      ring.own, one cell list, extraction as a target, 331 tests   289 s       424 s
33376b2      the charge-injection stage, 356 tests                                    552 s
28ae879      eleven cells with the second group's inverters and buffers              859 s
82ae57e      the same, in the third review's runs on other machines                  1317 s
e0261f0      the charge-injection stage at the typical corner (section 6)  411 s       779 s
5be491c      seventeen cells, the library complete (section 7)                        806 s
2d24233      the same cells, one tie recipe                                510 s
435676f      the datasheets stage (section 8)                                         776 s
===========  ===========================================================  ==========  ==========

The runs of commit 3e61d72 took, on two and on eight cores, install 8 s and 7 s, build 15 s and 19 s, characterise 57 s and 36 s, block 30 s and 35 s, test 127 s and 90 s, hardening 43 s and 33 s, and signoff 144 s and 69 s. Both ended in SIGNOFF PASS with lock compared. On two cores the sign-off's faults check took 85 s, arcs 58 s, logic 50 s and spec 50 s, run side by side.

At commit 7172aa1 the characterise stage took 641 s on two cores with a fixed 2 ps step and one ngspice run for each input transition, and the whole of CI projected to 61 to 67 minutes at the full library.

4. Charge injection
===================

The stage seu runs ``make seu``: the extraction of the five kit cells, the searches of every exposed node of the five uvring cells with devices at the typical and the slow corner and of the kit cells at the typical corner (36 searches of about 11 simulations each), and the hardening deck on each cell for its drain spacing. In the clean-clone run of commit 33376b2 on two cores it took 92 s, and the test stage grew by the tests of the study to 161 s. The other stages were install 7 s, build 15 s, characterise 62 s, block 31 s, hardening 43 s and signoff 141 s, 552 s in all, ending in SIGNOFF PASS.

At the full library the study strikes twelve cells with arcs at two corners and nine kit cells at one, the inverters at two junctions and the buffers at four. That is about 100 searches against 36, or 2.8 times, and with the larger cells' longer simulations the stage comes to about 310 s on two cores. With the test stage's 30 s more, the whole of CI projects to about 1,140 s before the stage and 1,450 s, 24 minutes, with it, inside the 35 and 45 minutes of the library architecture (section 7).

5. Eleven cells
===============

With the second group's inverters and buffers built, eleven cells in all, the clean-clone run of commit 28ae879 on two cores took install 8 s, build 27 s, characterise 113 s, block 31 s, seu 193 s, test 196 s (378 tests), hardening 80 s and signoff 211 s, 859 s in all. It ended in SIGNOFF OPEN, with only the listed row of the output of uvr_buf_x2 open (uvring charge injection, section 2). The sign-off's checks took arcs 109 s, faults 101 s, logic 95 s, spec 94 s, routed 47 s and abutment 45 s, run side by side. The hardening stage is that of the faster deck (uvring hardening deck, section 3); the deck took 144 s in the same stage at commit d301e6f.

Counted from this run as in section 2, the seven cells still to come (three clock cells, uvr_tielo, uvr_fill4 and uvr_tap) bring the build to about 44 s, the characterisation by its MOS (about 209 against 155) to about 150 s, the block to about 40 s, the charge-injection study (about 100 searches against 80) to about 260 s, the tests to about 230 s, the hardening stage with an edge array twice as large to about 140 s and the sign-off's checks, with the abutment check by the square of the cells, to about 280 s. That is about 1,160 s, 19 minutes, on two cores, and 900 s, 15 minutes, before the charge-injection stage, inside the 35 and 45 minutes of the library architecture (section 7).

6. The typical charge-injection run
===================================

From commit 715369b the charge-injection stage strikes the library's cells at the typical corner only and takes the kit cells' figures from the record of the named study ``make seu-study`` (uvring charge injection, section 1). The study itself, with the kit's nine cells and the slow corner, took 109 s on eight cores at commit 05a169c, the build of its netlists included, and is no longer part of CI.

The clean-clone run of commit e0261f0 on two cores (``taskset -c 0,1``, empty HOME, an otherwise idle machine) took 779 s and ended in SIGNOFF PASS with lock not applicable (its clone did not lie beside the shared folder). Its stages were install 9 s, build 36 s, characterise 143 s, block 39 s, seu 70 s, test 223 s (409 tests), hardening 73 s and signoff 186 s. The seu stage took 193 s in the run of commit 28ae879 on the same kind of machine and 316 s in the third review's idle run of commit 82ae57e. The sign-off's checks took faults 93 s, arcs 93 s, logic 83 s, spec 83 s, abutment 52 s and drc 51 s, run side by side. The same commit on all eight cores took 411 s (install 7 s, build 28 s, characterise 40 s, block 31 s, seu 24 s, test 146 s, hardening 46 s and signoff 89 s), also ending in SIGNOFF PASS.

The third review ran commit 82ae57e on clean clones on two cores of other machines: 1317 s on an idle one (install 11 s, build 46 s, characterise 232 s, block 59 s, seu 316 s, test 262 s, hardening 119 s and signoff 272 s) and 1451 s on a loaded one. Against the 859 s of commit 28ae879 on the machine of this project's runs, those machines are 1.53 and 1.69 times slower. The library architecture (section 7) asks that the projection be made from the slower figure and held under 50 minutes there, so the projections below are scaled by 1.69.

==============  ==========  =====================================================  ==========  ==========
Stage           e0261f0     Grows with (section 5)                                 18 cells    Loaded
==============  ==========  =====================================================  ==========  ==========
install         9 s         nothing                                                9 s         15 s
build           36 s        cells (1.63 times)                                     59 s        100 s
characterise    143 s       MOS of the cells with arcs (1.33 times)                190 s       321 s
block           39 s        cells in the block (1.29 times)                        50 s        85 s
seu             70 s        typical searches, 38 against 28, and larger cells      98 s        166 s
test            223 s       as in section 5 (1.17 times)                           261 s       441 s
hardening       73 s        cell width and the edge array (1.75 times)             128 s       216 s
signoff         186 s       cells, abutment by their square (1.33 times)           247 s       417 s
Total           779 s                                                              1042 s      1761 s
==============  ==========  =====================================================  ==========  ==========

The full library of eighteen cells so projects to about 1,040 s, 17 minutes, on this project's machine, and about 1,760 s, 29 minutes, on the loaded one, inside the 50 minutes.

The next release adds the four gates and the flip-flop. The plan's review (design review, P7) counted the gates at about 440 s and the flip-flop's Liberty at about 880 s, its strikes with the kit's flip-flop at about 960 s and the gcd flow at 600 s or more. With the kit cells' strikes, the slow corner and the gcd flow in named studies, the gates' stage times grow less than that, taken here as about 380 s. The flip-flop's constraint searches, about 192 of about ten runs each, start from a bracket around the committed Liberty's value, so an unchanged cell costs about three runs a search, which takes its Liberty from about 2,450 runs to about 940, or about 340 s. Its single strikes at the typical corner are a quarter of the strikes the review counted (one cell of two, one corner of two), about 240 s. That brings CI to about 2,000 s, 33 minutes, on this project's machine and about 3,380 s, 56 minutes, on the loaded one, 6 minutes over the 50 minutes. The next release therefore needs a further cut before it lands. In a two-core pytest run of commit b138ca2 (184 s in all, with --durations), the test stage's own ngspice runs took about 36 s (the step rule's 0.4 ps runs 22 s, the step test of the search 8 s, the ratio sweep 3 s and the estimate tests 2 s) and the deck cases' fixture 43 s, so the test stage alone cannot give the 6 minutes; running the sign-off beside the test stage, or the deck's cases and arrays in one KLayout run, are the candidates. This figure is a projection from counts, and each step of the next release records its own two-core run and projection before it closes.

7. The library complete
=======================

With the second group's clock, tie-low, filler and tap cells built, seventeen cells in all, the clean-clone run of commit 5be491c on two cores (``taskset -c 0,1``, empty HOME, an otherwise idle machine) took 806 s and ended in SIGNOFF PASS with lock not applicable. Its stages were install 6 s, build 41 s, characterise 162 s, block 32 s, seu 73 s, test 198 s (478 tests), hardening 107 s and signoff 187 s. The sign-off's checks took arcs 102 s, spec 94 s, faults 85 s, logic 70 s, abutment 49 s and routed 40 s, run side by side. Section 6 projected the eighteen cells of the plan to about 1,040 s from the run of commit e0261f0, and the library with its seventeen cells (the plan counted one cell twice) took 806 s. The hardening stage grew most, from 73 s to 107 s, with the edge array of eleven profiles among seventeen cells. The clean-clone run of commit 2d24233, whose cells are the same, took 510 s on eight cores (install 6 s, build 40 s, characterise 46 s, block 29 s, seu 22 s, test 174 s, hardening 77 s and signoff 116 s), also ending in SIGNOFF PASS.

At the loaded machine's factor of 1.69 the run comes to about 1,360 s, 23 minutes. Counted as in section 6, the next release adds about 380 s for the four gates, 340 s for the flip-flop's Liberty and 240 s for its typical single strikes, about 1,770 s, 30 minutes, on this project's machine and about 2,990 s, 50 minutes, on the loaded one, at the limit of the library architecture (section 7). The candidates for a cut named in section 6 stand, and the first step of the next release measures again before it closes.

8. Datasheets
=============

``make datasheets`` writes the page and the text of every cell from the built views, make hardening's summaries and the charge-injection record, and runs the nine benches of the cells without arcs and of the clock cells through ``signoff sim``. In the clean-clone run of commit 435676f on two cores it took 19 s as a stage of its own, after the hardening stage, which now writes a stamp so that the datasheets do not run the deck again. That run took 776 s and ended in SIGNOFF PASS, with install 10 s (pytest and matplotlib into build/venv), build 36 s, characterise 142 s, block 28 s, seu 70 s, hardening 99 s, datasheets 19 s, test 181 s (507 tests) and signoff 191 s. The sign-off's rebuilt check compares the 17 texts under doc/datasheets with the built ones.

9. Tiled study
==============

``make tiled-study`` is a named study and not part of CI. It drew, extracted and measured 101 forms in 4 minutes 40 s on eight cores at commit b82a147 (uvring layout model, section 7). Its tests, tests/test_forms.py, draw and extract five forms in CI, which added about 15 s to the test stage on eight cores.

10. Two-input gates
===================

With the four gates built (twenty-one cells), the clean-clone run of commit 505717c on two cores (``taskset -c 0,1``, empty HOME, its clone beside the shared folder) took 1341 s and ended in SIGNOFF PASS with lock compared. The machine was not idle: pytest runs of this project and ngspice runs that sized the flip-flop ran beside it, unpinned, so the run counts as a loaded one. The table sets its stages beside the two-core run of commit 435676f (section 8).

============  ==========  ==========  =======================================================
Stage         435676f     505717c     Grew with
============  ==========  ==========  =======================================================
install       10 s        13 s        nothing
build         36 s        65 s        four cells, and the load
characterise  142 s       278 s       four cells of two arcs each, whose stacks settle slower
block         28 s        43 s        four gates in the block
seu           70 s        112 s       four cells of four input states each
hardening     99 s        178 s       the edge array, 14 profiles among 21 cells against 11 among 17
datasheets    19 s        29 s        four pages
test          181 s       292 s       623 tests against 507 (area-model cases, synthesis, the write bench)
signoff       191 s       331 s       arcs 183 s, spec 166 s, logic 158 s, faults 147 s, side by side
Total         776 s       1341 s
============  ==========  ==========  =======================================================

Counted as in section 7, the flip-flop still adds about 340 s for its Liberty and 240 s for its typical single strikes. Taken as an idle run and scaled by the loaded machine's factor of 1.69, this run comes to about 2,270 s, 38 minutes, and with the flip-flop about 3,250 s, 54 minutes, over the 50 minutes of the library architecture (section 7). Because the run was itself loaded, the factor counts the load twice, and the projection is an upper bound. The hardening stage grew most (79 s), with the edge array, and the sign-off's checks that simulate every cell (arcs, spec and logic) now run about 170 s each side by side; these are the first candidates for a cut before the flip-flop lands, beside those named in section 6.

11. The flip-flop's first parts
===============================

With the flip-flop's schematic, write bench, layout, pair table, sequential characteriser and strikes in the tree, but the cell not yet in the library's list, the clean-clone run of commit a7c9a56 on two cores (``taskset -c 0,1``, empty HOME, its clone beside the shared folder, nothing else running) took 1676 s and ended in SIGNOFF PASS with lock compared. Its stages were install 13 s, build 60 s, characterise 248 s, block 39 s, seu 115 s, hardening 202 s, datasheets 36 s, test 576 s (740 tests) and signoff 387 s, with the sign-off's checks arcs 202 s, spec 184 s, faults 184 s and logic 169 s side by side. The test stage grew by the flip-flop's own tests, which build and check its layout, search its constraints and strikes on its schematic and run its write bench at three corners.

At the loaded machine's factor of 1.69 this run comes to about 2,830 s, 47 minutes, under the 50 minutes of the library architecture (section 7). The flip-flop's Liberty and its typical strikes, counted as in section 7 at 340 s and 240 s, would bring it to about 3,810 s, 64 minutes, over the limit, and the measured cost of its constraint searches is far above the 340 s counted (uvring characterisation, section 7). Before the flip-flop enters the library, its searches must run inside one ngspice process with a step tied to the ramps, and its schematic tests, which the extraction's tests will replace, must leave the test stage.

12. The flip-flop in the library
================================

With uvr_dff_x1 in the library (twenty-two cells), its Liberty characterised in CI from the committed values, the test block's shift register of six flip-flops and the test files run side by side (pytest-xdist, one worker a core), two clean-clone runs of commit 601781f with an empty HOME, each clone beside the shared folder, ran at the same time: one on two cores (``taskset -c 0,1``) and one on the other six. Both ended in SIGNOFF PASS with lock compared and 841 tests passed. The six-core run took 1302 s and ended after 22 minutes, so the two-core run shared the machine with it for about half of its time and counts as a loaded run. The table sets its stages beside the idle two-core run of commit a7c9a56 (section 11).

============  ==========  ==========  ==========  ===========================================================================
Stage         a7c9a56     601781f     6 cores     Grew with
============  ==========  ==========  ==========  ===========================================================================
install       13 s        15 s        13 s        pytest-xdist
build         60 s        69 s        68 s        the flip-flop
characterise  248 s       892 s       325 s       the flip-flop's Liberty: 21 clock runs of seven loads and 216 checks at three corners
block         39 s        175 s       189 s       the shift register: the router's pin access of the flip-flop
seu           115 s       100 s       43 s        nothing; the flip-flop's strikes are left to the named study
hardening     202 s       284 s       252 s       the flip-flop, and its profile in the edge array, which runs as one job
datasheets    36 s        55 s        35 s        one page
test          576 s       366 s       167 s       the test files side by side, against 740 tests one after another
signoff       387 s       392 s       210 s       arcs 247 s, logic 166 s, spec 160 s, faults 145 s, side by side
Total         1676 s      2348 s      1302 s
============  ==========  ==========  ==========  ===========================================================================

In the characterise stage the flip-flop takes most of the time. In a run of the characteriser on eight busy cores from the committed values on the tree of commit cc7bab3, the flip-flop's ngspice runs took about 2070 s summed over the runs, of which its clock runs took 1265 s and its searches about 800 s. Its clock runs then stepped at the least load's rule and waited for Q at every edge. Those of commit 601781f wait for Q only at the edges that can move it, and step at each load's rule, which alone took the clock run of the slowest clock transition at the typical corner from 71 s to 44 s of processor time with clock-to-Q unchanged to four decimals. Each check costs one process of two trials where the cell has not changed. The stage's 892 s on two cores is over the 10 minutes that the library architecture (section 7) gives the characterisation.

Taken as an idle run and scaled by the loaded machine's factor of 1.69, the run of commit 601781f comes to about 3,970 s, 66 minutes, over the 50 minutes of the library architecture (section 7) and over the 60 minutes that CI must end within. Because the run was itself loaded for half of its time, the factor counts part of the load twice, and the figure is an upper bound. signoff/pending holds the overrun (ci:two_core_time). The candidates for a cut are, by size: the flip-flop's clock runs, whose edges that move no measured figure (the first clock pulse and the clock's fall before the last edge) could take a fast ramp, and whose slowest transitions hold the ramp for nine edges; the edge array, whose 16 profiles now include the 81.6 um flip-flop in every row, and which runs as a single job; and the flow's pin access of the flip-flop, whose abstract carries 381 obstruction rectangles on Metal1 to Metal3.

13. Tables between index points
===============================

With the grid of 10 input transitions and 9 loads (uvring characterisation, section 1), the bench between index points among the tests, the flip-flop's pulse widths judged by the push-out of clock-to-Q with the pulse bench in the sign-off (section 7 there), and the Verilog models of the fillers and the tap cell, two clean-clone runs of commit 1892224 with an empty HOME, each clone beside the shared folder, ran at the same time: one on two cores (``taskset -c 0,1``) and one on the other six (``taskset -c 2-7``). Both ended in SIGNOFF PASS with lock compared and 938 tests passed. The six-core run took 1342 s, so the two-core run shared the machine with it for its install, build and characterise stages and the start of block, and counts as a loaded run. The table sets its stages beside the two-core run of commit 601781f (section 12), which was loaded for about half of its time in the same way.

============  ==========  ==========  ==========  ================================================================================
Stage         601781f     1892224     6 cores     Grew with
============  ==========  ==========  ==========  ================================================================================
install       15 s        10 s        10 s        nothing
build         69 s        51 s        53 s        nothing
characterise  892 s       1190 s      416 s       the grid: 90 points a table in place of 49, every arc and clock run
block         175 s       142 s       144 s       nothing
seu           100 s       88 s        34 s        nothing
hardening     284 s       236 s       203 s       nothing
datasheets    55 s        95 s        47 s        the pulse bench, run with the other benches for the pages (not timed apart)
test          366 s       577 s       237 s       the bench between index points, the pulse bench's tests and 97 more tests
signoff       392 s       431 s       198 s       arcs 292 s, spec 212 s, logic 199 s, faults 138 s, side by side
Total         2348 s      2820 s      1342 s
============  ==========  ==========  ==========  ================================================================================

The bench between index points (``test_shipped_tables_hold_between_index_points``) took 124 s alone on two cores at commit 272ba9a, where it ran 14 points an arc; on the present grid it runs 18. On eight cores, ``make -j8`` on a clean build of commit 9f12dcd, on the kit's 7 x 7 grid, took 196 s and 25.4 minutes of processor time, and ``make -j8 lib verilog`` on the tree of commit 44e58bb, on the present grid, 330 s and 42.8 minutes, both with the GDS, LEF and extraction, as the edited characteriser rebuilt them.

Taken as an idle run and scaled by the loaded machine's factor of 1.69 (section 12), the run of commit 1892224 comes to about 4,770 s, 79 minutes, over the 50 minutes of the library architecture (section 7) and over the 60 minutes that CI must end within. Because the run was loaded for its first 1342 s, the figure is an upper bound. The library is complete, so this run is also the projection to the full library. The characterise stage alone, 1190 s, is twice its 10 minutes. signoff/pending holds the overrun (ci:two_core_time), and the cuts named in section 12 stand.

14. Each edge from rest
=======================

With each input edge of the characteriser in a transient of its own from the DC operating point (uvring characterisation, section 1) and the sign-off's command bench settled, two clean-clone runs of commit 17e1d43 with an empty HOME, each clone beside the shared folder, ran side by side as in section 13: one on two cores (``taskset -c 0,1``) and one on the other six (``taskset -c 2-7``), started 2 minutes later. Both ended in SIGNOFF PASS with lock compared and 965 tests passed. The six-core run took 1538 s, so the two-core run shared the machine with it up to the end of its seu stage. For the next 7 minutes or so, its hardening and datasheets stages and the start of test, it shared the machine with a run of the bench settled alone on two of the other cores and then a trial of the bench's step on six. The table sets its stages beside the two-core run of commit 1892224 (section 13).

============  ==========  ==========  ==========  ================================================================================
Stage         1892224     17e1d43     6 cores     Grew with
============  ==========  ==========  ==========  ================================================================================
install       10 s        12 s        12 s        nothing
build         51 s        55 s        58 s        nothing
characterise  1190 s      1338 s      464 s       two transients a grid point, each with its own DC operating point
block         142 s       120 s       122 s       nothing
seu           88 s        91 s        42 s        nothing
hardening     236 s       255 s       216 s       nothing
datasheets    95 s        114 s       56 s        nothing
test          577 s       627 s       255 s       27 more tests, 23 of them the bench's
signoff       431 s       714 s       313 s       the bench settled in spec (485 s), beside logic 461 s and arcs 562 s
Total         2820 s      3326 s      1538 s
============  ==========  ==========  ==========  ================================================================================

The bench settled alone (``signoff sim signoff/uvring.toml settled``, ``taskset -c 2,3``) took 301 s on two cores for the three corners, 2400 figures a corner, while the two-core run used cores 0 and 1. Its largest step is 2 ps. In a trial at the typical corner, a largest step of a hundredth or a two-hundredth of the input ramp where that is longer moved the rise and fall transition of uvr_buf_x2 at 2.5074 ns and a load of 0.001 pF or 0.003 pF by 2.38 and 0.50 of the bound, because the buffer's output is far sharper than its input, so the bench keeps 2 ps throughout.

Taken as an idle run and scaled by the loaded machine's factor of 1.69 (section 12), the run of commit 17e1d43 comes to about 5,620 s, 94 minutes, over the 50 minutes of the library architecture (section 7) and over the 60 minutes that CI must end within. Because the run was loaded for about its first 2090 s, the figure is an upper bound. The library is complete, so this run is also the projection to the full library. The characterise stage alone, 1338 s, is over twice its 10 minutes. signoff/pending holds the overrun (ci:two_core_time), and the cuts named in section 12 stand.

15. Two-input gates after a short hold
======================================

With the characteriser's second edge in the two-input gates' transients (uvring characterisation, section 1) and the sign-off's command bench held, two clean-clone runs of commit db67d99 with an empty HOME, each clone beside the shared folder, ran side by side as in section 14: one on two cores (``taskset -c 0,1``) and one on the other six (``taskset -c 2-7``), started 90 s later. Both ended in SIGNOFF PASS with lock compared and 985 tests passed. The six-core run took 1690 s, so the two-core run shared the machine with it up to about 1780 s, through its characterise, block and seu stages and into hardening; from there on nothing else ran. The table sets its stages beside the two-core run of commit 17e1d43 (section 14).

============  ==========  ==========  ==========  ================================================================================
Stage         17e1d43     db67d99     6 cores     Grew with
============  ==========  ==========  ==========  ================================================================================
install       12 s        11 s        13 s        nothing
build         55 s        51 s        52 s        nothing
characterise  1338 s      1393 s      498 s       the two-input gates' second edge a transient
block         120 s       137 s       133 s       nothing
seu           91 s        100 s       39 s        nothing
hardening     255 s       246 s       218 s       nothing
datasheets    114 s       104 s       47 s        nothing
test          627 s       624 s       254 s       20 more tests, 17 of them the bench's
signoff       714 s       1096 s      436 s       the bench held in spec (863 s), beside logic 818 s and arcs 947 s
Total         3326 s      3762 s      1690 s
============  ==========  ==========  ==========  ================================================================================

The bench held alone (``signoff sim signoff/uvring.toml held``, ``taskset -c 0,1``) took 374 s on two cores for the three corners, 1920 figures a corner, on the tree before commit 2fd2d3b while the characteriser ran on the other six cores. Its holds of 10 ns take almost half of its time, because the bench's largest step is 2 ps throughout, as the bench settled's is (section 14). A largest step of 5 ps moved the fall transition of uvr_nand2_x1 at 0.0186 ns and 0.001 pF by 0.65 %, and 10 ps by 3.2 %, against a step of 0.25 ps with a largest of 0.5 ps (typical corner, 10 ns hold, one-off decks not in the repository), so the bench keeps 2 ps.

Taken as an idle run and scaled by the loaded machine's factor of 1.69 (section 12), the run of commit db67d99 comes to about 6,360 s, 106 minutes, over the 50 minutes of the library architecture (section 7) and over the 60 minutes that CI must end within. Because the run was loaded for about its first 1780 s, the figure is an upper bound. The library is complete, so this run is also the projection to the full library. The characterise stage alone, 1393 s, is over twice its 10 minutes. signoff/pending holds the overrun (ci:two_core_time), and the cuts named in section 12 stand.
