===============
uvring CI times
===============

1. Stage times
==============

Every stage of `.ci/run` prints its time, and the table records the two runs of commit e49f994 (2026-12-20), each on a clean clone of main with an empty HOME. The first ran on all eight cores of the machine. The second ran on two cores only (under `taskset -c 0,1`), the size of the CI machine that the 60-minute limit is set for.

==========  ===================================  ======================  ======================
Stage       Work                                 8 cores                 2 cores
==========  ===================================  ======================  ======================
install     tool checks, pytest in build/venv    10 s                    10 s
build       GDS and LEF of 2 cells               8 s                     9 s
test        52 pytest tests                      2 s                     2 s
signoff     `signoff run` whole                  23 s                    40 s
Total                                            43 s                    61 s
==========  ===================================  ======================  ======================

Both runs ended in SIGNOFF OPEN, with routed, liberty and arcs open on the pending list. The install stage is mostly the download of pytest from PyPI. The sign-off is dominated by the kit's DRC, the abutment array and the planted fault, which rebuilds the library in a copy and runs LVS (10 s, 11 s and 11 s on eight cores, 27 s, 25 s and 11 s on two). DRC and abutment grow with the number of cells, and the faults check with the number of faults.
