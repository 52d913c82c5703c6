=========================
uvring charge injection
=========================

1. Method
=========

``python -m uvring.seu`` strikes every drain node of every cell with devices and searches for the least charge that upsets the cell. The netlists are those that ``signoff extract signoff/uvring.toml CELL`` writes, for the kit's cells too, and the models are the kit's, loaded as the characteriser loads them. The same search runs in two ways.

* ``make seu``, in CI on every landing, strikes the library's cells at the typical corner, which the spec rows and the family orders need, and writes build/seu/seu.csv. It takes the kit cells' figures from the study's record.
* ``make seu-study``, the named study, strikes the library's cells at the typical and the slow corner and the kit cells beside which the library is set (sg13g2_inv_1, sg13g2_inv_2, sg13g2_inv_4, sg13g2_inv_8, sg13g2_buf_2, sg13g2_buf_4, sg13g2_buf_8, sg13g2_buf_16, sg13g2_tiehi, sg13g2_tielo, sg13g2_nand2_1, sg13g2_nand2_2, sg13g2_nor2_1 and sg13g2_nor2_2) at the typical corner, where the comparison is specified. It writes the record doc/charge_injection.csv, which is committed and names the commit of the code it ran on.

The study is run again when the cells, the search or the kit's models change. ``test_record_holds_the_library_as_built`` compares the record's typical strikes of the library's cells with those of the landing's own run and fails where a strike is missing on either side, changes status or moves by more than the search's 1 %, so a cell changed without a new study does not pass CI.

===================  ==========================================================================================
Item                 Method
===================  ==========================================================================================
Strike               a current of the double-exponential form, starting at 100 ps, rising with a time constant of 5 ps and falling with 50 ps, whose integral is the injected charge
Junction             an n+ drain pulls charge out of its node and a p+ drain pushes charge in; a node carries the junctions of the MOS whose source or drain lies on it
Exposure             a junction is struck in each input state in which it pushes its node away from the level the node holds (an n+ drain on a node held high, a p+ drain on a node held low); the levels come from a DC run of every state
Load                 every output drives one sg13g2_inv_1, extracted as the cells are
Upset                the cell's output crosses half the supply within 1 ns, for an internal node as for the output
Search               both ends of a bracket of 0.25 and 8 times the node's capacitance times VDD are simulated first; an end on the wrong side moves out by 4 times, at most 4 times; the bracket is then bisected (geometric mean) to 1 % within 24 simulations in all
Transient            1 ns with a largest step of 1 ps
===================  ==========================================================================================

The capacitance that scales the bracket is the node's extracted wiring capacitance plus 1 fF for each um of device width on the node (source, drain or gate) and of the load's input, an estimate that only places the bracket. The search of each (node, junction, state) runs in one ngspice process, one thread, in its own folder under build/seu, and the processes run in a pool of ``JOBS`` workers. A node that no state exposes is reported as not exposed, a search that never upsets within the widest bracket as never upsetting, one whose low end always upsets as such, and none of these is written as a critical charge. A search that does not reach 1 % within its 24 simulations stops the study. The figures go to build/seu/seu.csv (build/seu-study/seu.csv and the record for the study), one row for each strike.

The spacing between drain diffusions of different nets is the hardening deck's own least drain spacing, from a run of decks/hardening.drc on each cell's GDS with the reach search left out (the kit's cells from the kit's sg13g2_stdcell.gds). The kit's sg13g2_tiehi has no tap Activ in its cell, so the deck stops on it and its spacing is reported as not measured.

The threshold LET of each node is estimated as its critical charge over the charge that an ion deposits per um of track in silicon (10.3 fC/um for each MeV cm2/mg) times a collection depth of 1 um. The depth is an assumption of this study, of the order of a drain junction's depletion region and the funnel below it in a bulk process. It is not a figure of the kit: the kit's documents that this project reads give no collection depth for SG13G2. The estimate scales with the inverse of the depth and is an estimate only.

2. Critical charge of every node
================================

The table gives every node of the record of ``make seu-study`` on the code of commit 93ea79b, the fourteen cells with devices and the ten kit cells beside them (the figures of the first ten cells are those of the record of commit 05a169c). A state names the input held. The kit node beside each uvring node is the kit cell's node of the same role (output with output, first-stage output with first-stage output) struck through the same junction type, at the typical corner, and the ratio is uvring over kit. The drain spacing is the cell's, and the LET is the estimate at the typical corner in MeV cm2/mg.

