=====================
uvring layout model
=====================

1. Device styles
================

Every MOS device of a uvring cell sits in a hole of its own tap ring, and the layout model decides how it is drawn. NMOS devices are finger-type devices of the kit's nmos PCell in the NMOS band. PMOS devices are either one finger of the kit's pmos PCell between two contacted tap columns, or tiles of two fingers (source, gate, shared drain, gate, source) with a 0.30 um tap column between neighbouring tiles, the outermost columns being the ring's contacted side segments. The model is the finger-type model of the output-buffer paper (Multiple-cell square-type layout design for CMOS output buffers, section 2, equations 1 to 6), re-derived for SG13G2 and the cell template, with tiled terms in the manner of its section 3 (equations 7 to 9). It is implemented in ``uvring.model``, and every finger count that the drivers draw comes from it.

2. Terms
========

The terms keep the paper's names. The device terms are the kit's rule values, which the PCells draw, and the ring terms come from tech/template.csv and tech/hardening.csv.

=======  ========  ===========================================================
Term     Value     Meaning and source
=======  ========  ===========================================================
d, s     0.11 um   drain and source contact to gate edge (Cnt.f)
c        0.16 um   contact (Cnt.a)
L        0.13 um   gate length (Gat.a)
e        0.07 um   diffusion beyond an end contact (Cnt.c)
p        0.51 um   finger pitch, d + L + s + c
G0       0.40 um   drain diffusion to tap Activ (hardening table)
G1       1.08 um   double guard ring: middle ptap, well gap and middle ntap (0.30 + 0.48 + 0.30)
g        0.21 um   end source to tap Activ (pSD.c1 + pSD.d for NMOS, pSD.c + pSD.d1 for PMOS)
t        0.30 um   tap column between tiles (ring width)
H        1.72 um   ring-enclosed height of the NMOS band (0.15 to 1.87 um)
H        2.36 um   ring-enclosed height of the PMOS band (2.95 to 5.31 um)
w max    0.80 um   NMOS finger bound (nmos.band)
w max    1.44 um   PMOS finger bound (pmos.band)
=======  ========  ===========================================================

3. Equations
============

A PCell of N fingers has an Activ length of a(N) = 2 e + c + N p = 0.30 + 0.51 N um. Its columns alternate source and drain, source first. An end column is e + c + d = 0.34 um long and an inner column d + c + s = 0.38 um.

The ring fixes the height of every hole, so the band's inner height H replaces the paper's w + 2 G0 in equation 1, and the horizontal extent X gives the ring-enclosed area A = X H. The extent of each style is given below.

================================  ===========================================  ==============================
Style                             Extent X                                     SG13G2 (um)
================================  ===========================================  ==============================
Finger-type, N even               g + a(N) + g                                 0.72 + 0.51 N
Finger-type or single, N odd      g + a(N) + G0 (the end drain beside G0)      0.91 + 0.51 N
Tiled, T tiles (N = 2 T)          T (2 g + a(2)) + (T - 1) t                   2.04 T - 0.30
Off the rails, finger or single   G0 + a(N) + G0                               1.10 + 0.51 N
Off the rails, split PMOS (N)     N holes of G0 + a(1) + G0, a ring between    1.61 each
================================  ===========================================  ==============================

A series device with neither diffusion on a rail (the device at the output of a NAND2 stack or a NOR2 stack) has drains at both ends, so each end keeps G0 to the ring, and the extent takes G0 where an end source would take g. With N even its end columns are the drain and its inner columns the source. Such a device cannot be tiled, because the tap columns 0.40 um from both sides of a tile leave its centre drain 1.13 um from a contact, over tap.reach. A PMOS of this kind wider than the 1.44 um band is therefore drawn as N single fingers of W / N, each in a hole of its own (the split form), and its area is the sum of the holes. The NMOS of 0.74 um at the output of uvr_nand2_x1 encloses 1.61 x 1.72 = 2.769 um2 against 2.442 um2 for the same device with a source on the rail.

