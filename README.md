# uvring

uvring is a radiation-tolerant clock and buffer cell library for the IHP SG13G2 process, built for a space payload. Every MOS device sits in its own closed tap ring: ptap diffusion tied to VSS around each NMOS and ntap diffusion tied to VDD around each PMOS. The rings tap the substrate and the well inside every cell, so the boundary between the NMOS and PMOS halves carries a double latch-up guard ring.

The cells are generated. Python drivers in the package `uvring` place the kit's SG13_dev PCells through `klayout -zz -r` and draw the rings, straps, rails and pins with `klayout.db`. The cells share one template, 5.46 um (13 Metal1 tracks) high on a 0.48 um site, described in the uvring cell template (doc folder). Every finger count comes from the layout model of the uvring layout model document.

## 1. Cells

The table lists the cells built so far. Every other cell of the library is listed in signoff/pending until it is built.

| Cell | Function | Size (um) |
|---|---|---|
| uvr_inv_x1 | Y = !A, the widths of the kit's sg13g2_inv_1 | 2.40 x 5.46 |
| uvr_fill1 | filler of one site | 0.48 x 5.46 |
| uvr_tiehi | HI = 1, a PMOS to VDD whose gate a diode-connected NMOS holds low | 2.40 x 5.46 |
| uvr_inv_x8 | Y = !A, eight times the widths of uvr_inv_x1 | 8.64 x 5.46 |
| uvr_buf_x4 | X = A, a first stage (NMOS 0.74 um, PMOS 1.44 um, sized by the charge-injection study) then an x4 stage | 6.24 x 5.46 |
| uvr_clkbuf_x16 | X = A, an x4 stage then an x16 stage, with the PMOS sized for equal rise and fall delay | 24.96 x 5.46 |
| uvr_inv_x2 | Y = !A, twice the widths of uvr_inv_x1 | 2.88 x 5.46 |
| uvr_inv_x4 | Y = !A, four times the widths of uvr_inv_x1 | 4.80 x 5.46 |
| uvr_buf_x2 | X = A, the first stage of uvr_buf_x4 then an x2 stage | 4.80 x 5.46 |
| uvr_buf_x8 | X = A, a first stage three times that of uvr_buf_x4 then an x8 stage | 12.96 x 5.46 |
| uvr_buf_x16 | X = A, a first stage six times that of uvr_buf_x4 then an x16 stage | 21.12 x 5.46 |
| uvr_clkbuf_x4 | X = A, an x1 stage then an x4 stage, with the PMOS 2.05 times the NMOS for equal rise and fall delay | 8.64 x 5.46 |
| uvr_clkbuf_x8 | X = A, an x3 stage then an x8 stage, with the PMOS 2.16 times the NMOS | 14.88 x 5.46 |
| uvr_clkinv_x8 | Y = !A, an x8 inverter with the PMOS 1.81 times the NMOS for equal rise and fall delay | 8.64 x 5.46 |
| uvr_tielo | LO = 0, an NMOS to VSS whose gate a diode-connected PMOS holds high | 2.40 x 5.46 |
| uvr_fill4 | filler of four sites | 1.92 x 5.46 |
| uvr_tap | tap cell of one site, both bands solid tap diffusion tied to their rails, for the flow's tap insertion | 0.48 x 5.46 |
| uvr_nand2_x1 | Y = !(A & B), the widths of the kit's sg13g2_nand2_1, each transistor of the series stack in its own ring and the output joined across the bands on Metal2 | 4.32 x 5.46 |
| uvr_nand2_x2 | Y = !(A & B), twice the widths of uvr_nand2_x1 | 5.28 x 5.46 |
| uvr_nor2_x1 | Y = !(A \| B), the widths of the kit's sg13g2_nor2_1, built as uvr_nand2_x1 with the stack in the PMOS band | 4.32 x 5.46 |
| uvr_nor2_x2 | Y = !(A \| B), twice the widths of uvr_nor2_x1, the series PMOS as two single 1.12 um fingers in rings of their own | 6.72 x 5.46 |
| uvr_dff_x1 | Q takes D at the rising edge of CLK: master and slave DICE latches whose nodes are each written through a transmission gate of their own, x2 clock inverters, x6 data inverters, an x3 master core and an x0.5 slave core, each pair of nodes of a latch at least 3 um apart | 81.60 x 5.46 |