==============  ====  ========  =====  ====  ===========  ===========  ==========  =====  ============  =====
Cell            Node  Role      State  Type  typ (fC)     slow (fC)    Kit (fC)    Ratio  Spacing (um)  LET
==============  ====  ========  =====  ====  ===========  ===========  ==========  =====  ============  =====
uvr_inv_x1      Y     output    A=0    n+    17.50        11.61        17.06       1.03   one net       1.70
uvr_inv_x1      Y     output    A=1    p+    21.88        13.57        21.34       1.03   one net       2.12
uvr_inv_x2      Y     output    A=0    n+    31.00        19.89        30.66       1.01   one net       3.01
uvr_inv_x2      Y     output    A=1    p+    39.55        23.55        39.12       1.01   one net       3.84
uvr_inv_x4      Y     output    A=0    n+    59.41        37.60        58.57       1.01   one net       5.77
uvr_inv_x4      Y     output    A=1    p+    76.31        45.14        75.24       1.01   one net       7.41
uvr_inv_x8      Y     output    A=0    n+    116.45       73.71        114.11      1.02   one net       11.31
uvr_inv_x8      Y     output    A=1    p+    149.60       88.49        147.59      1.01   one net       14.52
uvr_tiehi       HI    output    any    -     not exposed  not exposed  not exposed        2.120         -
uvr_tiehi       n1    internal  any    -     not exposed  not exposed  not exposed        2.120         -
uvr_buf_x2      X     output    A=0    p+    42.80        25.84        44.36       0.96   1.570         4.16
uvr_buf_x2      X     output    A=1    n+    34.70        22.41        32.94       1.05   1.570         3.37
uvr_buf_x2      n1    internal  A=0    n+    29.50        20.81        22.59       1.31   1.570         2.86
uvr_buf_x2      n1    internal  A=1    p+    30.31        20.39        26.21       1.16   1.570         2.94
uvr_buf_x4      X     output    A=0    p+    87.12        52.24        86.01       1.01   1.380         8.46
uvr_buf_x4      X     output    A=1    n+    65.56        42.35        65.17       1.01   1.380         6.37
uvr_buf_x4      n1    internal  A=0    n+    34.29        24.85        36.80       0.93   1.380         3.33
uvr_buf_x4      n1    internal  A=1    p+    35.23        24.35        33.93       1.04   1.380         3.42
uvr_buf_x8      n1    internal  A=0    n+    89.50        63.13        73.39       1.22   1.660         8.69
uvr_buf_x8      n1    internal  A=1    p+    91.34        61.45        88.11       1.04   1.660         8.87
uvr_buf_x8      X     output    A=0    p+    167.78       99.92        170.31      0.99   1.660         16.29
uvr_buf_x8      X     output    A=1    n+    125.41       81.01        123.90      1.01   1.660         12.18
uvr_buf_x16     n1    internal  A=0    n+    176.33       123.54       143.31      1.23   1.660         17.12
uvr_buf_x16     n1    internal  A=1    p+    179.95       121.05       173.22      1.04   1.660         17.47
uvr_buf_x16     X     output    A=0    p+    332.64       198.10       337.15      0.99   1.660         32.30
uvr_buf_x16     X     output    A=1    n+    248.64       159.52       245.28      1.01   1.660         24.14
uvr_clkbuf_x16  n1    internal  A=0    n+    146.87       105.72       143.31      1.02   1.660         14.26
uvr_clkbuf_x16  n1    internal  A=1    p+    148.87       103.60       173.22      0.86   1.660         14.45
uvr_clkbuf_x16  X     output    A=0    p+    350.54       211.61       337.15      1.04   1.660         34.03
uvr_clkbuf_x16  X     output    A=1    n+    355.32       227.97       245.28      1.45   1.660         34.50
uvr_clkbuf_x4   n1    internal  A=0    n+    37.13        26.91        36.80       1.01   1.660         3.60
uvr_clkbuf_x4   n1    internal  A=1    p+    38.15        26.55        33.93       1.12   1.660         3.70
uvr_clkbuf_x4   X     output    A=0    p+    89.25        54.25        86.01       1.04   1.660         8.67
uvr_clkbuf_x4   X     output    A=1    n+    88.65        57.26        65.17       1.36   1.660         8.61
uvr_clkbuf_x8   n1    internal  A=0    n+    99.21        69.98        73.39       1.35   1.660         9.63
uvr_clkbuf_x8   n1    internal  A=1    p+    98.54        67.19        88.11       1.12   1.660         9.57
uvr_clkbuf_x8   X     output    A=0    p+    171.60       103.59       170.31      1.01   1.660         16.66
uvr_clkbuf_x8   X     output    A=1    n+    177.51       113.89       123.90      1.43   1.660         17.23
uvr_clkinv_x8   Y     output    A=0    n+    136.85       86.03        114.11      1.20   one net       13.29
uvr_clkinv_x8   Y     output    A=1    p+    151.47       89.60        147.59      1.03   one net       14.71
uvr_tielo       LO    output    any    -     not exposed  not exposed  not exposed         2.120         -
uvr_tielo       n1    internal  any    -     not exposed  not exposed  not exposed         2.120         -
==============  ====  ========  =====  ====  ===========  ===========  ==========  =====  ============  =====

