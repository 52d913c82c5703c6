===============
uvring CI times
===============

1. Stage times
==============

Every stage of `.ci/run` prints its time, and the table records the two runs of commit 5bb9d09 (2026-12-20), each on a clean clone of main with an empty HOME. The first ran on all eight cores of the machine. The second ran on two cores only (under `taskset -c 0,1`), the size of the CI machine that the 60-minute limit is set for.

============  =========================================================  ==========  ==========
Stage         Work                                                       8 cores     2 cores
============  =========================================================  ==========  ==========
install       tool checks, pytest in build/venv                          12 s        14 s
build         GDS and LEF of 5 cells                                     23 s        26 s
characterise  extraction, Liberty at 3 corners of 4 cells, Verilog       99 s        290 s
test          199 pytest tests                                           93 s        135 s
hardening     hardening deck on 5 cells and 2 arrays                     22 s        41 s
signoff       `signoff run` whole                                        125 s       293 s
Total                                                                    374 s       799 s
============  =========================================================  ==========  ==========

Both runs ended in SIGNOFF OPEN, with only routed open on the pending list. The sign-off is dominated by its faults check, which plants five faults in copies of the project and rebuilds what each needs (100 s on eight cores, 237 s on two), then by abutment, DRC, arcs and logic (23 s, 19 s, 16 s and 16 s on eight cores). The characterisation grows with the number of extracted MOS, and uvring characterisation (section 4) projects the full library to about 31 minutes on two cores, which stands in signoff/pending (ci:characterisation_time). The pair array of the hardening stage grows with the square of the number of cells.

2. Earlier runs
===============

The table gives the totals of the earlier recorded runs, each on a clean clone with an empty HOME.

===========  ===========================================================  ==========  ==========
Commit       Library                                                      8 cores     2 cores
===========  ===========================================================  ==========  ==========
e49f994      uvr_inv_x1 and uvr_fill1, GDS and LEF, 52 tests              43 s        61 s
70954ff      the same two cells with Liberty and Verilog, 183 tests       224 s       398 s
===========  ===========================================================  ==========  ==========