## 2. Tools

The project needs the tools below on the PATH or in the environment. `.ci/run` checks each of them and installs Icarus Verilog where it is missing.

| Tool | Used by |
|---|---|
| the IHP SG13G2 kit, in the folder named by `PDK_ROOT` (such as `export PDK_ROOT=/opt/pdk`, which holds `ihp-sg13g2`) | the drivers, for the PCells, rule values and layers, and the tests |
| KLayout (`klayout`), run as `klayout -zz` with the kit's PCells | `make`, and the tests of the build driver |
| a Python 3.11 with the `klayout` module, named by `PYTHON_EXE` | `make` (LEF writer), `make test` and the sign-off's benches settled and held (`python -m uvring.settled`, with `--held` for held) |
| ngspice (`ngspice`) | `make` (the characteriser), the bench tests and the sign-off |
| OpenROAD (`openroad`) | `make block`, and the test that loads the LEF abstracts |
| OpenSTA (`sta`) | the test that holds the reading of a Liberty table between its index points against OpenSTA's own |
| OpenROAD-flow-scripts, in the folder named by `FLOW_HOME` (its flow folder, which holds its Makefile) | `make block`, which places and routes the test block on the project's platform |
| Yosys (`yosys`) | `make block`, whose first step reads the written netlist, and `python -m uvring.synthesis` with its test |
| Icarus Verilog (`iverilog`) | the test that compiles the Verilog models |
| Tcl (`tclsh`) | the test of the clock spread that `make sta` prints |
| GNU patch (`patch`) | the test that plants the flip-flop's x1 fault in a copy of its schematic |
| Magic (`magic`) and Netgen (`netgen`) | the sign-off |
| `signoff`, the sign-off command | `make` (the extraction that the characteriser simulates), `make check`, the tests and CI |
| GNU make (`make`) | every build, and the tests of the Makefile |

## 3. Setting up

Two commands set up a fresh machine from a clean clone, once the tools above are in place. The first builds the library (GDS under build/gds, the extracted netlists under build/extracted, LEF under build/lef, Liberty at the three corners under build/lib and Verilog under build/verilog), and the second places and routes the test block (build/block), runs the charge-injection search (build/seu), the hardening deck (build/hardening) and the datasheets (build/datasheets) if they are not built, installs pytest, pytest-xdist and matplotlib in build/venv and runs the tests. Each stops at once with a one-line message when a tool it calls is missing or FLOW_HOME does not name the flow folder.

    make
    make test