The two-input gates are struck over their four input states, the inner node n1 of each series stack included, beside the kit's gates of the same drive, in the record of ``make seu-study`` on the code of commit b21e02a. A state names both inputs held, and a gate's node meets the kit gate's node of the same role and junction in the same state.

==============  ====  ========  =======  ====  ========  =========  ========  =====  ============  ====
Cell            Node  Role      State    Type  typ (fC)  slow (fC)  Kit (fC)  Ratio  Spacing (um)  LET
==============  ====  ========  =======  ====  ========  =========  ========  =====  ============  ====
uvr_nand2_x1    Y     output    A=0,B=0  n+    31.68     20.47      30.33     1.04   1.570         3.08
uvr_nand2_x1    Y     output    A=0,B=1  n+    19.07     12.92      17.89     1.07   1.570         1.85
uvr_nand2_x1    Y     output    A=1,B=0  n+    19.20     13.00      18.01     1.07   1.570         1.86
uvr_nand2_x1    Y     output    A=1,B=1  p+    15.89     10.61      14.70     1.08   1.570         1.54
uvr_nand2_x1    n1    internal  A=1,B=0  n+    20.18     14.03      18.58     1.09   1.570         1.96
uvr_nand2_x2    Y     output    A=0,B=0  n+    58.68     37.14      57.06     1.03   1.430         5.70
uvr_nand2_x2    Y     output    A=0,B=1  n+    33.92     22.36      32.31     1.05   1.430         3.29
uvr_nand2_x2    Y     output    A=1,B=0  n+    34.15     22.51      32.75     1.04   1.430         3.32
uvr_nand2_x2    Y     output    A=1,B=1  p+    27.68     18.00      25.67     1.08   1.430         2.69
uvr_nand2_x2    n1    internal  A=1,B=0  n+    35.75     24.38      34.16     1.05   1.430         3.47
uvr_nor2_x1     Y     output    A=0,B=0  n+    12.51     8.88       11.45     1.09   1.570         1.21
uvr_nor2_x1     Y     output    A=0,B=1  p+    23.15     14.65      22.08     1.05   1.570         2.25
uvr_nor2_x1     Y     output    A=1,B=0  p+    23.31     14.75      22.23     1.05   1.570         2.26
uvr_nor2_x1     Y     output    A=1,B=1  p+    39.79     23.86      38.47     1.03   1.570         3.86
uvr_nor2_x1     n1    internal  A=1,B=0  p+    25.32     16.58      22.97     1.10   1.570         2.46
uvr_nor2_x2     Y     output    A=0,B=0  n+    21.86     15.11      20.02     1.09   1.610         2.12
uvr_nor2_x2     Y     output    A=0,B=1  p+    42.44     26.32      40.75     1.04   1.610         4.12
uvr_nor2_x2     Y     output    A=1,B=0  p+    43.02     26.50      41.03     1.05   1.610         4.18
uvr_nor2_x2     Y     output    A=1,B=1  p+    75.45     44.33      73.44     1.03   1.610         7.32
uvr_nor2_x2     n1    internal  A=1,B=0  p+    46.54     29.86      43.29     1.08   1.610         4.52
==============  ====  ========  =======  ====  ========  =========  ========  =====  ============  ====