For a finger width w = W / N, the drain area AD is w times the summed length of the drain columns, and the drain perimeter PD is the sum of 2 (length + w) over them, with the gate edges counted, as the sign-off's extraction writes them. AS and PS follow in the same way from the source columns. With N odd there are (N - 1) / 2 inner drains and one end drain, and as many sources. With N even the N / 2 drains are all inner and two of the N / 2 + 1 sources are ends. A tile holds one inner drain and two end sources. These replace equations 2 and 3 of the paper, which give each finger half a drain column and no end terms.

The paper's unconstrained optimum (equation 6) is N* = sqrt(G1 W / ((G0 + G1) p)). With the template's fixed height the extent rises by 0.51 um, plus or minus the 0.19 um between G0 and g, for each added finger, so the area always rises with N. The optimum is therefore the fewest legal fingers. A form is legal where every finger is on the 10 nm finger grid, at least the kit's least Activ width (Act.a, 0.15 um) and at most the band's bound. For a PMOS of up to 1.44 um the single finger (X = 1.42 um) always encloses less than one tile (1.74 um), so it is the pick. ``uvring.model.optimum`` takes the candidates in any order and picks the least area, then the fewest fingers.

4. Planned devices
==================

The table lists every device of every cell in the library architecture (section 5), built or not, as printed by ``python -m uvring.model`` at commit 1d06f38, with the PMOS rows of uvr_clkbuf_x16 as printed at commit f7b1434 and the first-stage PMOS of uvr_buf_x4 as printed at commit 33376b2, after the charge-injection study widened it to 1.44 um (uvring charge injection, section 3). A built cell's widths come from its schematic. Drive xN is N times the widths of uvr_inv_x1, and the buffers' first stages are sized by the charge-injection study (uvring charge injection, section 3): NMOS 0.74 um and PMOS 1.44 um for each unit, one unit in uvr_buf_x2 and uvr_buf_x4, three in uvr_buf_x8 and six in uvr_buf_x16 (commit d301e6f). The output-stage PMOS of uvr_buf_x2 is 2.40 um, widened by the same study, and its row is as printed at commit 3bbb904. The PMOS of every clock cell is sized by its own bench for equal rise and fall delay (uvring characterisation, sections 5 and 6), 2.12 times the NMOS in uvr_clkbuf_x16, 2.05 in uvr_clkbuf_x4, 2.16 in uvr_clkbuf_x8 and 1.81 in uvr_clkinv_x8, and the first stage of uvr_clkbuf_x8 is three units, as in uvr_buf_x8; their rows are as printed at commit 93ea79b. The rows of the two-input gates are as printed at commit 3b68c52, from their schematics, which take the widths of uvr_inv_x1 at x1 and twice them at x2 (the NMOS of sg13g2_nand2_2 is 1.44 um, 0.04 um under twice 0.74 um); the off-rail devices are MN0 of each NAND2 and MP1 of each NOR2. N* (1.03 to 5.98) is printed beside each pick and never decides it.

