=====================
uvring cell template
=====================

1. Site and rails
=================

Every uvring cell is 5.46 um high, 13 Metal1 tracks of 0.42 um, and a whole number of 0.48 um sites wide. The site is ``uvr_site`` (CLASS CORE, SYMMETRY Y), written to lef/uvr_site.lef from tech/template.csv. Rows are flipped, so two rows share each rail.

The rails and the pin tracks are listed below.

================================  =====================================================
Item                              Value
================================  =====================================================
Site                              0.48 x 5.46 um
VSS rail                          Metal1, 0.44 um wide, centred on y = 0
VDD rail                          Metal1, 0.44 um wide, centred on y = 5.46
Rail contacts                     one 0.16 um contact per site, centred at x = 0.24 + 0.48 k
Pin tracks                        Metal2, vertical, at x = 0.24 + 0.48 k (site centres)
Signal wires                      Metal1, 0.26 um wide, centred on a pin track
Metal1 keep-out                   0.09 um from each side edge (half of M1.b), rails aside
================================  =====================================================

The rail contacts sit at site centres, so a cell and the flipped cell across a shared rail place the same contacts wherever the two are placed on the site grid. A signal wire of 0.26 um holds a contact with its M1.c1 end caps, and a Via1 of 0.19 um with 0.01 um of Metal1 on each side (0.21 um).

2. Vertical template
====================

The positions below follow from tech/template.csv, the hardening table and the kit's rule values. They are computed by ``uvring.template``, and no position is stored twice.

==============================  ===========  ===========  ===========================================
Item                            y0 (um)      y1 (um)      Note
==============================  ===========  ===========  ===========================================
Bottom ptap ring (Activ)        -0.15        0.15         under the VSS rail
NMOS band                       0.55         1.35         fingers up to 0.80 um, placed at the top
NMOS gate contact row           1.35         1.87         contact at y = 1.53 to 1.69
Middle ptap ring (Activ)        1.87         2.17         Metal1 strap of the same height
NWell                           2.41         5.85         NW.e (0.24 um) beyond the ntap rings
Middle ntap ring (Activ)        2.65         2.95         Metal1 strap of the same height
PMOS gate contact row           2.95         3.47         contact at y = 3.13 to 3.29
PMOS band                       3.47         4.91         tiled fingers up to 1.44 um, at the bottom
Top ntap ring (Activ)           5.31         5.61         under the VDD rail
==============================  ===========  ===========  ===========================================

The NWell reaches 0.24 um beyond both side edges, so the ntap side segments keep NW.e and abutted cells overlap their wells. The pSD of the ptap ring covers x = -0.03 to W + 0.03 and y = -0.18 to 2.20, which is the ring Activ with pSD.c1 (0.03 um), less one hole for each NMOS ring hole drawn 0.03 um inside the ring. Beyond the band's 0.40 um G0 gap the hole keeps the pSD at least 0.37 um from every NMOS gate (pSD.j needs 0.30 um).