Each gate's output holds 3 to 9 % more charge than the kit gate's in every state, and its inner node 5 to 10 % more. The least charge of every gate is that of its output where the series stack alone restores it: a p+ strike on the NAND2 output held low with both inputs high, restored by the two NMOS in series, and an n+ strike on the NOR2 output held high with both inputs low, restored by the two PMOS in series. A state that leaves two parallel devices on restores the same node with twice their drive (the NOR2 output against a p+ strike holds 1.7 times more with both inputs high than with one). The inner node is exposed in one state each, when the device at the output is on and the device on the rail off. n1 then follows the output through the device that is on, held by the output's own restoring devices, so a strike on it moves the output with it, and it holds a little more than the output struck in the same state, with the on device's resistance between.

The kit cells' drain spacings are 0.640 um for sg13g2_buf_2 and sg13g2_buf_4 and 0.971 um for sg13g2_buf_8 and sg13g2_buf_16, and their inverters have one drain net. The kit's tie cells have no tap Activ in their cells, so the deck stops on them and their spacing is not measured. The rings keep every uvring drain at least 1.38 um from a drain of another net, which lowers the charge that one track shares between two nodes.

Each uvring cell's least critical charge over its nodes lies at or above its kit cell's, as the table below gives it at the typical corner, with the least at the slow corner beside. The tie cells expose no node, because each junction on their nodes pushes its node toward the level it holds. At the slow corner every figure is 27 to 41 % lower, the least being 8.88 fC on uvr_nor2_x1. The gates' rows are those of the record of commit b21e02a.

==============  ==============  ==============  ==============  ==============
Cell            Least, typ      Least, slow     Kit cell        Kit least, typ
==============  ==============  ==============  ==============  ==============
uvr_inv_x1      17.50           11.61           sg13g2_inv_1    17.06
uvr_inv_x2      31.00           19.89           sg13g2_inv_2    30.66
uvr_inv_x4      59.41           37.60           sg13g2_inv_4    58.57
uvr_inv_x8      116.45          73.71           sg13g2_inv_8    114.11
uvr_buf_x2      29.50           20.39           sg13g2_buf_2    22.59
uvr_buf_x4      34.29           24.35           sg13g2_buf_4    33.93
uvr_buf_x8      89.50           61.45           sg13g2_buf_8    73.39
uvr_buf_x16     176.33          121.05          sg13g2_buf_16   143.31
uvr_clkbuf_x16  146.87          103.60          sg13g2_buf_16   143.31
uvr_clkbuf_x4   37.13           26.55           sg13g2_buf_4    33.93
uvr_clkbuf_x8   98.54           67.19           sg13g2_buf_8    73.39
uvr_clkinv_x8   136.85          86.03           sg13g2_inv_8    114.11
uvr_nand2_x1    15.89           10.61           sg13g2_nand2_1  14.70
uvr_nand2_x2    27.68           18.00           sg13g2_nand2_2  25.67
uvr_nor2_x1     12.51           8.88            sg13g2_nor2_1   11.45
uvr_nor2_x2     21.86           15.11           sg13g2_nor2_2   20.02
==============  ==============  ==============  ==============  ==============

The rings and the wider drains buy little charge on their own: with the kit's widths, the inverters hold 1 to 3 % more than the kit's, from their larger drain and wiring capacitance. Where the sizing differs the charge follows it. The output of uvr_clkbuf_x16 against an n+ strike holds 45 % more than sg13g2_buf_16's, because its PMOS is 2.12 times its NMOS against 1.51 in the kit's cell, and its first stage against a p+ strike holds 14 % less, because its x4 first stage is narrower than the kit's. The first stages of the buffers hold 4 to 31 % more than the kit's, except uvr_buf_x4's against an n+ strike, 7 % less, whose kit counterpart has a wider first-stage PMOS (1.68 um); its least charge still lies above the kit buffer's least. The clock cells of the second group follow uvr_clkbuf_x16: their outputs against an n+ strike hold 20 to 43 % more than their kit cells' (uvr_clkinv_x8 1.20, uvr_clkbuf_x4 1.36 and uvr_clkbuf_x8 1.43 times), from PMOS 1.81 to 2.16 times the NMOS against 1.51 in the kit's cells, and their least charges lie 9 to 34 % above the kit's.