==============  ======  ====  ======  ==========  ====  ======  ==  ======  ==========  ========  =======  ========  =======
Cell            Device  Kind  W (um)  Bound (um)  N*    Style   N   w (um)  Area (um2)  AD (um2)  PD (um)  AS (um2)  PS (um)
==============  ======  ====  ======  ==========  ====  ======  ==  ======  ==========  ========  =======  ========  =======
uvr_inv_x1      MN0     nmos  0.74    0.80        1.03  finger  1   0.74    2.442       0.2516    2.160    0.2516    2.160
uvr_inv_x1      MP0     pmos  1.12    1.44        1.27  single  1   1.12    3.351       0.3808    2.920    0.3808    2.920
uvr_tiehi       MN0     nmos  0.74    0.80        1.03  finger  1   0.74    2.442       0.2516    2.160    0.2516    2.160
uvr_tiehi       MP0     pmos  1.12    1.44        1.27  single  1   1.12    3.351       0.3808    2.920    0.3808    2.920
uvr_inv_x8      MN0     nmos  5.92    0.80        2.91  finger  8   0.74    8.256       1.1248    8.960    1.3468    11.040
uvr_inv_x8      MP0     pmos  8.96    1.44        3.58  tiled   8   1.12    18.550      1.7024    12.000   3.0464    23.360
uvr_buf_x4      MN0     nmos  0.74    0.80        1.03  finger  1   0.74    2.442       0.2516    2.160    0.2516    2.160
uvr_buf_x4      MP0     pmos  1.44    1.44        1.44  single  1   1.44    3.351       0.4896    3.560    0.4896    3.560
uvr_buf_x4      MN1     nmos  2.96    0.80        2.06  finger  4   0.74    4.747       0.5624    4.480    0.7844    6.560
uvr_buf_x4      MP1     pmos  4.48    1.44        2.53  tiled   4   1.12    8.921       0.8512    6.000    1.5232    11.680
uvr_clkbuf_x16  MN0     nmos  2.96    0.80        2.06  finger  4   0.74    4.747       0.5624    4.480    0.7844    6.560
uvr_clkbuf_x16  MP0     pmos  6.30    1.44        3.00  tiled   6   1.05    13.735      1.1970    8.580    2.1420    16.680
uvr_clkbuf_x16  MN1     nmos  11.84   0.80        4.12  finger  16  0.74    15.274      2.2496    17.920   2.4716    20.000
uvr_clkbuf_x16  MP1     pmos  25.02   1.44        5.98  tiled   18  1.39    42.622      4.7538    31.860   8.5068    62.280
uvr_inv_x2      MN0     nmos  1.48    0.80        1.46  finger  2   0.74    2.993       0.2812    2.240    0.5032    4.320
uvr_inv_x2      MP0     pmos  2.24    1.44        1.79  tiled   2   1.12    4.106       0.4256    3.000    0.7616    5.840
uvr_inv_x4      MN0     nmos  2.96    0.80        2.06  finger  4   0.74    4.747       0.5624    4.480    0.7844    6.560
uvr_inv_x4      MP0     pmos  4.48    1.44        2.53  tiled   4   1.12    8.921       0.8512    6.000    1.5232    11.680
uvr_buf_x2      MN0     nmos  0.74    0.80        1.03  finger  1   0.74    2.442       0.2516    2.160    0.2516    2.160
uvr_buf_x2      MP0     pmos  1.44    1.44        1.44  single  1   1.44    3.351       0.4896    3.560    0.4896    3.560
uvr_buf_x2      MN1     nmos  1.48    0.80        1.46  finger  2   0.74    2.993       0.2812    2.240    0.5032    4.320
uvr_buf_x2      MP1     pmos  2.40    1.44        1.85  tiled   2   1.20    4.106       0.4560    3.160    0.8160    6.160
uvr_buf_x8      MN0     nmos  2.22    0.80        1.78  finger  3   0.74    4.197       0.5328    4.400    0.5328    4.400
uvr_buf_x8      MP0     pmos  4.32    1.44        2.49  tiled   4   1.08    8.921       0.8208    5.840    1.4688    11.360
uvr_buf_x8      MN1     nmos  5.92    0.80        2.91  finger  8   0.74    8.256       1.1248    8.960    1.3468    11.040
uvr_buf_x8      MP1     pmos  8.96    1.44        3.58  tiled   8   1.12    18.550      1.7024    12.000   3.0464    23.360
uvr_buf_x16     MN0     nmos  4.44    0.80        2.52  finger  6   0.74    6.502       0.8436    6.720    1.0656    8.800
uvr_buf_x16     MP0     pmos  8.64    1.44        3.52  tiled   6   1.44    13.735      1.6416    10.920   2.9376    21.360
uvr_buf_x16     MN1     nmos  11.84   0.80        4.12  finger  16  0.74    15.274      2.2496    17.920   2.4716    20.000
uvr_buf_x16     MP1     pmos  17.92   1.44        5.06  tiled   14  1.28    32.993      3.4048    23.240   6.0928    45.360
uvr_clkbuf_x4   MN0     nmos  0.74    0.80        1.03  finger  1   0.74    2.442       0.2516    2.160    0.2516    2.160
uvr_clkbuf_x4   MP0     pmos  1.52    1.44        1.47  tiled   2   0.76    4.106       0.2888    2.280    0.5168    4.400
uvr_clkbuf_x4   MN1     nmos  2.96    0.80        2.06  finger  4   0.74    4.747       0.5624    4.480    0.7844    6.560
uvr_clkbuf_x4   MP1     pmos  6.06    1.44        2.94  tiled   6   1.01    13.735      1.1514    8.340    2.0604    16.200
uvr_clkbuf_x8   MN0     nmos  2.22    0.80        1.78  finger  3   0.74    4.197       0.5328    4.400    0.5328    4.400
uvr_clkbuf_x8   MP0     pmos  4.80    1.44        2.62  tiled   4   1.20    8.921       0.9120    6.320    1.6320    12.320
uvr_clkbuf_x8   MN1     nmos  5.92    0.80        2.91  finger  8   0.74    8.256       1.1248    8.960    1.3468    11.040
uvr_clkbuf_x8   MP1     pmos  12.80   1.44        4.28  tiled   10  1.28    23.364      2.4320    16.600   4.3520    32.400
uvr_clkinv_x8   MN0     nmos  5.92    0.80        2.91  finger  8   0.74    8.256       1.1248    8.960    1.3468    11.040
uvr_clkinv_x8   MP0     pmos  10.72   1.44        3.92  tiled   8   1.34    18.550      2.0368    13.760   3.6448    26.880
uvr_tielo       MN0     nmos  0.74    0.80        1.03  finger  1   0.74    2.442       0.2516    2.160    0.2516    2.160
uvr_tielo       MP0     pmos  1.12    1.44        1.27  single  1   1.12    3.351       0.3808    2.920    0.3808    2.920
uvr_nand2_x1    MN0     nmos  0.74    0.80        1.03  finger  1   0.74    2.769       0.2516    2.160    0.2516    2.160
uvr_nand2_x1    MN1     nmos  0.74    0.80        1.03  finger  1   0.74    2.442       0.2516    2.160    0.2516    2.160
uvr_nand2_x1    MP0     pmos  1.12    1.44        1.27  single  1   1.12    3.351       0.3808    2.920    0.3808    2.920
uvr_nand2_x1    MP1     pmos  1.12    1.44        1.27  single  1   1.12    3.351       0.3808    2.920    0.3808    2.920
uvr_nand2_x2    MN0     nmos  1.48    0.80        1.46  finger  2   0.74    3.646       0.5032    4.320    0.2812    2.240
uvr_nand2_x2    MN1     nmos  1.48    0.80        1.46  finger  2   0.74    2.993       0.2812    2.240    0.5032    4.320
uvr_nand2_x2    MP0     pmos  2.24    1.44        1.79  tiled   2   1.12    4.106       0.4256    3.000    0.7616    5.840
uvr_nand2_x2    MP1     pmos  2.24    1.44        1.79  tiled   2   1.12    4.106       0.4256    3.000    0.7616    5.840
uvr_nor2_x1     MN0     nmos  0.74    0.80        1.03  finger  1   0.74    2.442       0.2516    2.160    0.2516    2.160
uvr_nor2_x1     MN1     nmos  0.74    0.80        1.03  finger  1   0.74    2.442       0.2516    2.160    0.2516    2.160
uvr_nor2_x1     MP0     pmos  1.12    1.44        1.27  single  1   1.12    3.351       0.3808    2.920    0.3808    2.920
uvr_nor2_x1     MP1     pmos  1.12    1.44        1.27  single  1   1.12    3.800       0.3808    2.920    0.3808    2.920
uvr_nor2_x2     MN0     nmos  1.48    0.80        1.46  finger  2   0.74    2.993       0.2812    2.240    0.5032    4.320
uvr_nor2_x2     MN1     nmos  1.48    0.80        1.46  finger  2   0.74    2.993       0.2812    2.240    0.5032    4.320
uvr_nor2_x2     MP0     pmos  2.24    1.44        1.79  tiled   2   1.12    4.106       0.4256    3.000    0.7616    5.840
uvr_nor2_x2     MP1     pmos  2.24    1.44        1.79  split   2   1.12    7.599       0.7616    5.840    0.7616    5.840
==============  ======  ====  ======  ==========  ====  ======  ==  ======  ==========  ========  =======  ========  =======