In the clean-clone CI runs of commit 5be491c on two cores and of commit 2d24233 on eight (the same cells), whose stages make up the two commands, `make` took 203 s on two cores and 86 s on eight, and `make test` 303 s and 225 s, the routing of the test block and the typical charge-injection run included (uvring CI times, section 7). `make test` installs pytest 8.3.4, pytest-xdist 3.6.1 (which runs the test files side by side, one worker a core) and matplotlib 3.10.8 (for the datasheets' plots and pages) from the Python package index into build/venv, a virtual environment of `PYTHON_EXE` that also sees its site packages, so the first run needs that index to be reachable. `make -j N` is supported: each cell's GDS is built by a KLayout run in a temporary folder of its own, the LEF writer and the characteriser are each one rule that writes all of their files, and the flow of the test block runs one job at a time, as its own Makefile needs. On a clean clone of commit e0261f0 with the Makefile of commit b138ca2, `make -j8` took 41 s and `make -j8 test` 176 s on eight cores.

The cells are listed once, in [library] cells of signoff/uvring.toml, which the Makefile and every module read. A cell named twice, or one without a recipe in uvring/cells.py and a schematic under cells/, stops make with a message naming it.

`make datasheets` writes a one-page A4 datasheet of every cell, build/datasheets/CELL.pdf, and the same tables as text, build/datasheets/CELL.rst: the function and pins, a picture of the layout, size and area beside the kit's nearest cell, delays and transitions at three grid points of every corner, a plot of delay against load, input capacitance, leakage and energy, the hardening deck's figures, the critical charge of every node beside the kit's, and the figures of the cell's benches, each read from the file that the build wrote (the Liberty, make hardening's summaries, the charge-injection record doc/charge_injection.csv, and `signoff sim` of each bench); the page names the commit it was built from. It runs `make hardening` first where the deck's summaries are older than the cells. `make views` copies the built LEF, Liberty and Verilog views into lef/, lib/ and verilog/ and the datasheets' text into doc/datasheets/, where they are committed, and `make check` runs the tests and then the sign-off. `make block` places and routes the test block of the uvring test block document through OpenROAD-flow-scripts on the project's platform (platform/uvring). It reads the LEF and Liberty that `make` builds under build/lef and build/lib, which it brings up to date first, and not the committed views, so an edited cell is routed as it is now drawn. `make sta` runs OpenSTA on the routed block at the three corners (block/sta.tcl, with the flow's extraction) and prints each corner's worst slack and the spread of the clock's arrival at the tree's leaves, and `make picture` draws the routed block into build/block/uvring_block.png. `make hardening` runs the project's hardening deck (decks/hardening.drc) on every built cell, on two arrays of them and on the routed block, and `make hardening-cell CELL=uvr_inv_x1` rebuilds one cell and runs the deck on it alone. `make area-model` compares the drawn devices with the layout model, `make ratio` sweeps the PMOS to NMOS ratio of each clock cell and runs each cell's bench on its extraction and on the nearest kit cell at every corner, `make study` runs the transient step study of the uvring characterisation document, `make seu` runs the charge-injection search on the library's cells at the typical corner (build/seu/seu.csv), beside the kit cells' figures in doc/charge_injection.csv, and `make seu-study` runs the named study of the uvring charge injection document, the kit's cells and the slow corner included, and rewrites that record, which is then committed. `make benches` writes the sign-off benches of the outputs' critical charge (benches/seu_CELL.sp) from the extracted netlists. `make tiled-study` draws every device width of the library in its finger-type, single-finger and tiled forms, extracts each and measures its ring-enclosed area, drain diffusion, drain capacitance and critical charge, and rewrites the record doc/tiled_study.csv (uvring layout model, section 7).

The page of a flip-flop gives the delay and transition of its output from the rising clock edge, and a table of the setup and hold of a rising and a falling data input and the least clock pulse widths at the first and the last point of the constraint grid. It also gives the capacitance of the data and clock inputs, the clock's own energy, and the least spacing of the latch node pairs that tech/pairs.csv names for the cell, which make hardening's summary must hold. Where the charge-injection record holds no strike of a flip-flop, the page says so in its critical-charge section.

The characteriser, the ratio sweep and the hardening runner start their ngspice and KLayout runs in a pool of workers, one thread each. `JOBS` sets the number of workers (such as `make JOBS=2`, or `JOBS` in the environment), and is the number of cores the process may run on (the machine's, or fewer under taskset) where it is not set. A value that is not a whole number of at least 1 stops them with a message.

## 4. Sign-off

`signoff run signoff/uvring.toml` runs the sign-off of the library: the kit's DRC and LVS, extraction, abutment, LEF, originality, logic, the specification's benches and the checks that wait for later views. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failures that all stand in signoff/pending, which lists everything the library does not meet yet. `.ci/run` rebuilds the cells, runs the tests, prints the pending list and runs the sign-off whole.

## 5. Using the library in a design flow

The committed views are what a design flow takes: the site and cell abstracts lef/uvr_site.lef and lef/CELL.lef, the Liberty files lib/uvring_typ_1p20V_25C.lib, lib/uvring_slow_1p08V_125C.lib and lib/uvring_fast_1p32V_m40C.lib, and the Verilog models verilog/CELL.v of every cell, those of the fillers uvr_fill1 and uvr_fill4 and of the tap cell uvr_tap with their rails VDD and VSS alone, declared under `USE_POWER_PINS` as in every model, and no logic or timing. The GDS of the cells is built by `make` under build/gds and is not committed. The kit's technology LEF (sg13g2_tech.lef of the kit's sg13g2_stdcell) comes first, then the site LEF, then the cells.

OpenROAD and OpenSTA take the three Liberty files as three corners of one analysis. doc/flow_example.tcl is a complete example: it reads the views in the order above and a netlist of uvr_inv_x1 driving uvr_buf_x4 (doc/flow_example.v), sets a 2 ns virtual clock, input and output delays of 0.2 ns, an input transition of 0.05 ns and a load of 0.05 pF on the output, and reports the slowest path at each corner. It finds the clone from its own folder and the kit from the environment, so it runs from any working folder:

    openroad -no_init -exit doc/flow_example.tcl

Its main lines are below, with paths relative to the clone where the file builds them from its own folder. Tcl reads an environment variable as `$::env(PDK_ROOT)`, and a netlist needs a clock, port delays and a load before OpenSTA reports a path. With the Liberty of commit 44e58bb it reported a data arrival of 0.352, 0.429 and 0.306 ns at the typical, slow and fast corner, of which 0.2 ns is the input delay (tests/test_flow_example.py runs it and holds the corners in that order). OpenSTA alone (sta) needs no LEF.

    read_lef $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
    read_lef lef/uvr_site.lef
    foreach lef [glob lef/uvr_*.lef] { if {![string match *uvr_site* $lef]} { read_lef $lef } }
    define_corners typ slow fast
    read_liberty -corner typ  lib/uvring_typ_1p20V_25C.lib
    read_liberty -corner slow lib/uvring_slow_1p08V_125C.lib
    read_liberty -corner fast lib/uvring_fast_1p32V_m40C.lib
    read_verilog doc/flow_example.v
    link_design top
    create_clock -name clk -period 2
    set_input_delay 0.2 -clock clk [get_ports in]
    set_output_delay 0.2 -clock clk [get_ports out]
    set_load 0.05 [get_ports out]
    report_checks -corner slow

The platform folder platform/uvring hands the library to OpenROAD-flow-scripts, with its own site, tracks and power grid, both tie cells for the tie fan-out repair, uvr_fill4 and uvr_fill1 as fillers, uvr_tap for tap insertion and the three clock buffers for the clock tree builder, as the test block uses it. It reads the committed views unless UVRING_VIEWS names another folder that holds lef/ and lib/.

Yosys maps combinational logic onto the library through its Liberty files, because the library now has two-input NAND and NOR gates beside its inverters and buffers. `python -m uvring.synthesis DESIGN.v TOP` runs Yosys on a Verilog file (`synth -top TOP -flatten`, then `abc -liberty` and `stat -liberty`) with the typical-corner Liberty that `make` builds, or with the file given by `--lib`, and prints the cells used and the chip area. With Yosys 0.69 and lib/uvring_typ_1p20V_25C.lib of commit 3b68c52 (the same file that `make` builds from that commit), the 4-bit ripple-carry adder tests/cases/adder4.v mapped to 51 cells (12 uvr_inv_x1, 13 uvr_nand2_x1 and 26 uvr_nor2_x1) with a chip area of 1077.149 um2 at the typical corner. The line of 16 inverters tests/cases/inverters16.v mapped to no cell at all, and its output is joined to its input by an assign statement, because sixteen inversions are none. tests/test_synthesis.py repeats both runs on build/lib/uvring_typ_1p20V_25C.lib. It checks that the adder uses library cells only, among them a NAND or NOR gate, and proves with Yosys that each mapped netlist computes what its source does. Flip-flops on a rising clock edge map onto uvr_dff_x1 through dfflibmap: tests/cases/synthesis/register.v maps to one uvr_dff_x1 of 445.536 um2. A flip-flop with a reset, of which the library has none, still fails with an error that names it (tests/cases/synthesis/register_reset.v). A design that must keep particular cells instantiates them by name, as tests/cases/block.v does, and keeps them from being removed (the test block sets dont_touch on every written instance but its flip-flops).