The ring's side segments are at least 0.30 um of Activ, and tap Activ fills the band wherever no ring hole is, so the holes are exactly as long as the layout model gives (uvring layout model, section 3). Beside the PMOS band the side segments carry contacts and are at least 0.34 um wide, so their Metal1 stays 0.09 um or more inside the edge. Tap columns between PMOS tiles are 0.30 um wide and stand 0.21 um from the tile's Activ (the PCell's pSD.c of 0.18 um and pSD.d1 of 0.03 um). They hang from the top ring and end at y = 3.45 um, 0.02 um below the PMOS band, so that their lowest contact keeps Cnt.c and the gate row below stays free for one GatPoly bar across all the tiles. Every PMOS tap column carries a column of contacts 0.07 um inside each edge that borders a hole, or one centred column where two would not fit, at a 0.34 um pitch from y = 3.52 to 5.04, which keeps Cnt.b (0.18 um) to the top ring's contacts at y = 5.38.

The middle straps are Metal1 over the middle rings, 0.30 um high. They are cut 0.18 um (M1.b) from any signal Metal1 that crosses, and a piece is kept only where it holds at least 0.09 um2 (M1.d), which is 0.30 um of length. Each piece carries contacts at 0.34 um pitch or more, the first and the last at its ends.

3. Vertical budget
==================

The vertical budget below adds up to the cell height, from the VSS rail centre to the VDD rail centre. The test ``test_budget_adds_up_to_the_height`` sums it from the tables.

=====================================  =====  ===============================================
Step                                   um     Rule that sets it
=====================================  =====  ===============================================
Half of the bottom ring Activ          0.15   contact 0.16 with Cnt.c 0.07 each side
Ring to NMOS drain                     0.40   G0 of the hardening table
NMOS band                              0.80   tap reach from the two ptap contact rows
NMOS gate contact row                  0.52   M1.b 0.18, contact 0.16, M1.b 0.18
Middle ptap ring                       0.30   ring width
ptap to NWell to ntap                  0.48   NW.f 0.24 + NW.e 0.24
Middle ntap ring                       0.30   ring width
PMOS gate contact row                  0.52   as the NMOS row
PMOS band                              1.44   tiled device, tap reach from the tap columns
PMOS drain to ring                     0.40   G0 of the hardening table
Half of the top ring Activ             0.15   as the bottom
Total                                  5.46   13 x 0.42
=====================================  =====  ===============================================

4. Tap reach
============

The tap reach (1.00 um in the hardening table) is the largest distance from any point of source or drain diffusion to the nearest edge of a contact on tap Activ of its own well. The figures below are worked out from the contact rows of the template. The hardening deck measures the reach on every drawn cell (uvring hardening deck).

In the NMOS band the contact rows are the bottom ring (contact top edges at y = 0.08, 0.16 um contacts at 0.48 um pitch, so a point lies at most 0.16 um to the side of one) and the middle ptap ring (contact bottom edges at y = 1.94, 0.34 um pitch, at most 0.09 um to the side). A point at height y is then at most sqrt(0.16^2 + (y - 0.08)^2) from the bottom row and sqrt(0.09^2 + (1.94 - y)^2) from the middle row. Under a whole strap the two are equal at y = 1.01 um, where the reach is 0.94 um.

Where a signal wire crosses the middle ring, its strap is cut 0.18 um beyond the 0.26 um wire, so no middle contact edge lies within 0.31 um of the track centre. A strap piece shorter than 0.50 um holds a single contact at its centre, which can put that contact's edge up to 0.48 um from the track. The track is a site centre, and so is a rail contact, so the bottom row has a contact straight below the crossing. If the middle contact edges lie a and b from the track, the worst point is midway between them, at half the gap h = (a + b) / 2, where sqrt(h^2 + (1.94 - y)^2) equals y - 0.08. That height is y = (h^2 + 1.94^2 - 0.08^2) / 3.72. With a = b = 0.31 um the reach is 0.96 um, and with a = b = 0.48 um, the farthest that a kept strap piece on each side allows, it is 0.99 um.

In uvr_inv_x1 the output Y crosses on track 2 (x = 1.20 um) and the input A on track 0. The piece between the two wires is 0.34 um long and holds one centred contact whose right edge is at x = 0.80 (a = 0.40 um). The piece right of Y is long and begins with a contact whose left edge is at x = 1.51 (b = 0.31 um). The bottom ring's contact below spans x = 1.12 to 1.28. So h = 0.355 um, and the worst point is at x = 1.155, y = 1.044, where the reach is 0.964 um. The test ``test_worked_reach_matches_the_drawn_layout`` reads these contact positions from the built GDS, repeats the calculation and compares it with the largest distance found by sampling the drawn NMOS diffusion on a 2 nm grid (0.963 um, the grid missing the exact worst point by under 1 nm). The hardening deck measures 0.965 um there, within its 2 nm of rounding up (uvring hardening deck, section 5).

The table lists the worst reach of each band in the template, and the drawn figure of uvr_inv_x1.

======================================================  =========  ===========
Place                                                   Reach      Limit
======================================================  =========  ===========
NMOS band under a whole strap                           0.94 um    1.00 um
NMOS band under one crossing, contacts 0.31 um aside    0.96 um    1.00 um
NMOS band under one crossing, contacts 0.48 um aside    0.99 um    1.00 um
NMOS band of uvr_inv_x1, under the output Y             0.964 um   1.00 um
PMOS band with no tap column (contact rows 2.50 apart)  1.25 um    1.00 um
PMOS tile drain beside any contacted column             0.94 um    1.00 um
PMOS single finger between two side columns             0.79 um    1.00 um
======================================================  =========  ===========

The PMOS contact rows are 2.50 um apart (y = 2.88 and 5.38), so the middle of the band is 1.25 um from both and plain fingers cannot meet the reach. The tiled device places the tile's drain centre 0.66 um from the tile's Activ edge, which with the 0.21 um gap and a contact 0.07 um inside the column is 0.94 um from the contact, whether the column is a rung between tiles or a side segment. A single PMOS finger (the layout model's pick up to 1.44 um) lies between two side columns whose contact edges in uvr_inv_x1 are at x = 0.27 and 1.83. The worst point is midway, 0.78 um from both, and at most 0.09 um above or below a contact, which gives 0.79 um.

Two crossings over one finger-type NMOS must not merge into one cut. A contacted strap piece must stay between them, which needs 0.66 um between the two wires (M1.b, 0.30 um of strap and M1.b). In uvr_inv_x1 the input therefore crosses two tracks to the right of the output (uvring design review, finding R14).

5. Cells
========

The table compares the central cells and the second group's clock, tie-low, filler and tap cells with the kit's nearest cells (the second group's inverters and buffers are compared in the uvring characterisation document, section 3). The uvring sizes are the signoff figures CELL.area_um2 of the CI run recorded in uvring CI times (commit 93ea79b for the cells of the second group), those of the two-input gates the LVS figures of ``signoff run`` on their layouts of commit 3b68c52, and the kit's sizes come from its sg13g2_stdcell.lef.

===============  ============  ===========  ===============  ============  ==============  ==========
uvring cell      Width (um)    Area (um2)   Kit cell         Width (um)    Area (um2)      Ratio
===============  ============  ===========  ===============  ============  ==============  ==========
uvr_inv_x1       2.40          13.10        sg13g2_inv_1     1.44          5.44            2.41
uvr_fill1        0.48          2.62         sg13g2_fill_1    0.48          1.81            1.44
uvr_tiehi        2.40          13.10        sg13g2_tiehi     1.92          7.26            1.81
uvr_inv_x8       8.64          47.17        sg13g2_inv_8     4.80          18.14           2.60
uvr_buf_x4       6.24          34.07        sg13g2_buf_4     3.84          14.52           2.35
uvr_clkbuf_x16   24.96         136.28       sg13g2_buf_16    12.00         45.36           3.00
uvr_clkbuf_x4    8.64          47.17        sg13g2_buf_4     3.84          14.52           3.25
uvr_clkbuf_x8    14.88         81.24        sg13g2_buf_8     6.24          23.59           3.44
uvr_clkinv_x8    8.64          47.17        sg13g2_inv_8     4.80          18.14           2.60
uvr_tielo        2.40          13.10        sg13g2_tielo     1.92          7.26            1.81
uvr_fill4        1.92          10.48        sg13g2_fill_4    1.92          7.26            1.44
uvr_tap          0.48          2.62         none             -             -               -
uvr_nand2_x1     4.32          23.59        sg13g2_nand2_1   1.92          7.26            3.25
uvr_nand2_x2     5.28          28.83        sg13g2_nand2_2   2.88          10.89           2.65
uvr_nor2_x1      4.32          23.59        sg13g2_nor2_1    1.92          7.26            3.25
uvr_nor2_x2      6.72          36.69        sg13g2_nor2_2    2.88          10.89           3.37
===============  ============  ===========  ===============  ============  ==============  ==========

Every uvring cell is 5.46 um high, against the kit's 3.78 um. uvr_inv_x1 is five sites wide. Its PMOS is one 1.12 um finger and its NMOS one 0.74 um finger, the layout model's picks, each in a ring hole from x = 0.34 to 1.76 um with the source on the left, so the two drains line up. Tap Activ fills the band right of both holes. The output Y runs straight up the drain column on track 2, and the input A joins the two gate contacts, each above the left source column, through a wire on track 0.

uvr_tiehi is drawn as uvr_inv_x1, with a diode-connected NMOS whose drain column (n1) rises through both gate rows to the PMOS gate contact and stops 0.18 um below the PMOS drain column, which is the output HI. uvr_inv_x8 holds an NMOS of eight 0.74 um fingers and a PMOS of four tiles of two 1.12 um fingers. The tap columns between its tiles hang from the top ring and stop at the PMOS band, so one GatPoly bar joins every gate in each gate row, and Metal1 bars in the gate rows join the drains to the output Y on track 8. uvr_buf_x4 places a first stage drawn as uvr_inv_x1, with its PMOS a single 1.44 um finger, and, one 0.30 um ring segment to its right, an x4 stage of four NMOS fingers and two PMOS tiles. The first stage's drain column on track 2 is also the wire to the second stage's gate contacts, and the output X runs on track 7.

uvr_clkbuf_x16 is drawn by the same buffer recipe. Its x4 stage holds an NMOS of four 0.74 um fingers and a PMOS of three tiles of two 1.05 um fingers, and its x16 stage an NMOS of sixteen 0.74 um fingers and a PMOS of nine tiles of two 1.39 um fingers. The PMOS is 2.12 times the NMOS in both stages, the ratio that its bench found for equal rise and fall delay (uvring characterisation, section 5). The first stage's drains are joined by bars in the gate rows, so A enters on track 0, and the wire n1 on track 4 carries the first stage's output to the second stage's gate contacts. The output X runs on track 29, the rightmost track that both drain bars of the x16 stage reach. The nine PMOS tiles set the width of 52 sites, and tap Activ fills the NMOS band right of the x16 NMOS. The cell is three times the area of sg13g2_buf_16, whose PMOS is 1.51 times its NMOS.

The clock cells of the second group are drawn by the same recipes. uvr_clkbuf_x4 and uvr_clkbuf_x8 are buffers with x1 and x3 first stages, and uvr_clkinv_x8 an inverter drawn as uvr_inv_x8, each with its PMOS at the ratio that its own bench found for equal rise and fall delay (2.05, 2.16 and 1.81, uvring characterisation, section 6). The first stage of uvr_clkbuf_x8 is three units, as in uvr_buf_x8: with two units its first stage's single NMOS drain column and the PMOS's two tile drains share no track, and uvr_buf_x8 with two units held less critical charge than sg13g2_buf_8 (uvring charge injection, section 3). uvr_tielo mirrors uvr_tiehi, with a diode-connected PMOS whose drain column (n1) runs down through both gate rows to the NMOS gate contact and stops 0.18 um above the NMOS drain column, which is the output LO. uvr_fill4 is uvr_fill1 four sites wide.

The two-input gates are drawn by one recipe (``two_input`` in uvring/cells.py), with the series stack in one band and the parallel pair in the other. The stack's device on the rail sits at the left, and its device off the rails one ring segment to its right, its drains keeping G0 at both ends. The inner node n1 is a drain on two islands, joined by a Metal1 plate across the NMOS ring segment, or in the PMOS gate row under the tap column, whose Metal1 starts at the band. The pair's drains face each other and are joined by a bar in their gate row, and the inputs join their gate contacts through wires on the tracks left and right of that bar. In Metal1 alone the output would have to cross an input: the pair's gate row holds the inputs on either side of the output, while the stack's gate row holds both inputs on the same side of it. The output therefore joins the two bands on Metal2, a 0.20 um wire on an M2 track through Via1 pads on the stack's output columns and on the pair's drain column or bar, and the LEF gives the pin Y on both metals. The holes of the stack and of the pair are moved right, in 10 nm steps, until every output column lies within 0.14 um of a track and each track lands on the pair's metal. The x2 gates differ in their forms: uvr_nand2_x2's off-rail NMOS is two 0.74 um fingers with the output at both ends and n1 in the middle, joined to the lower NMOS's middle column by a bar in the NMOS gate row, and uvr_nor2_x2's off-rail PMOS is two single 1.12 um fingers in holes of their own, the second mirrored, whose n1 columns are joined above the band over a tap column whose contacts stop at the top of the PMOS Activ. The B contacts of the two fingers are joined in the PMOS gate row.

The hardened flip-flop uvr_dff_x1 is drawn by its own recipe (``dff`` in uvring/cells.py) and is in the library's list with its views. Its 42 MOS stand in 54 ring holes (the master's PMOS write gates each as two single 0.84 um fingers, and the clock inverters' NMOS and PMOS each as two single fingers of 0.74 um and 1.12 um), the clock and data inverters first, then for each node its master core device, master write gate, slave write gate and slave core device, and the output inverter last, the NMOS and PMOS of each group starting at the same x. In one metal, or in Metal1 and Metal2 as the gates use them, the clock phases, the data levels and the eight latch nodes cannot reach their 112 terminals, so every terminal lands through Via1 on a Metal2 track of its own, and Metal2 on that track runs to the net's Metal3 trunk. An NMOS and a PMOS terminal share a track only where the NMOS terminal's net has its trunk below the middle of the cell and the PMOS terminal's net above it, so that no two nets meet on Metal2, and the trunks share the twelve Metal3 tracks inside the cell where their spans do not overlap. A PMOS tap column between two holes is either the ring's 0.30 um or at least 0.64 um, wide enough for a contact row at each edge. The cell is 81.60 x 5.46 um (445.54 um2, 170 sites), 8.47 times sg13g2_dfrbp_1 (13.92 x 3.78 um, 52.62 um2, which also has a reset), against the 5.7 times of the plan, and its clock inverters are x2 (design review, R30), and the Metal3 trunks make it an obstruction on Metal3 to the block's router. Its layout passes the kit's DRC, LVS and LEF checks of ``signoff run``, the hardening deck (``make hardening`` and tests/test_dff.py, run on the tree of commit ca66212) and the area-model test, with a worst reach of 0.966 um (NMOS) and 0.945 um (PMOS), a least G0 of 0.400 um and a least drain spacing of 1.570 um.

uvr_tap exists because the flow's tap insertion (``tapcell`` in OpenROAD) places a tap cell in every row and expects a master to place, although every uvring cell ties its own wells in its rings. It is one site wide. Both bands are solid tap diffusion of their ring's type, ptap from the bottom ring to the middle ptap segment and ntap from the middle ntap segment to the top ring, each with a column of contacts at the cell's middle and a Metal1 column, 0.09 um inside both edges, that joins the contacts, the middle strap and the rail. The platform (platform/uvring/tapcell.tcl) places it with ``tapcell -distance 20``, one tap every 40 um in a row and the next row offset by 20 um, 20 um being the kit's latch-up distance to a tie (LU.a and LU.b). The rings of every cell keep each point of diffusion within 1.00 um of a tying contact (tap.reach), so the rows' ties do not rest on the tap cells.

The hardening deck measured the reach below on every cell (``make hardening`` at commit 9a5cb5e, and for uvr_clkbuf_x16 at commit f7b1434), beside the worked figures of section 4.

===============  ==========  ==========  ==========================================
Cell             NMOS (um)   PMOS (um)   Worked figure
===============  ==========  ==========  ==========================================
uvr_inv_x1       0.965       0.786       0.964 under Y, 0.79 single PMOS finger
uvr_tiehi        0.956       0.786       0.96 under one crossing, 0.79 single finger
uvr_inv_x8       0.956       0.945       0.96 under one crossing, 0.94 tile drain
uvr_buf_x4       0.965       0.945       0.964 under n1, 0.94 tile drain
uvr_clkbuf_x16   0.956       0.945       0.96 under one crossing, 0.94 tile drain
===============  ==========  ==========  ==========================================