The x16 NMOS takes 16 fingers of 0.74 um, because 15 fingers of 0.789 um are off the 10 nm finger grid. The plain x16 PMOS of uvr_buf_x16 takes 7 tiles of 1.28 um, and the 25.02 um PMOS of uvr_clkbuf_x16 takes 9 tiles of 1.39 um.

5. Worked device
================

The uvr_inv_x1 NMOS (W = 0.74 um) is worked out analytically below, beside the model and the drawn cell. One finger is legal (0.74 um is under the 0.80 um bound), so N = 1, and the single column pair is an end source and an end drain.

=====================  ===========================================  ==========  =====================
Figure                 Analytic                                     Model       Drawn
=====================  ===========================================  ==========  =====================
Extent X               0.21 + 0.81 + 0.40 = 1.42 um                 1.42 um     1.42 um (GDS)
Ring-enclosed area     1.42 x 1.72 = 2.4424 um2                     2.442 um2   2.442 um2 (GDS)
AD                     0.34 x 0.74 = 0.2516 um2                     0.2516 um2  0.2516 um2 (extraction)
PD                     2 (0.34 + 0.74) = 2.16 um                    2.160 um    2.16 um (extraction)
AS                     0.34 x 0.74 = 0.2516 um2                     0.2516 um2  0.2516 um2 (extraction)
PS                     2 (0.34 + 0.74) = 2.16 um                    2.160 um    2.16 um (extraction)
=====================  ===========================================  ==========  =====================

