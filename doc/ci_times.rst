===============
uvring CI times
===============

1. Stage times
==============

Every stage of `.ci/run` prints its time, and the table records the two runs of commit f7b1434 (2026-12-20), each on a clean clone of main with an empty HOME. The first ran on all eight cores of the machine. The second ran on two cores only (under `taskset -c 0,1`), the size of the CI machine that the 60-minute limit is set for.

============  =========================================================  ==========  ==========
Stage         Work                                                       8 cores     2 cores
============  =========================================================  ==========  ==========
install       tool checks, pytest in build/venv                          9 s         8 s
build         GDS and LEF of 6 cells                                     20 s        20 s
characterise  extraction, Liberty at 3 corners of 5 cells, Verilog       138 s       547 s
test          240 pytest tests                                           75 s        122 s
hardening     hardening deck on 6 cells and 2 arrays                     30 s        47 s
signoff       `signoff run` whole                                        167 s       399 s
Total                                                                    439 s       1143 s
============  =========================================================  ==========  ==========

Both runs ended in SIGNOFF OPEN, with only routed open on the pending list. The sign-off is dominated by its faults check, which plants six faults in copies of the project and rebuilds what each needs (139 s on eight cores, 351 s on two), then by arcs, logic, spec and abutment (47 s, 39 s, 38 s and 36 s on two cores). The characterisation grows with the number of extracted MOS. uvr_clkbuf_x16 alone, with 44 of them, added 257 s on two cores to the 290 s of the four cells before it (commit 5bb9d09).

2. Projection for the full library
==================================

The characterise stage took 290 s on two cores for 28 extracted MOS in cells with arcs (commit 5bb9d09) and 547 s for 72 (commit f7b1434). A straight line through the two gives 126 s plus 5.84 s a MOS. The full library of the library architecture (section 5) has 203 extracted MOS in its cells with arcs, counting the clock cells of the second group at the ratio of 2.12 that the clock buffer's bench found (uvring characterisation, section 5). The line projects its characterisation to about 1,310 s, or 22 minutes on two cores, which is over the 15 minutes allowed and stands in signoff/pending (ci:characterisation_time). The other stages grow too. Scaled from the two-core run by the number of cells (6 to 17), and the hardening stage by its square because of the pair array, build, test, hardening and signoff come to about 57 s, 346 s, 377 s and 1,130 s. With install and the projected characterisation, the whole of CI on two cores comes to about 3,230 s, or 54 minutes, against the 60-minute limit. This is a coarse upper estimate, because not every test and check grows with the cells, but it shows that the characterisation must be brought down before the second group of cells is built.

3. Earlier runs
===============

The table gives the totals of the earlier recorded runs, each on a clean clone with an empty HOME.

===========  ===========================================================  ==========  ==========
Commit       Library                                                      8 cores     2 cores
===========  ===========================================================  ==========  ==========
e49f994      uvr_inv_x1 and uvr_fill1, GDS and LEF, 52 tests              43 s        61 s
70954ff      the same two cells with Liberty and Verilog, 183 tests       224 s       398 s
5bb9d09      five central cells, the hardening stage, 199 tests           374 s       799 s
===========  ===========================================================  ==========  ==========