With the kit's output-stage widths (NMOS 1.48 um, PMOS 2.24 um), the output of uvr_buf_x2 held 32.64 fC against an n+ strike in the run of commit d301e6f, 0.9 % below the 32.94 fC of sg13g2_buf_2's. The first stage of uvr_buf_x2 holds its output n1 firmer than the kit's (NMOS 0.74 um and PMOS 1.44 um against 0.64 um and 1.00 um), so a strike on X couples less drive through the output stage's gate into its restoring device, and the same holds for the outputs of uvr_buf_x8 and uvr_buf_x16 against a p+ strike (0.99 of the kit's). A weaker first stage would lower the cell's least charge, on n1. A node held high is restored by the output-stage PMOS alone, and the drive of an x2 cell does not bind that width to the kit's, so the PMOS was widened to 2.40 um (one tile of two 1.20 um fingers) at commit 3bbb904. The table gives the cell before and after, the charges from the study's typical runs and the rest from the typical Liberty at the middle point (input transition 0.3294 ns, load 0.1296 pF).

=================================  =============  =============  ==============
Figure                             Before         After          sg13g2_buf_2
=================================  =============  =============  ==============
Output PMOS (um)                   2.24           2.40           2.24
Area (um2)                         26.21          26.21          9.07
Critical charge of X, n+ (fC)      32.64          34.70          32.94
Critical charge of X, p+ (fC)      42.79          42.80          44.36
Least critical charge, typ (fC)    29.51          29.50          22.59
Least critical charge, slow (fC)   20.26          20.39          not run
Cell rise, middle point (ns)       0.3341         0.3233         0.3444
Cell fall, middle point (ns)       0.2861         0.2878         0.3170
Input capacitance (pF)             0.00409        0.00409        0.00262
=================================  =============  =============  ==============

The output now holds 5 % more than the kit's, the least charge stays on n1, and the wider PMOS fits the cell's width, so the area and the input capacitance do not move. The rising output is 3.2 % faster at the middle point and the falling output 0.6 % slower.

3. First stages of the buffers
==============================

The first stage of a buffer is sized so that the buffer's least critical charge holds that of the kit buffer of the same drive. With its first stage the widths of uvr_inv_x1 (NMOS 0.74 um, PMOS 1.12 um), uvr_buf_x4 held 29.59 fC on its internal node against an n+ strike at the typical corner, below the 33.93 fC least of sg13g2_buf_4. The node held high is restored by the first-stage PMOS alone, so the PMOS was widened. In a sweep of that PMOS on the extracted netlist it held 32.13 fC at 1.30 um, 34.31 fC at 1.44 um and 35.18 fC at 1.50 um. The PMOS is now 1.44 um, the widest single finger of the PMOS band, which keeps the cell's width, and the NMOS stays 0.74 um, as the internal node held low already held 35.05 fC. The table gives the cell before (commit 3e61d72) and after (commit 33376b2), from the typical Liberty and the study at the same grid points.

=================================  =============  =============  ==============
Figure                             Before         After          sg13g2_buf_4
=================================  =============  =============  ==============
Area (um2)                         34.07          34.07          14.52
Cell rise, middle point (ns)       0.3659         0.3687         0.3849
Cell fall, middle point (ns)       0.3469         0.3239         0.3251
Cell fall, smallest point (ns)     0.0724         0.0623         0.0624
Input capacitance (pF)             0.00369        0.00409        0.00370
Least critical charge, typ (fC)    29.59          34.29          33.93
Least critical charge, slow (fC)   21.59          24.35          not run
=================================  =============  =============  ==============

The middle point is input transition 0.3294 ns and load 0.2592 pF, and the smallest 0.0186 ns and 0.001 pF. The wider PMOS speeds up the first stage's rising edge, so the buffer's falling output is 7 % faster at the middle point and 14 % at the smallest, now within 1 % of the kit's, while its input carries 11 % more capacitance than the kit buffer's.

The buffers of the second group take that stage, NMOS 0.74 um and PMOS 1.44 um for each unit, scaled. uvr_buf_x2 takes one unit. Drawn with two units and four, as the plan had them, in a run of the study before commit d301e6f, uvr_buf_x8 and uvr_buf_x16 held 66.78 fC and 131.57 fC on their internal nodes, below the 73.39 fC and 143.31 fC least of sg13g2_buf_8 and sg13g2_buf_16, whose first stages are three and six units of the kit's inverter. With three units (NMOS 2.22 um, PMOS 4.32 um) and six (NMOS 4.44 um, PMOS 8.64 um) they hold 89.50 fC and 176.33 fC, 22 and 23 % above the kit's least, in cells of 12.96 um and 21.12 um (the run of commit d301e6f). No clock cell fell below its kit cell, so the ratio of uvr_clkbuf_x16 stands as recorded.

4. Families
===========

Within each family the least critical charge must rise with drive, at the typical corner, and ``make seu`` judges it on every landing. In the record of commit 05a169c the family uvr_inv rises from 17.50 fC (x1) through 31.00 fC (x2) and 59.41 fC (x4) to 116.45 fC (x8), and the family uvr_buf from 29.50 fC (x2) through 34.29 fC (x4) and 89.50 fC (x8) to 176.33 fC (x16). The family uvr_clkbuf rises from 37.13 fC (x4) through 98.54 fC (x8) to 146.87 fC (x16). The family uvr_clkinv has one cell, uvr_clkinv_x8 (136.85 fC), and is reported as not judged, as a family of one is. In the record of commit b21e02a the family uvr_nand2 rises from 15.89 fC (x1) to 27.68 fC (x2) and the family uvr_nor2 from 12.51 fC (x1) to 21.86 fC (x2).

5. Checks
=========

The search's critical charge of the n+ strike on the output of uvr_inv_x1 held high (17.50 fC) is compared with C VDD / 2 plus the restoring current times the fall time constant. The node's capacitance at its held level is 4.61 fF (a small-signal run at 1 GHz) and the PMOS restores 0.194 mA with the node forced to half the supply, which gives 12.44 fC. The estimate leaves out the charge that the restoring device removes after the fall time constant, so the search lies above it, 1.41 times. ``test_critical_charge_lies_within_its_estimate`` holds the ratio between 1 and 2, and ``test_pulse_of_twice_the_charge_fails_the_estimate`` shows that a pulse that injects twice the stated charge falls outside. A strike of the wrong polarity never upsets (``test_exposure_the_wrong_way_never_upsets``). The step is held by ``test_step_bounds_the_critical_charge``, in which a quarter of it moves the internal node of uvr_buf_x4 at the slow corner by under 1 %.

The search itself is tested on stand-in netlists whose threshold is known (tests/cases/seu): 10 fF held at VDD through 100 Mohm, which a pulse of C VDD / 2 = 6 fC brings to half the supply, is found within 1 %, also from a bracket below the threshold that must widen. A node held by a source never upsets and a node below half the supply upsets at any charge, and each is reported as such with no number. A run that prints no result, or a garbled one, and a missing extracted netlist each fail with a message.

6. Sign-off rows
================

The critical charge of each uvring output is a row of the sign-off at the typical corner, sixteen rows in all (the tie cells expose no output). ``make benches`` writes benches/seu_CELL.sp from the extracted netlist: the same search as ngspice control lines, one for each junction that an input state exposes, printing each figure and the least in fC. The sign-off simulates them on its own extraction, and each row's minimum is the least critical charge of the kit cell's output from the study's record (17.06, 30.66, 58.57 and 114.11 fC for sg13g2_inv_1, sg13g2_inv_2, sg13g2_inv_4 and sg13g2_inv_8, and 32.94, 65.17, 123.90 and 245.28 fC for sg13g2_buf_2, sg13g2_buf_4, sg13g2_buf_8 and sg13g2_buf_16, the kit cells of the clock cells too: sg13g2_buf_4 for uvr_clkbuf_x4, sg13g2_buf_8 for uvr_clkbuf_x8, sg13g2_inv_8 for uvr_clkinv_x8 and sg13g2_buf_16 for uvr_clkbuf_x16, and 14.70, 25.67, 11.45 and 20.02 fC for sg13g2_nand2_1, sg13g2_nand2_2, sg13g2_nor2_1 and sg13g2_nor2_2). A gate's bench searches its output in every state that exposes it, and names each figure by its state where one junction is exposed in more than one (qcrit_y_p_a0b1_fc). Every row holds, that of uvr_buf_x2 since its output PMOS was widened (section 2). ``test_spec_rows_hold_the_kit_outputs`` holds the minimums to the record's kit figures, and ``test_committed_benches_are_the_generated_ones`` the committed benches to the generator. The planted fault tests/faults/buf_x4_output_narrowed.patch draws the PMOS of the x4 stage of uvr_buf_x4 at three quarters of its width, and the faults check found its output at 50.35 fC, below the 65.17 fC of its row.

7. Flip-flop
============

``python -m uvring.seu`` strikes a flip-flop on every drain node with CLK held low and held high and with either value stored, the value set by a clock edge before the strike and D then held. An upset is a change of the stored value, read on Q 1 ns after the strike and again after one more clock period; for the clock-phase and data-inverter nodes D is held at the complement of the stored value, and the upset is decided at the first read. A transient on Q that returns is reported apart as a single-event transient with its least charge. A single strike on a latch node is searched up to 1000 fC and reported as no upset below it, never as a critical charge. In the named study every pair of nodes of each latch (six a latch) is struck together with equal charges. The figures below come from strikes on the schematic of uvr_dff_x1 (``--schematic``), by the runs ``python -m uvring.seu --schematic uvr_dff_x1`` and ``python -m uvring.seu --study --pairs --schematic uvr_dff_x1`` on the code of commit efcd521, with the schematic of commit aa49d39.

No single strike on a node of either latch upsets the flip-flop up to 1000 fC, at the typical and at the slow corner, in any of the four states (32 searches a corner). A strike on a clock phase opens both latches at once and changes the stored value from 38.46 fC (ckb, CLK low) at the typical corner and from 28.64 fC at the slow corner, and the data inverters' nodes do not upset it. Q, driven from the slave's node s2, shows a transient that returns from 17.25 fC at the typical corner and 11.37 fC at the slow corner, and strikes on s2 itself give transients on Q from 17.01 fC. The table gives the least charge of each latch pair struck together, at the typical and the slow corner.

==========  ===============  ===============  =====================
Pair        typ (fC)         slow (fC)        Levels
==========  ===============  ===============  =====================
m1+m2       38.30            27.20            opposite
m2+m3       38.30            27.20            opposite
m3+m4       37.53            27.38            opposite
m1+m4       37.53            27.38            opposite
m1+m3       76.39            56.50            same
m2+m4       76.39            56.88            same
s1+s2       7.06             5.22             opposite
s2+s3       7.16             5.26             opposite
s3+s4       5.80             4.38             opposite
s1+s4       5.80             4.38             opposite
s1+s3       13.25            10.07            same
s2+s4       14.47            11.14            same
==========  ===============  ===============  =====================

Every pair upsets the latch at some charge, the neighbours of opposite level at the least, and the slave with its x0.5 core at about a sixth of the master's charge. The hardening deck therefore holds all six pairs of each latch at least 3 um apart (uvring hardening deck, section 2), and the layout keeps them at least 4.65 um apart, so that one ion track must cross two drains far apart to strike a pair. The slave's pair charge sets the flip-flop's weakest point, below the kit's inverters' single-node charges.

These figures are of the schematic of commit aa49d39, with x1 clock inverters and a 1 ns clock cycle after the strike. The cell now has x2 clock inverters (design review, R30), and the cycle after the strike is 2 ns, so that its clock phases outlast the extracted cell's least pulse widths (0.82 ns low at the slow corner). The strikes on the schematic have not been run again since. On the extraction the strikes run when the cell is named (``python -m uvring.seu uvr_dff_x1``), but ``make seu`` leaves them out, because a run of them at the typical corner alone had not ended after 15 minutes on two cores. The flip-flop's row in signoff/pending stays open until they have a place in CI or in the named study's record.
