=========================
uvring characterisation
=========================

1. Method
=========

Every cell with logic is characterised by ``python -m uvring.characterise`` at the three locked corners (typ_1p20V_25C, slow_1p08V_125C and fast_1p32V_m40C), and the results are written as the whole libraries lib/uvring_CORNER.lib. The method is summarised below.

=====================  ==========================================================================================
Item                   Method
=====================  ==========================================================================================
Netlist                build/extracted/CELL.spice, as written by ``signoff extract signoff/uvring.toml CELL``
Models                 the kit's corner libraries for MOS (lv and hv), resistors, capacitors, HBT and diodes, the bondpad include and the kit's OSDI models, as the sign-off loads them, with seed 1
Grid                   the kit's 7 x 7 grid: input transition 0.0186 to 2.5074 ns, and load 0.001 pF then 0.0234 to 0.3 pF times the drive
Thresholds             50 % for delay, 20 to 80 % for input and output transitions
Input waveform         a straight ramp of 0 to 100 % in (input transition) / 0.6
Transient step         2 ps, the largest internal step of every transient
Side states            every state of the other inputs that lets an arc through; each entry is the slowest of them
Pin capacitance        charge drawn from the input source over an edge, divided by the swing, at input transition 0.3294 ns and load 0.0648 pF times the drive; the range covers every grid point
Leakage                supply current times VDD at DC, in every input state; the cell's leakage is their mean
Internal energy        energy drawn from VDD over the edge's window, less the leakage of the state after the edge over the window, and less C V^2 of the load where the output rises
=====================  ==========================================================================================

Each input slew of each arc is one ngspice process, one thread, in its own folder under build/characterise, and it runs all seven loads in turn. The edges of each load are placed for that load, with 1 ns plus 12 ns/pF of load per unit of drive after each input ramp, and the output must have settled within 2 % of a rail before the next edge. The processes run in a pool with as many workers as the machine has cores. ngspice now and then gives up at the end of an input ramp ("timestep too small") at one step and not at another, so an aborted run is repeated at 0.8 and then 0.5 of the step, and a run that still aborts stops the characterisation. No table entry is written from a run with a missing or garbled measurement.

The internal energy keeps the energy of each edge where the supply spends it. When the input of uvr_inv_x1 rises, its coupling to VDD returns charge to the supply, so the output's fall energy is slightly negative at small input transitions (down to -0.0007 pJ at the typical corner). The sum of rise and fall energy is what the sign-off compares with its own simulation.

The Verilog models (verilog/CELL.v, written by ``python -m uvring.verilog``) take their specify delays from the typical Liberty at input transition 0.0966 ns and load 0.0234 pF times the drive (the second index of each axis). Their power pins are declared under ``USE_POWER_PINS``.

2. Step and parasitics
======================

The transient step was checked at the grid point where the edges are fastest (input transition 0.0186 ns, load 0.001 pF) on uvr_inv_x1, the largest cell built, by running it again at a fifth of the step (0.4 ps). The test ``test_step_is_within_its_bound`` holds every figure within 2 % or 0.2 ps of the finer run. The run of ``make study`` (``python -m uvring.characterise --study``) on the code of commit b379894 gave the differences below, with the study of wire resistance at the middle grid point (input transition 0.3294 ns, load 0.0648 pF), where the netlist extracted with ``parasitics = "rc"`` (tests/cases/characterise/rc.toml) was compared with the default.

====================  ====================  ========================
Figure                Step, 2 ps to 0.4 ps  Default to rc extraction
====================  ====================  ========================
Cell rise             +0.06 %               +0.22 %
Cell fall             +0.03 %               +0.33 %
Rise transition       -0.72 %               +0.42 %
Fall transition       -1.04 %               +0.68 %
====================  ====================  ========================

A 5 ps step had missed the fall transition at this grid point by 6 %, so the step is 2 ps. The difference with wire resistance stays under 2 % at the middle grid point, so the default extraction (capacitance only) is kept.

3. Comparison with the kit
==========================

The table compares uvr_inv_x1 with the kit's sg13g2_inv_1 from the two typical Liberty files, lib/uvring_typ_1p20V_25C.lib as written at commit b379894 and the kit's sg13g2_stdcell_typ_1p20V_25C.lib, at three grid points. The energy is the sum of rise and fall internal energy.

=======================  ===============  =========  =========  =======
Figure                   Point            uvring     Kit        Ratio
=======================  ===============  =========  =========  =======
Cell rise (ns)           0.0186, 0.001    0.0205     0.0206     1.00
Cell fall (ns)           0.0186, 0.001    0.0188     0.0199     0.95
Rise transition (ns)     0.0186, 0.001    0.0133     0.0126     1.05
Fall transition (ns)     0.0186, 0.001    0.0101     0.0104     0.97
Energy (pJ)              0.0186, 0.001    0.00389    0.00307    1.27
Cell rise (ns)           0.3294, 0.0648   0.3326     0.3633     0.92
Cell fall (ns)           0.3294, 0.0648   0.3016     0.3372     0.89
Rise transition (ns)     0.3294, 0.0648   0.2789     0.3104     0.90
Fall transition (ns)     0.3294, 0.0648   0.2142     0.2576     0.83
Energy (pJ)              0.3294, 0.0648   0.00433    0.00341    1.27
Cell rise (ns)           2.5074, 0.3      1.9256     2.0554     0.94
Cell fall (ns)           2.5074, 0.3      1.7920     1.9242     0.93
Rise transition (ns)     2.5074, 0.3      1.4459     1.6675     0.87
Fall transition (ns)     2.5074, 0.3      1.1723     1.4303     0.82
Energy (pJ)              2.5074, 0.3      0.00753    0.00597    1.26
Input capacitance (pF)   all              0.00367    0.00287    1.28
Leakage (pW)             mean of states   45.76      63.00      0.73
=======================  ===============  =========  =========  =======

The points are given as input transition (ns) and load (pF). uvr_inv_x1 has the kit's device widths, and its delays lie within 0 to 18 % of the kit's. Its input carries 28 % more capacitance and each cycle 27 % more energy, from the longer gate wiring and the wider drains of its ringed layout. The sign-off's check arcs simulates the same tables again at each corner and held every table, the pin capacitance, the three leakage states and the energy within its bounds in the run at commit b379894.

4. Time
=======

The characterisation of uvr_inv_x1 and uvr_fill1 at the three corners took 17.6 s on 8 cores and 36.9 s on 2 cores (taskset, two workers), in runs of ``python -m uvring.characterise`` on this machine at the code of commit b379894. The time grows with the number of arcs and little with the drive, because every cell runs the same 7 x 7 grid. The planned library has 14 cells with logic, 12 with one arc each and the two tie cells with none. Taken as 17 cells of one arc each, which leaves room for the larger netlists of the buffers, the measured 36.9 s for one arc gives 17 x 37 s = 10.5 minutes on two cores, within the 15 minutes allowed. The runs are therefore kept one process for each input slew, and grouping loads as parallel copies in one run is not needed yet.