The drawn figures are those of the area-model test's run at commit 1d06f38.

Equation 2 of the paper would give AD = 0.74 x 0.19 = 0.1406 um2 for this device, because it counts half a drain column per finger and no end drain. With one finger AD equals AS, so a swap of drain and source cannot show here. The test ``test_two_fingers_analytic_tell_drain_from_source`` works out the x2 NMOS as well (AD = 0.38 x 0.74 = 0.2812 um2, AS = 2 x 0.34 x 0.74 = 0.5032 um2), and ``test_inv_x1_nmos_analytic`` repeats the table above. Both would catch a factor of two in AD or PD.

The model's pick for the uvr_inv_x1 PMOS (1.12 um) is one finger, which encloses 3.351 um2 against 4.106 um2 for one tile of two 0.56 um fingers, and narrows the cell from six sites to five (2.40 x 5.46 um). The single finger's drain is an end column of 0.3808 um2, against 0.2128 um2 for the tile's shared drain, so the output carries 0.17 um2 more drain diffusion. The model decides by area only, and the study of tiled against finger-type devices (section 7) weighs the drain capacitance and the critical charge from extraction.

6. Area-model test
==================

tests/test_area_model.py builds every cell with devices and fourteen device-only cases (tests/cases/model, NMOS and PMOS at x1, x2, x4, x8 and x16 with the source on the rail, and at x1 and x2 off the rails) with the drivers, extracts them with ``signoff extract`` (tests/cases/model/devices.toml), and compares each device with the model. It checks the ring hole lengths and heights and the drawn finger count from the GDS, the ring-enclosed area of a band with one device to 0.1 %, and AD, PD, AS and PS summed over the extracted fingers to 1 %, which covers the four digits that the extraction writes. A device-only case labels each drain column D and each gate pad G, and an off-rail case each source column S, and the extraction joins them, so the test needs no wiring between tiles or split fingers. The off-rail NMOS case is also compared with its source-side ring moved 10 nm into the hole (a source 0.39 um from the ring, inside G0) and 10 nm away from it: the test finds the hole length wrong in both copies, and the hardening deck reports a G0 marker in the first and none in the second. ``make area-model`` runs it alone. A case that disagrees stays in and is listed in signoff/pending as model:case:NAME with its reason.

