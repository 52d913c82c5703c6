===============
uvring CI times
===============

1. Stage times
==============

Every stage of `.ci/run` prints its time, and the table records the two runs of commit 7172aa1 (2026-12-20), each on a clean clone of main with an empty HOME. The first ran on all eight cores of the machine. The second ran on two cores only (under `taskset -c 0,1`), the size of the CI machine that the 60-minute limit is set for.

============  =========================================================  ==========  ==========
Stage         Work                                                       8 cores     2 cores
============  =========================================================  ==========  ==========
install       tool checks, pytest in build/venv                          9 s         9 s
build         GDS and LEF of 6 cells                                     23 s        22 s
characterise  extraction, Liberty at 3 corners of 5 cells, Verilog       179 s       641 s
block         the test block through the flow (``make block``)           51 s        47 s
test          258 pytest tests                                           105 s       114 s
hardening     hardening deck on 6 cells, 2 arrays and the routed block   42 s        53 s
signoff       `signoff run` whole                                        241 s       496 s
Total                                                                    650 s       1382 s
============  =========================================================  ==========  ==========

Both runs ended in SIGNOFF PASS. The sign-off is dominated by its faults check, which plants six faults in copies of the project and rebuilds what each needs, the routed block included for the four faults whose command is ``make hardening`` (198 s on eight cores, 439 s on two). On two cores the next are arcs, logic, spec, routed and drc (56 s, 48 s, 47 s, 44 s and 38 s). The characterise stage ran the same cells and characteriser at commit f7b1434 in 547 s on two cores, so that stage differs by about 15 % from run to run on this machine.
2. Projection for the full library
==================================

The characterise stage took 290 s on two cores for 28 extracted MOS in cells with arcs (commit 5bb9d09), and 547 s (commit f7b1434) and 641 s (commit 7172aa1) for 72. A straight line through the first two gives 126 s plus 5.84 s a MOS, and one through the first and the last 67 s plus 7.98 s a MOS. The full library of the library architecture (section 5) has 203 extracted MOS in its cells with arcs, counting the clock cells of the second group at the ratio of 2.12 that the clock buffer's bench found (uvring characterisation, section 5). The two lines project its characterisation to about 1,310 s and 1,690 s, or 22 to 28 minutes on two cores, which is over the 15 minutes allowed and stands in signoff/pending (ci:characterisation_time).

The other stages grow too. Scaled from the two-core run of commit 7172aa1 by the number of cells (6 to 17), and the hardening stage by its square because of the pair array, build, block, test, hardening and signoff come to about 62 s, 133 s, 323 s, 425 s and 1,405 s. With install and the projected characterisation, the whole of CI on two cores comes to about 3,670 to 4,050 s, or 61 to 67 minutes, over the 60-minute limit. This is a coarse upper estimate, because not every test and check grows with the cells, but it shows that the characterisation and the faults check must be brought down before the second group of cells is built.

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
===========  ===========================================================  ==========  ==========
