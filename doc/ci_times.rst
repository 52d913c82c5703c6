===============
uvring CI times
===============

1. Stage times
==============

Every stage of `.ci/run` prints its time, and the table records the two runs of commit 048e4ff (2026-12-20), each on a clean clone of main with an empty HOME. The first ran on all eight cores of the machine. The second ran on two cores only (under `taskset -c 0,1`), the size of the CI machine that the 60-minute limit is set for.

==========  ===================================  ======================  ======================
Stage       Work                                 8 cores                 2 cores
==========  ===================================  ======================  ======================
install     tool checks, pytest in build/venv    11 s                    11 s
build       GDS and LEF of 2 cells               9 s                     9 s
test        52 pytest tests                      3 s                     2 s
signoff     `signoff run` whole                  16 s                    28 s
Total                                            39 s                    50 s
==========  ===================================  ======================  ======================

Both runs ended in SIGNOFF OPEN, with routed, liberty and arcs open on the pending list. The install stage is mostly the download of pytest from PyPI. The sign-off is dominated by the kit's DRC and the abutment array (14 s and 15 s on eight cores, 20 s and 27 s on two, running side by side), which grow with the number of cells.