In the test's run at commit 1d06f38 all 11 agreed (uvr_inv_x1 and the ten device cases), and in the CI run of commit fbe9c5c all 14 agreed (the four built cells with devices and the ten device cases). The planted fault tests/faults/double_fingers.patch makes the drivers draw twice the model's finger count. The faults check of ``signoff run``, run with the fault entry before it was committed, found the test failing with 0 of 11 agreeing and "not the model's optimum". With uvr_clkbuf_x16 the test found all 15 agreeing on the tree of commit f7b1434. The doubled count of that cell's x4 PMOS (twelve fingers of 0.525 um) is off the 10 nm finger grid, and the drivers refuse to draw it. Where a group of cells fails to build, the test therefore builds each cell alone, reports a refused cell as a miss and compares the others. The faults check on the same tree found 0 of 15 agreeing, with "not the model's optimum" on every other cell and uvr_clkbuf_x16 refused.

7. Tiled against finger-type devices
====================================

``make tiled-study`` (``python -m uvring.forms``) draws every device width of the library in several forms and measures each from its extraction. The widths are every NMOS and PMOS width of the library's cells, and the PMOS of 1, 2, 4, 8, 16 and 32 times 1.12 um. The forms of each width are the finger-type device with the fewest legal finger count and the next three legal counts (for a PMOS from two fingers on), the single PMOS finger, and the fewest tiles and the next. A finger-type PMOS of two fingers or more is drawn for the study alone: its plain fingers miss tap.reach in the PMOS band, so the model never offers it. Each form is drawn by the device-only recipe of the area-model test, extracted by ``signoff extract``, and measured as below at the typical corner.

==========================  ===================================================================================================
Figure                      Measurement
==========================  ===================================================================================================
Ring-enclosed area          the ring holes of the device's band that hold its diffusion, from the GDS
AD, PD                      the diffusion on the drain net D, summed over the extracted fingers
Drain capacitance           the charge that a source gives the drain while it swings from 0 to VDD in 1 ns, over VDD, with the gate held off (ngspice on the extracted netlist)
Critical charge             the charge-injection search of the drain while the device is on and holds it at its rail, the strike pushing it toward the other rail
==========================  ===================================================================================================

The record doc/tiled_study.csv holds every form of the run of commit b82a147: 101 forms drawn and 32 refused. The model refuses a tiled NMOS (the drivers hang tap columns from the top ring only) and a single PMOS finger over the band's 1.44 um. The drivers refuse every form whose fingers the kit's PCell draws longer than the model gives, which happens under about 0.3 um a finger (four fingers of 0.28 um of a 1.12 um PMOS were drawn 3.00 um long against the model's 2.76 um), and the record keeps their message in place of any figure.

The table gives the tiled form over the finger-type form at each PMOS width, each with the fewest fingers or tiles of its style, and the critical charge of the model's pick beside the most that any drawn form held, from the same run.

==========  =====================  ======================  =================  ========================  ==========================
W (um)      Area, tiled / finger   Drain C, tiled / finger  Model's pick       Pick's charge (fC)        Most of any form (fC)
==========  =====================  ======================  =================  ========================  ==========================
1.12        1.000                  1.000                   single finger      13.40                     13.40 (the pick)
1.44        1.000                  1.000                   single finger      17.09                     17.45 (4 fingers)
1.52        1.000                  1.000                   1 tile             17.90                     18.35 (2 tiles)
2.24        1.000                  1.000                   1 tile             26.19                     27.47 (7 fingers)
2.40        1.000                  1.000                   1 tile             28.02                     28.86 (5 fingers)
4.32        1.549                  0.894                   2 tiles            50.57                     51.34 (8 fingers)
4.48        1.370                  1.000                   2 tiles            52.39                     54.54 (14 fingers)
4.80        1.370                  1.000                   2 tiles            56.04                     57.01 (8 fingers)
6.06        1.540                  1.001                   3 tiles            71.09                     71.09 (the pick)
6.30        1.682                  0.936                   3 tiles            73.81                     74.72 (5 tiles)
8.64        1.540                  1.001                   3 tiles            100.26                    101.90 (12 fingers)
8.96        1.754                  0.953                   4 tiles            104.78                    106.81 (16 fingers)
10.72       1.638                  1.001                   4 tiles            125.08                    127.04 (8 tiles)
12.80       1.701                  1.001                   5 tiles            149.25                    153.59 (32 fingers)
17.92       1.779                  1.001                   7 tiles            208.95                    213.60 (32 fingers)
25.02       1.824                  1.001                   9 tiles            291.87                    291.87 (the pick)
35.84       1.884                  1.001                   14 tiles           417.89                    427.18 (64 fingers)
==========  =====================  ======================  =================  ========================  ==========================

Up to 2.40 um the fewest tiles and the fewest finger-type fingers are the same two-finger device in one hole, so the ratios are 1. Above it the tap columns between the tiles cost 1.37 to 1.88 times the finger-type form's ring-enclosed area, and the drain capacitance stays within 0.1 %, because a tile keeps the finger-type device's shared drain columns. Where the fewest finger-type count is odd (4.32, 6.30 and 8.96 um) its end drain column adds 5 to 12 % of drain capacitance, and the tiled form has less. The multiple-cell square-type layout of the output-buffer paper (Multiple-cell square-type layout design for CMOS output buffers, section 3.3) saved about 30 % of the area and 35 % of the drain capacitance against a finger-type layout in a 0.6 um process, because its square cells surround a small drain with gate and source and its drain-to-gate spacing d was 5 um. Here d is 0.11 um and a tile is two plain fingers between tap columns, so neither saving appears; the tiles buy the tap reach, which no finger-type PMOS over 1.44 um can meet.

In the NMOS band the model's pick, the fewest fingers, encloses the least area and holds the most charge at every width. A count twice as large adds 23 to 92 % of area and holds 4 to 5 % less charge, and at 0.74 um two fingers share one drain and cut its capacitance by 19 % (0.595 against 0.737 fF) for 23 % more area. In the PMOS band the pick also encloses the least area at every width. Against the single finger that it takes up to 1.44 um, one tile of two fingers has 25 to 26 % less drain capacitance (0.702 against 0.937 fF at 1.12 um) in 23 % more area, and holds 0.5 to 0.8 % less charge. Forms with more fingers hold up to 4.9 % more charge than the pick, from their longer drain perimeter, in 1.1 to 2.6 times its area.

The model's pick is therefore right for area in every width, and for critical charge per area. A different pick would serve only the drain capacitance: one tile in place of the single PMOS finger up to 1.44 um, and an even NMOS finger count for the 0.74 um NMOS, each for about a fifth more area and a little less charge. A library that hardens against charge injection first has no use for that trade, so no change of pick is proposed. For a cell whose output speed counted more than its area, the one-tile PMOS of uvr_inv_x1 would be the form to try.
