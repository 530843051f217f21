=======================
Characterisation method
=======================

flatnetdrive describes a standard cell by the currents and charges of its transistor networks and computes the cell's delay, slew and energy from them with its own solver. Each channel-connected stage is split at its internal nodes into segments, and every segment carries current and charge tables over its own gate and node voltages. The tables are measured in ngspice on the cell's extracted netlist at every corner. The solver integrates the node equations of the stages from the related input to the output, with the stack nodes and every stage output as states, a lumped load and a straight input ramp, and the Liberty tables are read from the solved waveforms.

The method follows "The future is frozen: cryogenic CMOS for high-performance computing", section "Standard cells characterization". Every cell is characterised again at each supply and temperature instead of being derated from the nominal corner.

The build covers cells whose arcs cross one stage or a chain of stages, each taking the previous stage's output and otherwise only cell inputs. Every cell is characterised at every corner. sg13g2_inv_4, sg13g2_nor2_2, sg13g2_mux2_1, sg13g2_nand2_1 and sg13g2_buf_1 are written at all eleven corners of ihp-sg13g2, and sky130_fd_sc_hd__buf_8, sky130_fd_sc_hd__a21oi_2, sky130_fd_sc_hd__ebufn_4, sky130_fd_sc_hd__inv_1 and sky130_fd_sc_hd__nand2_1 at the nine typical corners of sky130hd, less a21oi_2, nand2_1 and ebufn_4 at tt_n40C_1v40. The corners are read from the kit's locked limits file under ``signoff/``. The IHP corners are listed below, and the sky130 corners are tt at 1.80, 1.60 and 1.40 V and -40, 25 and 125 C, with ss_100C_1v60 and ss_n40C_1v40.

=================== ======= ====== ===========
corner              process supply temperature
=================== ======= ====== ===========
typ_1p20V_m40C      tt      1.20 V -40 C
typ_1p20V_25C       tt      1.20 V 25 C
typ_1p20V_125C      tt      1.20 V 125 C
typ_1p08V_m40C      tt      1.08 V -40 C
typ_1p08V_25C       tt      1.08 V 25 C
typ_1p08V_125C      tt      1.08 V 125 C
typ_0p96V_m40C      tt      0.96 V -40 C
typ_0p96V_25C       tt      0.96 V 25 C
typ_0p96V_125C      tt      0.96 V 125 C
slow_1p08V_125C     ss      1.08 V 125 C
fast_1p32V_m40C     ff      1.32 V -40 C
=================== ======= ====== ===========

The nominal corners are typ_1p20V_25C and tt_025C_1v80. A corner whose temperature lies outside -40 to 125 C is marked as an extrapolation in its Liberty ``comment``.


Netlists and stages
===================

The netlist of a cell is the kit's layout extracted with capacitance by ``signoff extract``, which is the very netlist that signoff simulates (``parasitics = "c"``). The build runs ``signoff extract signoff/KIT.toml CELL ... --to build/extracted`` for every cell whose netlist is missing and reuses a netlist that is already there. The extracted subcircuit holds the transistors and the wiring capacitors.

The transistors are grouped into channel-connected stages. Two transistors belong to one stage when they share a drain or source net other than a supply. Each stage must drive exactly one net that is a gate or a port, which is the stage output. The gates of its transistors are the stage inputs, and its other nets are internal nodes. The stages are ordered from the cell inputs towards the outputs, and a loop among them stops the build.

An arc is a related input, an output, a sense and a side state (the levels of the other inputs). For every input and every side state the truth table is read with the input low and with it high. Where the output differs and neither value is high impedance, the pair is an arc, positive unate if the output is high with the input high. Where exactly one value is high impedance, the pair gives an enable arc and a disable arc (see "Three-state cell"). The stages of an arc are those that lie in the fan-in of the output and that the related input reaches, directly or through other stages, kept in signal order. A buffer gives two stages (sg13g2_buf_1: A to net1, net1 to X). sg13g2_mux2_1 has three: the select inverter (S to sb), the data stage, whose gates are A0, A1, S and sb, and the output inverter (net6 to X). Its S arcs take all three, because S drives the data stage both directly and through sb. Its A0 and A1 arcs take the data stage and the output inverter. A stage that the related input does not reach but whose output feeds the arc's stages is solved with them, its inputs at the side state's levels, so sb is a state of the A0 and A1 arcs too. Such an output rests at its operating point, but the edge couples into it through the stage it drives. On a TE_B enable of sky130_fd_sc_hd__ebufn_4 into 46 fF the data inverter's output dips by 6% of the supply in ngspice, and holding it by a source made the model's output slew 6.4% fast. Other cell inputs of the arc's stages are held at the side state's levels.


Segments
========

Each stage has a pull-down network of NMOS devices, whose rail is the ground, and a pull-up network of PMOS devices, whose rail is the supply. Every device must have its bulk on its network's rail and no terminal on the other rail, or the build stops. A network is split at its internal nodes.

A branch is the group of fingers that share their gate and both nodes. Magic writes a multi-finger device as several transistors between the same nodes, and these become one branch with their diffusion summed per node. Of a branch's two nodes, the one further from the rail (counted in devices) is its outer node and the other its inner node. A branch whose inner node is the rail has two axes (gate and outer node), and a floating branch, between two internal nodes, has three (gate, outer and inner node).

A segment is the set of branches between the same two nodes. Branches with different gates between the rail and one node form one segment, whose axes are their gates and that node, and a floating branch is a segment of its own. A segment of more than three axes stops the build. The IHP cells give the segments below.

============== ========= ============================ =========================================
cell           network   segment                      branches (fingers)
============== ========= ============================ =========================================
sg13g2_inv_4   pull-down Y to VSS over (A, Y)         A (X0, X2, X3, X5)
sg13g2_inv_4   pull-up   Y to VDD over (A, Y)         A (X1, X4, X6, X7)
sg13g2_nor2_2  pull-down Y to VSS over (A, B, Y)      A (X4, X6), B (X1, X7)
sg13g2_nor2_2  pull-up   Y to net1 over (B, Y, net1)  B (X2, X3)
sg13g2_nor2_2  pull-up   net1 to VDD over (A, net1)   A (X0, X5)
sg13g2_nand2_1 pull-down Y to net1 over (A, Y, net1)  A (X1)
sg13g2_nand2_1 pull-down net1 to VSS over (B, net1)   B (X0)
sg13g2_nand2_1 pull-up   Y to VDD over (A, B, Y)      A (X3), B (X2)
sg13g2_buf_1   pull-down net1 to VSS over (A, net1)   A (X3)
sg13g2_buf_1   pull-up   net1 to VDD over (A, net1)   A (X2)
sg13g2_buf_1   pull-down X to VSS over (net1, X)      net1 (X0)
sg13g2_buf_1   pull-up   X to VDD over (net1, X)      net1 (X1)
============== ========= ============================ =========================================

The tables are held per branch. A segment's current is the sum of its branches' currents, and its charges the sums of their charges, because parallel devices between the same nodes carry their own currents and charges. A segment over (A, B, Y) therefore needs two 2-D branch tables and never a 3-D sweep. Each branch table is keyed by the device model, the widths and lengths of its fingers, the finger count, the diffusion area and perimeter summed at each of its nodes, and whether it is floating, so equal branches are measured once per corner. The A and B pull-down branches of sg13g2_nor2_2 share one key, and so do the A and B pull-up branches of sg13g2_nand2_1, which gives eight distinct branch tables for those three cells at each corner and twelve with sg13g2_buf_1. Branches that differ only in the diffusion of their inner node share one current sweep, because the current is read at the outer node and the inner junction returns its current to the bulk. The A0 and A1 devices of sg13g2_mux2_1's data stage pair up this way in each network, and so do two pull-down branches of sky130_fd_sc_hd__a21oi_2. Their charges are still ramped apart. In ``tests/test_twin_branches.py`` the outer currents of each mux pair agree to the nine digits that ngspice prints at three operating points, from 0.56 pA with the device off to 253 uA.


Rail-referenced coordinates
===========================

Every branch table is held in its network's own coordinates. A pull-down coordinate is the node voltage and a pull-up coordinate is vdd minus the node voltage, so a PMOS branch looks like an NMOS branch and either network's table can stand in the other's place. The current of a branch is its channel current from the outer to the inner node in these coordinates, which is the physical current into the outer terminal for a pull-down branch and the physical current out of the outer terminal for a pull-up branch. The capacitances dQ_k/dV_j keep their physical values, because the mirror changes the sign of both the charge and the voltage.

In the solver a branch takes its current from the outer node and gives it to the inner node (pull-down), or the reverse (pull-up). A branch whose inner node is the supply adds its current to the supply current.


Characterisation sessions
=========================

For IHP every cell is characterised in a session of its own, so a changed netlist reruns only that cell's session, and the models take 0.3 s to load. For sky130 all cells of a corner share one session. A branch table is measured in the session of the first cell that holds it, in the order of the kit's cell list. A session is five ngspice runs, each with its own circuit.

The fingers of a branch are written as one instance with ngspice's multiplier ``m`` wherever they share model, gate, bulk, both nodes and every parameter but their diffusion, and the stage copies of the summary run are written the same way. The merged instance takes the mean diffusion area and perimeter of the fingers on each side, turned fingers counted on the side where their drain or source lies, so the summed junctions are kept. sky130_fd_sc_hd__buf_8's output stage is then two instances instead of sixteen. In ``tests/test_fingers.py`` the merged form of buf_8's eight output pull-down fingers and of sg13g2_nor2_2's two-finger pull-up branch carries the current of the separate fingers within 1e-4, both while the swinging node charges with the device off and while the gate turns it on, and a merge that gives every finger the first finger's diffusion misses by 4%.

.. list-table::
   :header-rows: 1
   :widths: 16 52 32

   * - run
     - instances
     - analyses and output
   * - free outputs
     - the whole extracted cell at every input vector with its outputs open, every other port on a source of its own
     - ``op`` at the project's gmin (``free.raw``) and again at a tenth of it (``check.raw``)
   * - forced outputs
     - the whole extracted cell at every input vector with its outputs on one source
     - ``op`` with the source at 0.3, 0.7 and 0.5 of the supply (``forced_l.raw``, ``forced_h.raw``, ``forced_m.raw``)
   * - stage summary
     - one copy of every stage on the path of every arc, the stage's input on the path and its output on two shared sources
     - nested ``dc`` of the two sources (``summary.raw``)
   * - segment currents
     - one copy of each rail branch, and one copy of each floating branch for every gate value
     - nested ``dc`` of two sources (``currents.raw``)
   * - segment charges
     - one copy of each branch for every ramped terminal and every combination of held values of its other terminals
     - ``dc`` along the ramp (``lines.raw``) and ``tran`` (``ramps.raw``)
   * - segment crossings
     - one copy of each branch for every held gate value and channel value, its outer and inner nodes at the same voltage
     - ``ac`` at 1 MHz (``crossings.raw``)

An analysis solves every device of its circuit at every point, and idle sky130 devices cost as much as active ones, so the runs are not merged into one circuit. The stage summary joined to the current sweep of the three sky130 cells took 193 s at tt_025C_1v80 on one core, against 44 s for the current sweep alone, because the summary's floating stack nodes raised the Newton iterations of the whole sweep from 19,700 to 59,500. The sky130 models are therefore loaded once for each run, about 0.5 s each. Each run writes its analyses with ``write`` to a binary raw file and the reader keeps the vectors it needs. ``wrdata`` looks every vector up through the whole plot and took about 3 s per call of 400 vectors in a charge run of 900 copies.

The device models are loaded as signoff loads them. For IHP the deck loads the PSP103, PSP103 NQS, R3 and varactor OSDI libraries by ``pre_osdi`` lines written into the deck and then ``cornerMOSlv.lib`` with section ``mos_tt``, ``mos_ss`` or ``mos_ff``. For sky130 the deck holds the ``.param`` and ``.include`` lines of section ``tt``, ``ss`` or ``ff`` of ``combined/sky130.lib.spice``, with each path made absolute, as signoff's decks write them, and the kit's own ngspice settings ``set ngbehavior=hsa`` and ``set ng_nomodcheck``. A deck that only loads the models and solves one resistor took 0.46 s this way and 7.6 s through ``.lib`` with the section's name, which parses the whole library. A section that holds any other line, or an include that is missing, stops the run. In ``tests/test_model_load.py`` an inv_1 edge at tt_n40C_1v40 through the section's lines gives the delay, slew and input charge of the same deck through ``.lib`` within 1e-9. These must be set before the deck is read, so the run writes them to a ``.spiceinit`` in the run's own folder, and they are part of the cache key. Without ``hsa`` every sky130 device instance took tens of milliseconds to expand, growing with the instance count (1,000 instances 29 s, 2,000 instances 102 s). The segment and summary runs hold only device lines, copied from the netlist with their parameters, so their text and cache key depend on the branches they measure and on the corner, and never on the path of a netlist.

Every run takes its ``gmin`` from ``[spice] options`` of the kit's signoff configuration, which signoff also passes to each of its own simulations, so a floating stack node starts an edge where signoff's runs start it (see "Node voltages"). Both configurations must give the same value, and a deck that sets no gmin or another one is refused before it runs. The one exception is the stage summary, a view that no table, Liberty entry or check reads, which keeps ``gmin=1e-12``: at the project's gmin its sweep at tt_n40C_1v40 fell back to gmin stepping 628 times and took 175 s, against 27 s at 1e-12 on the same host. The segment runs, the stage summary and the transients use ``abstol=1e-12``, ``vntol=1e-9``, ``method=gear``, ``itl1=500`` and ``itl2=200``, with ``reltol=1e-6`` for IHP and ``reltol=1e-5`` for sky130. At 1e-6 the sky130 stack nodes stalled every point of a DC sweep into gmin and source stepping. The segment runs add ``chgtol=1e-16`` and ``maxord=2``, and the charge run sets ``reltol`` to 1e-5 before its transient analysis. The operating points of the free outputs take ``abstol=1e-16`` and ``vntol=1e-3``, and those of the forced outputs ``abstol=1e-12`` and ``vntol=1e-3`` (see "Node voltages"). An operating-point run whose log reports a transient operating point fails, because that analysis leaves a floating stack node where the source ramp left it and not at its DC level, except for the states that the kit names (see "Leakage"). Each operating-point run sets ``optran 1 1 1 100p 2n 0``, so that ngspice still tries every stepping but its transient operating point lasts 2 ns: with ngspice's own setting one failing IHP inverter run took over 15 minutes.

======================================== ===========================================================
quantity                                 value
======================================== ===========================================================
current axis, every branch axis          -0.2 to 1.2 times vdd in steps of vdd/40, 57 points
held gate values of the charge ramps     -0.2 to 1.2 times vdd in steps of 0.2 vdd, 8 values
held node values of the charge ramps     -0.1 to 1.1 times vdd in steps of 0.2 vdd, 7 values
ramp step                                5 ps, fixed
crossing analysis                        ``ac`` at 1 MHz
charge axis along a ramp                 -0.1 to 1.1 times vdd in steps of vdd/80, 97 points
ramp                                     -0.2 to 1.2 times vdd in 1 ns, starting at 0.1 ns
ramp corners                             parabolas from 40 ps before to 40 ps after each corner
ramp samples used                        those more than 60 ps from each corner
averaging window                         vdd/160 to either side of each charge-axis point
DC line under each ramp                  -0.2 to 1.2 times vdd in steps of vdd/80
summary table                            input and output on the current axis, 57 x 57
======================================== ===========================================================

Every copy in a segment run has its own ammeter (a 0 V source) on each terminal and on its rail. A pull-up copy sees its shared sweep or ramp through a voltage-controlled source that gives vdd minus the source voltage, so that all copies of a run move together in their own coordinates.


Current tables
==============

The current tables come from one nested DC sweep of two shared sources, ``VSWEEPA`` (inner loop) and ``VSWEEPB`` (outer loop), each over the 57-point axis. A rail branch has its outer node on ``VSWEEPA`` and its gate on ``VSWEEPB``, so one copy gives its whole 2-D table. A floating branch has its outer node on ``VSWEEPA`` and its inner node on ``VSWEEPB``, and one copy for each of the 57 gate values, held by a source of its own, gives its 3-D table. The table is the current of the ammeter at the outer node, with the sign of the branch's coordinates, and the solver gives the inner node the same current. The junction leakage of a floating branch to its bulk (picoamperes, against microamperes in the channel) is therefore not carried by the model, while the cell-state runs measure the leakage of the whole cell. The sweep must return the full 57 x 57 grid, or the build stops.

The step of the current axis is set per kit by ``current_divisions`` in ``flatnetdrive/kits.py`` (the supply divided by that number), and the stage summary sweep takes the same step. Both kits run at 1/40 of the supply (57 points from -0.2 to 1.2 times the supply). The solver reads each branch from one table that holds the current and every charge, on a grid of 1/40 of the supply or of the current step where that is finer. A coarser current table would be sampled onto that grid from its own spline, so a coarser sweep leaves the charges as they are.

Current step
------------

The step should be the coarsest at which halving it moves no Liberty entry, bench figure or output-capacitance point by more than a tenth of its bound. ``flatnetdrive step-study COARSE FINE --kit K --corner C`` compares the build folders of two steps and prints the largest move of every table kind, output-capacitance class and bench figure in tenths of its bound, with the entry. A delay or transition entry, and a held disable figure, is bounded by 5% of the finer build's value or 2 ps, whichever is larger, and an output-capacitance point by its class bound. Entries are matched by cell, arc, table and index point, and index points that refinement placed in one build only are counted and left out. A missing file, a table present in one build only or a value that is not a finite number stops the study.

Each kit was built at its nominal corner and its coldest low-supply corner with every cell written, at current steps of 1/20, 1/40 and 1/80 of the supply, and at 1/40 with the solver's grid at 1/80 to separate the current step from the grid (branch ``current-step`` at 815b7fb, ``flatnetdrive build``, ``flatnetdrive outcap`` and ``benches/disable.py`` per build). The table gives the largest move of each pair in tenths of its bound.

================ ============================ ============ ============ ============ ============
corner           kind                         1/20 - 1/40  1/40 - 1/80  current only grid only
================ ============================ ============ ============ ============ ============
tt_025C_1v80     Liberty                      1.87         2.39         1.54         3.11
tt_025C_1v80     output capacitance           2.30         3.74         1.13         3.81
tt_025C_1v80     disable bench                0.06         0.13         0.02         0.15
tt_n40C_1v40     Liberty, away from the jump  1.97         1.79         1.08         1.76
tt_n40C_1v40     output capacitance           1.28         3.02         0.63         2.98
tt_n40C_1v40     disable bench                0.56         0.09         0.01         0.09
typ_1p20V_25C    Liberty                      1.23         0.84         0.53         0.84
typ_1p20V_25C    output capacitance           0.06         0.06         0.06         0.06
typ_0p96V_m40C   Liberty                      no model     1.04         0.80         1.06
typ_0p96V_m40C   output capacitance           no model     0.08         0.08         0.08
================ ============================ ============ ============ ============ ============

"Current only" is the step halved from 1/40 to 1/80 with the grid at 1/80 in both builds, and "grid only" the grid halved with the current step at 1/40. At 1/20 sg13g2_mux2_1's DC state did not settle at typ_0p96V_m40C, so that corner has no model at that step. At tt_n40C_1v40 ebufn_4's disable cell_fall jumps from about 68.5 to 46.4 ps at an input slew near 18.2 ps, and the jump moves with the step, so entries beside it moved by 95 to 106 tenths in every pair; they are left out of that row and stand in signoff/pending.

By the rule IHP's step is 1/40: halving it moves at most 0.80 tenths, and 1/20 moves 1.23. sky130 misses the rule at 1/40, by 1.54 tenths on the current alone, and 1/80 is the coarsest step not rejected, but no 1/160 build confirmed it. The sweeps of a sky130 corner took 101, 159 and 871 s at 1/20, 1/40 and 1/80 (IHP 64, 100 and 383 s; the build's log, two corners at a time on two cores), so 1/80 would add about an hour to a 2-core build. sky130 keeps 1/40, and the miss stands in signoff/pending. Halving the solver's grid moves entries by up to 3.81 tenths of their bounds (a21oi_2's output capacitance at tt_025C_1v80) and is the only move past a tenth at typ_0p96V_m40C. A grid of 1/80 makes a three-axis table eight times larger (about 195 MB), so the charges need a read on their own finer axes, and that miss also stands in signoff/pending.

The output capacitance of nand2_1 and a21oi_2 at tt_n40C_1v40, which misses its bound there, is the same at every step (a21oi_2 with A1 = 1, A2 = 0, B1 = 1 at 0.7 V reads 5.0085, 5.0087 and 5.0086 fF at 1/20, 1/40 and 1/80 against 4.648 fF in ngspice), so the current step is not the cause of that miss.

The five low-supply points of ``flatnetdrive budget`` lie within their bound at 1/40 and at 1/80 from the operating point (1/80: 34.1, 171.6, 240.7, 147.4 and 110.1 ps against ngspice's 33.9, 172.0, 239.8, 146.4 and 109.8 ps).


Charge tables
=============

The charges come from one slow ramp. For every terminal of a branch that is an axis, one copy is driven by the ramp while the other axis terminals sit at each combination of their held values. A held gate takes 8 values from -0.2 to 1.2 times vdd, so that both rails, where inputs rest, are held values, and a held outer or inner node takes the 7 values from -0.1 to 1.1 times vdd. A rail branch therefore needs 15 copies and a floating branch 161. Each ammeter's current less its DC current at the same voltage, divided by the ramp's slope, is the derivative of that terminal's charge with respect to the ramped one. The rows are the gate, the outer node, the inner node of a floating branch, and the rail with the bulk.

The DC current subtracted is that of the same copy in the DC analysis along the ramp's line, interpolated at the ramp voltage by a cubic spline (scipy's ``CubicSpline``), because a current table's interpolation error is larger than a capacitive current of a few microamperes. Each table entry is the mean of the samples within vdd/160 of its point. The ramp's corners are rounded by parabolas because the gear steps of ngspice collapse at a sharp corner, and the samples within 60 ps of a corner are not used.

The transient runs at a fixed step of 5 ps. ``trtol=1e9`` takes the truncation error out of ngspice's step control, so the step is set by the maximum step and the ramp's breakpoints alone, and a copy is sampled at the same times whatever else its deck holds. The reader refuses a run whose steps between the corners are not all 5 ps. Under ngspice's own step control every copy of a deck shared the steps that the most demanding copy needed, and the sky130 deck of tt_025C_1v80 in the kit's cell order and in reverse gave charge tables that differed by up to 1.3% of a table's largest value, and by up to 7.2% between two other orders (the row ``flatnetdrive:miss:charge-ramp-order`` at 3a80469). At the fixed step the same two orders agree to 2.4e-11, and ``tests/test_charge_ramps.py`` holds a21oi_2's B1 branch alone, within the whole session and within the reversed session, and every branch of the two sessions, to 1e-3 of the table's largest value.

Where drain and source of a conducting device cross, its capacitances change within about 25 mV. On a21oi_2's B1 pull-up device, with the gate held on and the inner node at 0.54 V in its frame, the outer node's self-capacitance steps from 1.3 to 2.0 fF as the ramp passes the inner node, which the ramp's samples, 12.6 mV apart, do not resolve. A stack node that follows the output through such a device sits exactly there, and the output capacitance then depended on where the samples fell. Each crossing is therefore measured by a small-signal AC analysis at 1 MHz with every terminal of the branch on a DC source (``crossings.raw``). A floating branch takes one copy for each held gate and channel value, with the outer and inner nodes both at the channel value and the AC drive on one of them, and a rail branch one copy for each held gate with its outer node at the rail. The AC column replaces the ramp's entry at the crossing. The run holds 112 copies of each floating branch and 8 of each rail branch, and it took 5.0 s at tt_025C_1v80 for the 23 sky130 branches.

The charge tables of the two channel terminals of a floating branch are read along the drain-source voltage. A cubic read across the coarse held axis at a fixed outer voltage mixes both sides of the crossing, because the crossing runs diagonally through the outer and inner axes. The entries are therefore moved onto a fine axis of the outer less the inner voltage (193 points at vdd/80), at each held value of the other channel terminal, and the held axis is read at a fixed drain-source voltage. The held step is a whole number of charge steps (16 at 7 held values), so the moved entries fall on the fine axis.

Each of these changes was tried on the output capacitance of the nominal sky130 models, with the ramp decks of the build run again in single runs of the nominal session and their tables substituted into the models. The table gives the worst difference from the AC analysis over every point of each cell, in fF.

========================================== ========= ========= ================= ==========
tables                                     a21oi_2   nand2_1   ebufn_4 driver on buf_8
========================================== ========= ========= ================= ==========
build at 63fdad6                           0.738     0.249     0.456             0.093
read along the drain-source voltage        0.737     0.249     0.136             0.093
the same and a fixed step                  0.655     0.215     not read          0.107
the same and AC values at the crossings    0.166     0.072     0.100             0.107
the same and the held gates on the rails   0.038     0.004     0.026             0.048
========================================== ========= ========= ================= ==========

The fixed step alone made the crossings worse, because ngspice's own steps had crowded around them. Ramps with 13 held values on every held axis (the grid that closed the IHP misses at 251f448) cost 477 s for the sky130 deck of tt_025C_1v80 on one core, against 62 s at 7, and were not taken. With the changes above that deck took 73 s, and the crossing run 5 s.

A capacitance measured with the other terminals held by sources already contains the coupling to them, so the solver uses every term as it is and never adds a separate Miller capacitor. The wiring capacitors of the extracted netlist are added to the node equations as constants. A capacitor between two nodes of the stage couples them, a capacitor to a supply or to any other net loads its node, and a capacitor to the positive supply also adds its current to the supply current. The rail rows of the pull-up branches give the charge drawn from the supply while the nodes move, which enters the switching energy.


Stage summary
=============

For every arc the stage-summary run sweeps each of its stages as a whole: one copy per stage and arc with the stage's input from the arc on ``VSWEEPIN`` (outer loop) and its output on ``VSWEEPOUT`` (inner loop), both over the current axis, the side inputs at their levels and the stack nodes free. For the second stage of a buffer the internal node is the swept input, forced by the source. Where the arc reaches a stage through two of its inputs, as S and sb reach the data stage of sg13g2_mux2_1, the copy also holds the stages between the related input and the stage, and the related input is swept. A held net that another stage drives (sb on the A0 and A1 arcs) is driven in the copy by that stage, whose own inputs are held. The current into the stage ground and the current out of the stage supply, the latter in its rail-referenced coordinates, are stored as the model's summary view I(V_in, V_out). The solver never reads it. A test holds the segment model, with its stack nodes solved at DC, to within 1% of the summary at five points of every arc of the two-input cells.


Interpolation
=============

Every table is a tensor-product cubic B-spline on its uniform axes, with knots through the grid points and end slopes from one-sided second-order differences. Past its axes a table continues linearly with the gradient at the nearest point inside. A table holds several quantities on the same axes, so one evaluation gives them all.

For the solver each branch carries one combined table on the current axes, whose quantities are the current and every capacitance of the branch. The charge tables are resampled onto that grid when a model is loaded, and past their own axes (-0.1 to 1.1 times vdd) the capacitances hold their edge values. Carried on linearly, a21oi_2's C(Y, Y) turned negative at 1.23 vdd, which a 10 ps B1 edge into 0.5 fF reaches by coupling through the B1 gates, and the solver stalled with steps of 0.1 fs. A branch therefore costs one table evaluation per Newton iteration, which gives the current, its gradient and the branch's part of the capacitance matrix.


Operating-point check
=====================

Every arc is checked at one point against ngspice. The related input is held at the supply, the side inputs at their levels, and the output forced to half the supply in the cell-state instances. The model's stack nodes and the outputs of the earlier stages on the path are solved from the segment tables at the same input and output voltages (a DC solve described under "Solver", started from the levels that the truth table gives), and the model's current into the output is compared with the current of that operating point. The build stops when the two differ by more than 1%, and also when the operating point carries no current. The check catches a swapped or mis-signed table on a value, and it fails when the stack node is not solved (sg13g2_nand2_1's B arc with net1 held at the output voltage misses by far more than 1%).

The check is made once after the session and again before the cell's Liberty is written. The second time the model current is taken afresh from the stored tables, so a model that changed after characterisation is caught as well.


Logic function and high impedance
=================================

The logic function is found by the DC operating point of the whole extracted cell at every input vector. An output is high impedance for a vector when, with the output forced to 0.3 and to 0.7 of the supply, its current stays below 1% of the drive current, which is the largest forced current over every vector. Otherwise the free output must settle above 90% of the supply (a one) or below 10% (a zero), and any other level stops the build. A floating output is never read from its settled voltage, because leakage can park it anywhere between the rails. The free output is loaded by 1e15 Ohm to ground, and a three-state cell's instances also hold their outputs at either rail, where its enable edges start.

The kit's Verilog model is run in Icarus Verilog over every input vector (``-DFUNCTIONAL``, zero unit delay), where x and z both count as high impedance. The arcs are planned from the Verilog truth table, and the transistors must give the same table at every corner or the build stops. The Liberty ``function`` is the sum of products of the output's ones, merged by the Quine-McCluskey method, in which the vectors that leave the output high impedance may join any term. A truth table that lacks an input vector stops the Liberty writer with an error.


Leakage
=======

The leakage of an input state is the power that the sources of a free-output instance deliver at that state. Every port but the outputs has a source of its own, at the supply for the supply, the well and each high input, and at 0 V for the grounds and each low input, so gate leakage drawn from a high input counts as leakage of the cell. The power is the supply voltage times the current returned to the 0 V sources. It is not read at the supply, because a double resolves a current through the sky130 body resistors at 1.8 V only to about 1.4e-17 A, which is 1% of a sky130 state at -40 C.

The free-output run of each cell solves its operating points at the project's gmin and again at a tenth of it. The reported figure is the one at the project's gmin, and a state whose two figures differ by 1% of it or more stops the build with both figures and both gmin values, as does a figure that is zero, negative or not a number. The model records the gmin.

The project's gmin is 1e-20 for both kits, written once in ``[spice] options`` of ``signoff/sky130hd.toml`` and ``signoff/ihp-sg13g2.toml``. It is the only decade at which every cell-state run converges at every corner of both kits without a transient operating point, the named exception below aside, and every leakage state moves by under 1% at a tenth of it. The decades around it were run over all 22 corners with the cell-state runs of the build:

.. list-table::
   :header-rows: 1
   :widths: 10 90

   * - gmin
     - result
   * - 1e-19
     - every operating point converges, and nand2_1 with both inputs low moves by more than 1% at the four sky130 corners at -40 C (2.554e-5 against 2.522e-5 pW at tt_n40C_1v80)
   * - 1e-20
     - every operating point converges and every state moves by under 1%
   * - 1e-21, 1e-22
     - ebufn_4 with A = 0 and TE_B = 1 at ss_n40C_1v40 moves from 0.055 pW to 718.5 pW at a tenth of the gmin, where its transient operating point ends far from its DC state
   * - 1e-15, 1e-12
     - the leakage at -40 C reads the gmin shunts: a21oi_2 with every input low at tt_n40C_1v80 gives 12.96 pW at 1e-12 and 0.01412 pW at 1e-15, against 0.00107 pW at 1e-20 (earlier builds)

The named exception is ebufn_4 with A = 0 and TE_B = 1, where Z and both stack nodes of the output stage float together between off devices. At tt_n40C_1v80 its operating point fails in Newton, gmin and source stepping at 1e-20, so this state alone, at every corner, runs in a deck of its own that accepts ngspice's transient operating point. Its node voltages are then a DC solution: in ``tests/test_gmin.py`` the cell alone, started from them by ``.nodeset`` lines, converges without a transient operating point within 5 mV of every node. Elsewhere the state converges directly.

The runs use ``abstol=1e-16`` and ``vntol=1e-3`` with the kit's ``reltol``. At -40 C and 1e-20 a floating stack node has a conductance far below a picosiemens, and Newton resolves its voltage only to a few millivolts in double precision: a21oi_2's pull-up node with every input high and Y held at 0.7 of the supply at tt_n40C_1v80 converged at 1.849, 1.859 and 1.861 V with three sets of tolerances (``abstol`` and ``vntol`` of 1e-16 and 1e-6, 1e-16 and 1e-3, 1e-14 and 1e-4) and failed with four others, among them 1e-12 and 1e-9. The copies of each cell run in a deck of their own, and a deck that fails runs again one state to a deck, because the copies are independent circuits and each state is the same alone. The joint operating point of copies that each converge alone failed at -40 C, since every floating node must meet the tolerance at the same iteration (two forced copies of a21oi_2 with every input high did so at tt_n40C_1v80). A state that fails alone stops the build with the cell, the state, the corner and the gmin. At tt_n40C_1v80 the sky130 states leak between 2.5e-5 pW (nand2_1 with both inputs low) and 21.6 pW (buf_8 with A low), and the states with a floating stack node move most between the two gmin values.

Liberty receives one ``leakage_power`` group per state with its ``when`` condition, and ``cell_leakage_power`` is the mean over the states.

Node voltages
=============

The free-output run also records the voltage of every net of the cell at every input vector, which is each net of the extracted cell that is neither a supply nor an input port. The model holds them by input vector and net name as spelled in the netlist. They are the start states of the solver, at the project's gmin, which signoff's runs share through ``[spice] options``. The gmin sets where a floating node rests: a21oi_2's pull-up node a_27_297 at tt_n40C_1v40 with A1 = A2 = 1 and B1 = 0 sits at 0.598 V at 1e-12 and 0.410 V at 1e-20, and ngspice's A1 rise at 23.3 ps and 0.5 fF moves from 164.7 to 172.0 ps with it. ``tests/test_leakage.py`` compares the recorded voltage with a deck of its own, and ``tests/test_low_supply.py`` solves that rise against an ngspice transient at the project's gmin.

The forced-output run holds the outputs at 0.3, 0.7 and 0.5 of the supply for the logic function and the operating-point check, with ``abstol=1e-12``, because it carries microamperes: at 1e-16 an IHP inverter with its output held at 0.7 of the supply failed every stepping at slow_1p08V_125C.


Solver
======

The solver integrates the node equations of the arc's stages. The related input is node 0 and follows the ramp, the other cell inputs of those stages are held at their side levels, and the stack nodes, the output of every stage and the cell output are states. Each stage output is loaded by the gate rows and columns of the branches of every stage it drives, which are those stages' own input charges, and by the wiring capacitors at the node. On an S edge of sg13g2_mux2_1 the data stage sees S at once and sb one inverter later, so for a moment both gates of a stack are on or both off, and the solver follows that from the same tables. The load capacitance is added at the output.

.. math::

   \sum_j C_{kj}(V)\,\frac{dV_j}{dt} = I_k(V)

The currents I_k are the branch currents into each node and C is assembled from the branch capacitances, the wiring constants and the load. A side input is a voltage like any other node, so a side input that blocks the output, or one that switches, needs no table of its own. The input's column moves to the right-hand side with the ramp's slope. Each step applies the trapezoidal rule to the charge with the mean of the capacitance matrices at both ends of the step,

.. math::

   \tfrac{1}{2}\bigl(C(V_0) + C(V_1)\bigr)(V_1 - V_0) = \tfrac{h}{2}\,\bigl(I(V_0) + I(V_1)\bigr),

and solves it for the new state by Newton iteration from the step's predictor.

========================== ==========================================================================
item                       value
========================== ==========================================================================
Newton iteration           at most 12 iterations, each update limited to 0.2 vdd, converged below 1 uV,
                           each case leaving the iteration on its own convergence
Newton matrix              the mean C less h/2 times the current derivatives at the new point
predictor                  second order from the last two rates, forward Euler after a breakpoint
step error                 1/6 of the difference from the predictor, 1/2 after a breakpoint
error tolerance            2e-4 times vdd
next step                  0.9 (tolerance / error)^(1/3) times the step, between 0.25 and 2 times
failed Newton iteration    step cut to 0.25 times and taken again
first step                 the ramp's duration / 50, at most 1 ps and at least 10 fs
breakpoints                start and end of the ramp, landed on exactly
end of a case              ramp ended and output within 0.5% of vdd from its final rail
step-count limit           20,000 step attempts per case, after which the solve fails and names the case
========================== ==========================================================================

The last Newton evaluation lies within 1 uV of the accepted state and serves as the start of the next step. After a breakpoint the step is at least the ramp's duration / 50 again. A solve is one call for a batch of cases, such as every slew and load of a Liberty table with both input edges, and each case keeps its own time, step and Newton iterations, so a case gives the same result alone and in any batch (``tests/test_solver_batch.py``). While the whole batch iterated until its last case converged, a case's steps followed its companions', and one point solved alone and in a table differed by up to 0.25% (0.18 ps on sky130_fd_sc_hd__buf_8) or 0.63 ps (sky130_fd_sc_hd__nand2_1 at tt_025C_1v40), which is the solver's own step error.

Every state starts an edge at its voltage in the ngspice operating point of the cell state that the edge starts from, which the cell-state run records at the gmin of the timing runs (see "Node voltages"). The enable edges of a three-state cell are the exception and start from a short pull of the disabled output (see "Three-state cell"). A stack node that both of its branches leave off floats, and its voltage is set by leakage that the current tables cannot resolve. a21oi_2's pull-up node a_27_297 with A1 = A2 = 1 and B1 = 0 sits at 0.598 V at tt_n40C_1v40, because the B1 device passes a low level only down to its threshold. Solved from the tables, the node stopped at 0.120 V, and the A1 and A2 rises were 9.8% and 6.6% slow (see "Error budget at the bottom of the supply range").

The operating-point check solves the states from the tables instead, with the output forced. It uses the DC state of the arc's stages from a start with the nodes of each stage at that stage's output level, which alternates with the shortest count of stages from the stage to the output, starting from the output's level in the truth table. It is found by pseudo-transient continuation: Newton steps of (C/h - G) dV = I with h growing threefold from 1 ps to 1 s, until a step of at least 1 ms changes no node by more than 1 nV, or the current into every free node is below 0.1 pA, in at most 200 iterations. A stack node that both of its branches leave floating settles where their leakage currents balance. The tables cannot resolve those currents (a21oi_2's pull-down stack nodes with A1 and A2 low carry about 10 fA), and Newton swung such a node between 0.07 and 0.25 V for good, so the current floor ends the solve there. At 0.1 pA a node of 1 fF moves by less than 0.1 mV per microsecond.

The supply charge and the input charge are summed over the accepted steps by the step's own rule: the mean of the capacitances at both ends for the charges, and the trapezoidal rule for the pull-up channel current, so that the sums hold across the corners of the input ramp.

For a Liberty edge the input ramps from rail to rail, starting at 5 ps, over the slew times ``slew_derate_from_library`` divided by the share of the swing between the slew thresholds.

Compiled kernel
---------------

The integration, the Newton step, the step control and the table evaluation run in one numba function per batch (``flatnetdrive/kernel.py``), which takes the cases one after another. The arc's branch tables, node layout, wiring and load are packed into flat arrays once per arc, and the coefficients of every branch table of a cell once per cell model. The input is a piecewise-linear waveform per case, of which a ramp is the two-corner case. The Python side keeps the arc's construction, the start states, the pseudo-transient DC solve and the measurement of delay and slew on the returned waveforms. A case that reaches the step-count limit, or meets a singular matrix, is named with its load and input in the error, and no other case of the batch is reported with it.

A table point inside the axes is summed eight quantities at a time from coefficient rows padded to a multiple of eight (the 7 and 13 quantities of two- and three-axis branches become 8 and 16), with fused multiply-adds, and only the current gets its gradient. A point past an axis takes the general path, where every quantity is graded and continued linearly. The functions that allocate nothing are compiled without numba's reference counting: its atomic increments on every array argument took most of a table evaluation. Both paths are tested against the spline's own definition (scipy's ``NdBSpline`` from the table's knots and coefficients) on two- and three-axis tables whose corners all differ, at random points inside, in the last interval of every axis, past each edge and past every corner, to 1e-12 of the table's largest value (``tests/test_kernel.py``).

The compiled solver reproduces the numpy solver that it replaced to within 6.4e-12 of every delay, transition, energy and input charge over 18 arcs (sg13g2_inv_4 and sg13g2_mux2_1 at typ_1p20V_25C, a21oi_2 and buf_8 at tt_025C_1v80 and ebufn_4 at tt_n40C_1v40, twelve slews and loads on both edges, and the disable arcs), solved by both from the models of the build at 912773c in one comparison script run against commit 88c198c and against commit ff6b968.

The kernel is compiled once and cached under the user's cache folder (``$XDG_CACHE_HOME`` or ``~/.cache``, then ``flatnetdrive/numba/``) in a folder named by a hash of the kernel's source, so a copy of the project in another folder, as signoff makes for a fault build, loads it instead of compiling it again (a fault build compiled it in 46.5 s while the cache lay beside the source). Where that folder cannot be written, numba's own cache beside the source is used. The build compiles the kernel in its first process before the workers fork, so they start with it, and the output-capacitance check does the same. ``flatnetdrive benchmark`` measures the start in a fresh process, once into an empty cache and once from it.


Error budget at the bottom of the supply range
==============================================

The models came closest to signoff's bound, or missed it, at 1.40 and 1.60 V. At b040166 sky130_fd_sc_hd__a21oi_2 missed signoff's arcs at tt_n40C_1v60, tt_n40C_1v40 and tt_025C_1v40, and at 1168521 sky130_fd_sc_hd__nand2_1 reached 0.874 of the bound at tt_n40C_1v40. ``flatnetdrive budget`` splits the model's error at these five points (``tests/cases/low_supply_points.toml``) into its parts by substitution. Each step below solves the point again with one more part of the model replaced, and every step is compared with the same ngspice transient of the extracted cell.

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - step
     - what the model uses
   * - model
     - its own state before the edge, solved from the tables from a start at the output's level, as at b040166
   * - start
     - every state started at its voltage in the ngspice operating point of the cell state at the project's gmin
   * - currents
     - the channel current into every state taken from ngspice operating points at the node voltages of the solved trajectory
   * - charges
     - charge tables from ramps with 13 held values per held axis (0.1 vdd apart) instead of 7
   * - step
     - the solver's error tolerance divided by 8, which halves its steps because the step error grows with the cube of the step

The currents are substituted by repeated solves. A dc sweep forces every node of the path through the solved trajectory by behavioural sources, one point per sweep step, at the options of the transistor-level edges and the project's gmin, and the difference between the measured and the tabled current at each node is added to the next solve as a current in time. The solve is repeated until its figure changes by less than 0.01 ps, at most eight times, and a substitution that does not settle fails. In ``tests/test_budget.py`` the swept currents at a grid point of every table of a21oi_2 match the tables within 1e-6.

The table gives the figure in ps and its error against ngspice at each step, and as the part of each step the error that its substitution removes, as a share of the ngspice figure (``flatnetdrive budget`` on the build of this change, every run at gmin 1e-20).

.. list-table::
   :header-rows: 1
   :widths: 25 7 9 9 9 9 9 6 6 6 5

   * - point
     - ngspice
     - model
     - start
     - currents
     - charges
     - step
     - start part
     - currents part
     - charges part
     - step part
   * - a21oi_2 tt_n40C_1v60 B1 rise, fall slew, 126.5 ps, 1.14 fF
     - 33.9
     - 35.4 (+4.5%)
     - 34.1 (+0.7%)
     - 34.1 (+0.6%)
     - 34.0 (+0.4%)
     - 34.0 (+0.3%)
     - +3.8%
     - 0.0%
     - +0.3%
     - +0.1%
   * - a21oi_2 tt_n40C_1v40 A1 fall, rise delay, 23.3 ps, 0.5 fF
     - 172.0
     - 181.0 (+5.2%)
     - 171.0 (-0.6%)
     - 171.0 (-0.6%)
     - 171.9 (-0.0%)
     - 171.7 (-0.2%)
     - +5.8%
     - 0.0%
     - -0.6%
     - +0.1%
   * - a21oi_2 tt_n40C_1v40 A2 fall, rise delay, 54.3 ps, 0.5 fF
     - 239.8
     - 248.2 (+3.5%)
     - 238.5 (-0.5%)
     - 238.6 (-0.5%)
     - 241.0 (+0.5%)
     - 240.8 (+0.4%)
     - +4.0%
     - 0.0%
     - -1.0%
     - +0.1%
   * - a21oi_2 tt_025C_1v40 A1 fall, rise slew, 1143 ps, 1.15 fF
     - 146.4
     - 143.7 (-1.8%)
     - 148.0 (+1.1%)
     - 148.0 (+1.1%)
     - 147.1 (+0.5%)
     - 146.7 (+0.2%)
     - -2.9%
     - 0.0%
     - +0.6%
     - +0.3%
   * - nand2_1 tt_n40C_1v40 B rise, fall slew, 1029 ps, 0.8244 fF
     - 109.8
     - 108.4 (-1.2%)
     - 110.9 (+1.0%)
     - 110.9 (+1.0%)
     - 110.5 (+0.7%)
     - 110.0 (+0.2%)
     - -2.2%
     - 0.0%
     - +0.3%
     - +0.5%

At ngspice's default gmin of 1e-12 the same points gave 32.8, 164.7, 232.8, 151.2 and 112.5 ps in ngspice and 33.0, 163.7, 231.5, 152.8 and 113.5 ps in the model started from the operating point (``flatnetdrive budget`` at commit ebd22f1). The truth moves with the gmin by -3.2% to +4.4%, and the model, started from the operating point of the same gmin, follows it within the same 1.1%. The start states that moved are the floating stack nodes:

.. list-table::
   :header-rows: 1
   :widths: 40 30 15 15

   * - point
     - node
     - gmin 1e-12
     - gmin 1e-20
   * - a21oi_2 tt_n40C_1v60 B1 rise (A1 = 1, A2 = 0)
     - net_0_57_0_235, net_1_425_0_235
     - 1.120 V
     - 1.332 V
   * - a21oi_2 tt_n40C_1v40 A1 and A2 fall (B1 = 0)
     - a_27_297
     - 0.598 V
     - 0.410 V
   * - a21oi_2 tt_025C_1v40 A1 fall (A2 = 1, B1 = 0)
     - a_27_297
     - 0.438 V
     - 0.285 V
   * - nand2_1 tt_n40C_1v40 B rise (A = 1)
     - a_113_47
     - 0.940 V
     - 1.153 V

The start state carries the error at every point, 2.2 to 5.8% of the ngspice figure at gmin 1e-20 (4.5 to 10.4% at 1e-12), and the model lies within 1.1% once its states start from the operating point. The measured currents move no figure by 0.05% or more, so the current tables are not the cause at these points. The finer charge grid moves them by 0.3 to 1.0% and the halved step by 0.1 to 0.5%, in both directions. The model therefore starts every edge from the operating point (see "Solver"), and no table was refined and no transform of the current was taken.

The start states differ from the operating point only at the floating stack nodes. With A1 = A2 = 1 and B1 = 0 the model solved a21oi_2's pull-up node a_27_297 to 0.120 V at tt_n40C_1v40 and 0.129 V at tt_025C_1v40, where the DC solve stops at its current floor, against 0.599 V and 0.438 V in the operating point at gmin 1e-12. With A1 = 1 and A2 = 0 it solved both pull-down nodes to 1.600 V at tt_n40C_1v60 against 1.120 V, and nand2_1's pull-down node a_113_47 with A = 1 and B = 0 to 1.400 V at tt_n40C_1v40 against 0.940 V. Every other state starts within 0.2 mV of its operating point (``flatnetdrive budget`` at commit ebd22f1, and the models of that build).

Two-stage cells
===============

sg13g2_buf_1 and sky130_fd_sc_hd__buf_8 are two inverting stages. The internal node (net1, a_27_47) is a state of the solver like the output, and its capacitance is the sum of the first stage's output rows, the second stage's gate rows and the wiring capacitors at the node. No capacitance is measured for the node as a whole. In buf_8 the second stage has eight fingers per network against three in the first, so the internal node carries most of the cell's capacitance. At tt_025C_1v80 with every node at half the supply the matrix over (A, a_27_47, X) is, in fF,

.. math::

   \begin{pmatrix} 6.18 & -1.07 & 0.00 \\ -2.32 & 19.41 & -2.53 \\ 0.00 & -5.86 & 7.41 \end{pmatrix}

where the rows are the charges and the columns the voltages. The matrix is not symmetric, because the charges of a transistor are not reciprocal. The internal node moves three times as much charge as the input for the same swing, and its coupling to X is 2.5 fF seen from the node and 5.9 fF seen from X.

The capacitances change along the edge as the devices turn on and off, and a model that holds them constant cannot carry the internal node. ``tests/test_buffer.py`` solves buf_8 at tt_025C_1v80, 1 fF and a 1.5 ns input slew with the same current tables and every capacitance held at its value in the edge's starting state, which is what a constant-capacitance model measured at rest holds. The output slew then misses ngspice by +31.0% on the rising edge (63.68 ps against 48.60 ps) and +77.0% on the falling edge (90.85 ps against 51.34 ps), while the table model gives 48.98 ps and 51.77 ps (+0.78% and +0.84%). Held at their values with every node at half the supply, the capacitances gave a falling slew 6% slow, so how far a constant model misses depends on where its constants are taken, but none carries both edges.

On a 10 ps edge into 1 fF the model's internal node, read at the instant ngspice's crosses half the supply, lies within 0.2% of the supply of half the supply on both edges (0.8998 V rising, 0.9034 V falling). The same model with the internal node's own capacitance doubled lies 24% of the supply away, so the test's tolerance of 2% resolves a factor of 2 in that capacitance.

At the slowest slews buf_8's first stage switches before the input crosses half the supply, so ``cell_rise`` falls steeply with slew, from 177 ps at 1.6 ns to 45 ps at 5 ns (0.5 fF, tt_025C_1v80). In the runs of this project it stays above zero at every corner, and 45.1 ps at tt_025C_1v80 is the lowest. The plan's probe, in which it passed through zero between 3.86 and 5 ns, is not reproduced by ngspice on the extracted netlist with the kit's thresholds (48.95 ps at 5 ns and 1 fF). The refinement still has to follow the steep last slew interval. At the centres of its three lightest-load cells (4.19 to 5 ns) the table lies within 0.56 to 2.13 ps of the solved values, inside the half bound of 2.5% or 1 ps, and at the lightest one within 2.3 ps of ngspice (68.81 ps against 71.10 ps), inside signoff's 5%.


Select cell
===========

sg13g2_mux2_1 gives X = S ? A1 : A0 through three stages: the select inverter (S to sb), an inverting data stage, and the output inverter (net6 to X). In the data stage the pull-up holds two stacks from VDD (S then A0, sb then A1) and the pull-down two stacks from VSS (sb then A0, S then A1), so each of the four stack nodes net1, net3, net4 and net5 lies between a rail branch and a floating branch. The four floating branches (the A0 and A1 devices) are tabulated over three axes, and the other eight branches of the cell over two.

On an S edge the data stage sees S at once and sb one inverter later, so for a moment both devices of one stack are on, or both off. The solver integrates the three stages together with sb, the four stack nodes, net6 and X as states, and its A0 and A1 arcs solve sb with the select inverter, whose input S rests at its level. ``tests/test_select_arcs.py`` solves both S arcs at typ_1p20V_25C at 20 and 400 ps into 1 and 100 fF, and at typ_0p96V_m40C at 400 ps into 1 fF, with both input edges, against ngspice on the extracted cell. Every delay and transition lies within 0.13 of signoff's bound (the worst is the fall transition with A0 = 0 and A1 = 1 at typ_1p20V_25C, 400 ps and 1 fF, 31.59 ps against 31.35 ps), and exchanging the two data states misses the bound.


Three-state cell
================

sky130_fd_sc_hd__ebufn_4 drives Z = A while TE_B is low and leaves Z high impedance while TE_B is high. It has three stages: the data inverter (A to a_27_47), the enable inverter (TE_B to a_214_47), and the output stage, whose pull-up stacks the a_27_47 devices on the TE_B devices (stack node a_320_309) and whose pull-down stacks the a_27_47 devices on the a_214_47 devices (stack node a_393_47). The A arc takes the data inverter and the output stage with TE_B low. TE_B reaches the output stage directly and through the enable inverter, so its arcs take both stages with a_214_47 and both stack nodes as states, and the data inverter is solved with them, its input A at the state's level, so that a_27_47 takes the kick of Z's edge.

A three-state arc is a related input, an output and a side state at which the input switches the output between a level and high impedance. ebufn_4 has four: TE_B falling enables Z to the level of A, and TE_B rising disables it, for A = 0 and A = 1. Each has one input edge, and each Liberty group takes one output edge from each side state, so the groups are written without ``when``.

============================ ============ ========== ========================================
group                        sense        edge       from
============================ ============ ========== ========================================
``three_state_enable``       negative     ``rise``   TE_B falling with A = 1, Z from 0 V
``three_state_enable``       negative     ``fall``   TE_B falling with A = 0, Z from the supply
``three_state_disable``      positive     ``rise``   TE_B rising with A = 0 (0 to Z)
``three_state_disable``      positive     ``fall``   TE_B rising with A = 1 (1 to Z)
============================ ============ ========== ========================================

An enable edge starts with Z at the rail opposite to the one it is driven to, as signoff's own runs do. The stack node behind Z's on devices keeps the history of how Z got there, because once Z has been pulled past the devices' threshold the node is stranded and only leakage moves it. Its start is therefore taken from a transient in the disabled-output run of the session: the cell drives Z to its level, TE_B disables it at 0.3 ns, a conductance of 0.4 mS pulls Z to the opposite rail from 0.6 to 2.1 ns, and every node is read at 2.2 ns. That is the kind of history signoff's enable runs have (a pull of a few kOhm for about 1.5 ns). At tt_n40C_1v40 with A = 1 it leaves a_320_309 at 0.89 V and Z at 15 mV, while the DC operating point with Z forced to 0 V puts a_320_309 near 0.45 V, and started from that operating point the model's enable rise at 23.3 ps into 0.5 fF was 115.4 ps against signoff's 106.1 ps in ngspice (+8.8%). Started from the transient it gives 104.8 ps. The enable tables therefore describe a Z that was pulled across shortly before the edge. An enable after Z has rested at the opposite rail long enough for the stack node to settle starts from the operating point, and there the edge comes later than the tables give and fails the 5% or 2 ps bound. The enable tables are solved and refined like any other arc.

A disabled output is never read from its voltage, because it does not move on a lumped load and a floating Z drifts with leakage. The disable edge is solved instead with Z held at half the supply by a source, where the enabled driver carries its full current (213.7 uA with A = 1 and 637 uA with A = 0 at tt_025C_1v80, against 7.7 pA at the driven rail). The current that the cell delivers into the source is the channel current into Z less the charge that the moving nodes draw through their capacitance to it. The disable delay runs from TE_B crossing its input threshold to the last instant at which that current falls through 10% of its value before the edge, and a current that never falls to 10%, or rises past it again, stops the build. A held output takes no load, so the delay depends on the input slew alone. The table is written over the load index of the enable arc of the same state with equal values along each row, and its transition tables are the scalar 0 that Liberty takes for an edge that ends in high impedance. No ``internal_power`` is written for the disable groups.

The capacitance of Z is the charge over the swing with the driver off. At each high-impedance vector a source ramps Z from 0 V to the supply and back in 1 ns, and the charge of each ramp, less the leakage read on the plateaus, is divided by the supply. Z's ``capacitance`` is the largest over the vectors of the mean of the rising and falling ramps, because a bus sees the driver in either state. The on devices of the output stage stay attached to Z with the driver off (the a_27_47 pull-up devices with A = 1, the pull-down devices with A = 0), so their channels and the stack node behind them count: at tt_025C_1v80 the charge over the swing is 8.07 and 8.24 fF (rise and fall) with A = 0 and 9.76 and 8.84 fF with A = 1, so Z carries 9.30 fF. OpenSTA also adds this capacitance to the load of the net that the same cell drives, where the tables take only the load outside the cell, so OpenSTA times ebufn_4 late and a timed path through it into a light load fails the 10% bound. ``tests/test_three_state.py`` compares the mean of each state with an AC analysis at nine output voltages across the swing with TE_B high, whose mean is the same quantity, to 15%. The falling ramp strands a_320_309 above the rail once the pull-up devices turn off, which is why rise and fall differ by up to 10%. The pin's ``three_state`` is the sum of products of the vectors at which the output is high impedance (``TE_B``), and its ``function`` treats those vectors as free, so it reads ``A``.

signoff does not simulate disable arcs, so the bench ``disable`` of the sky130 configuration times them on the transistors (``benches/disable.sp``, run by ``benches/disable.py``). At one point between the index points (75 ps, 7 fF) it runs ebufn_4 with A = 0 and A = 1 twice in one transient at the project's gmin, once with Z held at half the supply, timed by the criterion above, and once with Z pulled by 10 kOhm to the opposite rail with the load, timed to Z leaving its level by 10% of the supply. The held delays are compared with the corner's written ``three_state_disable`` tables, and the worst of both edges over max(5%, 2 ps) gates the row ``disable``. At tt_n40C_1v40 ebufn_4 is left out, because its disable delay with A = 1 misses ngspice by about 25 ps at input slews between about 18.25 and 18.65 ps. There the current into the held Z comes back after a dip to a second maximum near 10% of its enabled value, about 69 ps after TE_B's threshold, and the last 10% crossing jumps by about 24 ps where that maximum sinks below 10%, at 18.24 ps in the model and between 18.6 and 18.7 ps in ngspice. The model's maximum lies about 0.08% of the enabled current below ngspice's (``tests/test_disable_jump.py``). The bench's row names the eight tt corners where ebufn_4 is written. The pulled delays are printed as figures of ngspice alone, because a held-current table is never compared with a pulled voltage. The pulled comparison of the model needs the solver under the same pull and load, which comes with the solver's linear load. The bench runs only the corner that signoff names, and the row ``disable`` names the nine tt corners where ebufn_4 is written, so no written corner stands in for a left-out one. At a corner that signoff/pending leaves out whole the bench prints the ngspice delays alone, and its message names the corner, the pending row and its reason. ``signoff run signoff/sky130hd.toml`` on the build of this change gave the figures below, in ps, with the held ratio to the bound.

=============== ============ ============ ============ ============ ===== =========== ===========
corner          model 0 to Z held 0 to Z  model 1 to Z held 1 to Z  held  pull 0 to Z pull 1 to Z
=============== ============ ============ ============ ============ ===== =========== ===========
tt_n40C_1v80    64.65        65.59        22.63        23.10        0.29  77.62       11.32
tt_025C_1v80    68.08        69.81        30.72        31.10        0.50  80.46       17.26
tt_125C_1v80    75.63        75.82        39.71        39.09        0.31  84.90       26.05
tt_n40C_1v60    75.33        75.67        27.61        28.95        0.67  84.29       7.70
tt_025C_1v60    79.35        80.51        35.09        36.06        0.48  86.90       14.27
tt_125C_1v60    85.93        86.72        45.75        45.58        0.18  90.85       23.70
tt_n40C_1v40    89.85        90.34        43.84        44.93        0.49  92.02       24.14
tt_025C_1v40    95.64        95.99        47.75        48.37        0.26  94.59       18.14
tt_125C_1v40    102.91       103.15       55.47        56.59        0.40  98.39       23.81
=============== ============ ============ ============ ============ ===== =========== ===========

With ebufn_4's weak pull-up, Z sits at 79% of the supply at tt_025C_1v80 against 10 kOhm before the edge, so the pulled output starts to move while the driver still conducts, and the 1 to Z edge comes 12 to 33 ps before the held one. Timed instead by the current into the pulled output falling to 10%, the same edge took 179 and 235 ps at 5 and 50 fF against 28 ps held (tt_025C_1v80, 100 ps), because the current through the pin then follows the decay of the pulled output. Neither measures when the driver lets go, so the held measure defines the tables.

At the 1.4 V corners a disabled Z with A = 1 and its pin open parks at 8% of the supply at 25 C and at 98% at 125 C in the free-output run, where its voltage would read as a 0 and as a 1, and the function finder gives the same table at both, because it decides high impedance from the forced currents.

ngspice's operating point of the disabled output stage with A = 0, where Z, a_393_47 and a_320_309 float together between off devices, fails at tt_n40C_1v80 and the project's gmin in Newton, gmin and source stepping, while a Z held at the supply converges. This state is the one named exception of the cell-state runs, which accepts ngspice's transient operating point (see "Leakage"). The floating island is a stack of three off devices from the supply to ground, and the cell leaks 0.55 pW with A = 0 and TE_B = 1 at tt_n40C_1v60.


Delay, slew, energy and input capacitance
=========================================

Delay and slew are measured on the solved waveform at the thresholds read from the kit's shipped Liberty header at the nominal corner, with linear interpolation between time points. A waveform that never crosses a threshold is an error and never a zero.

============================= =============== =============
IHP header attribute          rise            fall
============================= =============== =============
input threshold               50%             50%
output threshold              50%             50%
slew thresholds               20 to 80%       20 to 80%
``slew_derate_from_library``  1               1
============================= =============== =============

================== ========================================================================================
result             definition
================== ========================================================================================
delay              output crossing its threshold less the input crossing its threshold
slew               time between the lower and upper slew thresholds, divided by ``slew_derate_from_library``
internal energy    supply energy beyond leakage, less C_L vdd dV_out on the edge that charges the load
input capacitance  input charge over the swing at slew 0.1 ns and load 5 fF
================== ========================================================================================

The supply current of the model is the channel current of the pull-up branches on the supply, plus the rail rows of the pull-up branches' capacitances times the node rates, plus the current of the wiring capacitors to the supply. Its value at the start of the edge is taken as leakage.

.. math::

   E = V_{DD} \int \bigl(I_{DD}(t) - I_{DD}(0)\bigr)\,dt \;-\; C_L\, V_{DD}\, \Delta V_{out}

The last term applies only to the edge on which the output rises. The energies are written as ``rise_power`` and ``fall_power`` of ``internal_power``, by the output's direction.

The input charge is the integral of the input current, which is the gate rows of the branches on the related input times the node rates, plus the current of the wiring capacitors at the input. The input capacitance of a rising input is that charge over the supply, and of a falling input its negative over the supply. The pin's ``rise_capacitance`` and ``fall_capacitance`` are the means over the pin's arcs, and its ``capacitance`` is the mean of the two.


Output capacitance
==================

``flatnetdrive outcap`` compares the output capacitance that the tables give with an AC analysis of the whole extracted cell, at every corner of each kit. Every cell is characterised at every corner, so every cell is taken there at every input vector with its output held at 0.1, 0.5 and 0.9 of the supply (a single-input cell gives six points and a three-input cell 24). ``--kit`` and ``--corner`` narrow the check, and ``--jobs`` sets the number of worker processes, each of which takes one corner at a time (default: the core count). The command prints per corner the verdict of each class, the worst point of each cell and every point compared off the check frequency, and writes every point to ``build/reports/outcap.json`` with its corner, the frequency used, the three readings at a third of it, at it and at three times it, whether the cell is written, and the pending row that leaves it out.

The model's side is the node equation of one arc, linearised at a DC state. A driven output takes the arc of the cell whose path holds the most stages (S of sg13g2_mux2_1, the first input among equals), and a disabled output the input that enables its driver from that vector (TE_B of sky130_fd_sc_hd__ebufn_4). The related input and the other inputs sit at the vector's levels, and nets of stages outside the path at their voltages in the operating point of the vector, as the solver holds them. With the output held at V, the stack nodes and the earlier stage outputs are solved by the DC solve of "Solver", started from the operating point of the vector. The branch currents and capacitances at that state give

.. math::

   Y = G + j\omega C, \qquad G = -\frac{\partial I}{\partial V},

over the arc's nodes, where C holds the branch capacitances and the wiring capacitors. The held nodes are sources and carry no AC voltage. The free nodes f are reduced onto the output o,

.. math::

   Y_{out} = Y_{oo} - Y_{of}\,Y_{ff}^{-1}\,Y_{fo}, \qquad C_{model} = \operatorname{Im}(Y_{out})/\omega .

Im(Y_out) is unchanged when G changes sign or when both matrices are transposed, so the check does not catch those two faults.

The ngspice side is one run per cell state (a cell and an input vector) with an instance of the extracted cell for each output voltage. The inputs sit on the shared supply node or on ground, every instance has a supply source of its own, and the output is driven by ``V... dc V ac 1``. The run takes the project's gmin and the operating-point tolerances of the forced outputs (``abstol=1e-12``, ``vntol=1e-3``), and a log that reports a transient operating point fails it. It solves three ``ac dec 40`` sweeps, from 100 kHz to 1 GHz, from a third of 100 kHz to a third of 1 GHz, and from 300 kHz to 3 GHz, and writes each to a binary raw file of its own. Every frequency f of the first sweep therefore has readings at exactly f/3 and 3f, and 10 MHz is a point of it. ngspice counts a source's current from its positive node through the source, so the current into the cell is the negative of the source current and C_ac = -Im(I_V)/omega. A raw file that does not hold exactly the expected 161 frequencies, each within 1e-6 of its value, fails every point of the run. A point fails when its current is missing from a raw file, is not finite, or does not hold one value per frequency.

The check runs at 10 MHz. A node that follows the output through an on device reads as part of the output only while that device's conductance is large against omega times the node's capacitance. At 100 MHz sky130_fd_sc_hd__a21oi_2 with A1 = A2 = 1, B1 = 0 and Y at 0.9 V read 0.64 fF less in the model and 0.41 fF less in ngspice than at 10 MHz, because its pull-up node a_27_297 then hangs on B1's device near its threshold. A node between two off devices is still held by its capacitance at 10 MHz, because 1 fF gives 63 nS there against a few pS of leakage conductance in the tables. When cold or at low supply the same device puts the pole near 10 MHz (a21oi_2 at the same state and Y at half the supply read 6.431, 5.572 and 4.027 fF at 3, 10 and 30 MHz at tt_n40C_1v80).

The check frequency is therefore confirmed at every point. ngspice's readings at a third of it and at three times it must each lie within a tenth of the class bound of the reading at it, the limit included. Where they do not, the point is compared at the nearest frequency of the first sweep at which the reading is flat by the same rule, nearest in log frequency, and of two frequencies at the same distance the lower one is taken. The model is evaluated at that frequency. A point with no flat frequency in the sweep fails.

=========================== ============================================ ==================================================
class                       rule                                         cells
=========================== ============================================ ==================================================
single stage                one stage drives the output                  sg13g2_inv_4, sg13g2_nor2_2, sg13g2_nand2_1,
                                                                         sky130_fd_sc_hd__a21oi_2, inv_1, nand2_1
multi-stage                 stages in series before the output           sg13g2_buf_1, sg13g2_mux2_1, sky130_fd_sc_hd__buf_8
three-state, driver on      an output that is high impedance at some     sky130_fd_sc_hd__ebufn_4
                            vector, at the vectors that drive it
three-state, driver off     the same output at its high-impedance
                            vectors
=========================== ============================================ ==================================================

The bound of each class is fixed:

=========================== ========
class                       bound
=========================== ========
single stage                0.083 fF
multi-stage                 0.215 fF
three-state, driver on      0.191 fF
three-state, driver off     4.18 fF
=========================== ========

The spread of a cell at a vector is the largest less the smallest C_model over the three output voltages. Each bound is half the smallest spread among the cells and vectors of its class, over both kits, measured on the nominal models at commit 251f448 (below), because a constant capacitance at the mid value errs by up to half the spread, and the tables must do better than that on every cell of the class. Half the smallest spread is still printed per corner as a figure, but it does not set the bound.

A written cell passes when the difference between C_model and C_ac lies within its class bound at each of its points. A cell that signoff/pending leaves out at a corner is measured in the same run and printed with the key of its pending row, and its miss does not fail the check. A point that cannot be measured (no model of the cell at the corner, no AC result, no flat frequency) fails the check, whether the cell is written or not. A class passes at a corner when its written cells pass and none of its points is missing, and a class that holds no cell of the kit is reported as absent. A corner passes when every cell of the kit has a model there and every class passes or is absent, and the command exits with 1 when a corner fails. ``make test`` runs the command after the build and before pytest.

The figures below are from ``flatnetdrive outcap`` on the nominal models of the build at commit 251f448, in which ebufn_4 is written.

======================= ======== =========================================== ======== ============================================= =====
class                   bound    spread that sets it                         worst    at                                            ratio
======================= ======== =========================================== ======== ============================================= =====
single stage            0.083 fF sg13g2_inv_4, A = 1, 0.165 fF               0.738 fF a21oi_2, A1 = A2 = 1, B1 = 0, 1.62 V           8.93
multi-stage             0.215 fF sg13g2_buf_1, A = 1, 0.430 fF               0.093 fF buf_8, A = 1, 1.62 V                          0.43
three-state, driver on  0.191 fF ebufn_4, A = 0, TE_B = 0, 0.382 fF          0.456 fF ebufn_4, A = 1, TE_B = 0, 1.62 V              2.39
three-state, driver off 4.183 fF ebufn_4, A = 0, TE_B = 1, 8.367 fF          1.491 fF ebufn_4, A = 1, TE_B = 1, 1.62 V              0.36
======================= ======== =========================================== ======== ============================================= =====

======================== ======================= ======== ============================== =====
cell                     class                   worst    at                             ratio
======================== ======================= ======== ============================== =====
sg13g2_inv_4             single stage            0.003 fF A = 1, 1.08 V                  0.03
sg13g2_nor2_2            single stage            0.137 fF A = 1, B = 0, 0.6 V            1.66
sg13g2_nand2_1           single stage            0.065 fF A = 1, B = 0, 0.6 V            0.79
sky130_fd_sc_hd__a21oi_2 single stage            0.738 fF A1 = A2 = 1, B1 = 0, 1.62 V    8.93
sky130_fd_sc_hd__inv_1   single stage            0.010 fF A = 0, 1.62 V                  0.12
sky130_fd_sc_hd__nand2_1 single stage            0.249 fF A = 1, B = 0, 0.18 V           3.01
sg13g2_buf_1             multi-stage             0.002 fF A = 0, 1.08 V                  0.01
sg13g2_mux2_1            multi-stage             0.002 fF A0 = A1 = S = 0, 1.08 V        0.01
sky130_fd_sc_hd__buf_8   multi-stage             0.093 fF A = 1, 1.62 V                  0.43
ebufn_4                  three-state, driver on  0.456 fF A = 1, TE_B = 0, 1.62 V        2.39
ebufn_4                  three-state, driver off 1.491 fF A = 1, TE_B = 1, 1.62 V        0.36
======================== ======================= ======== ============================== =====

The driver-off spread is large because the on devices of the output stage join Z with their channels over part of the swing only. With A = 1 the model gives 4.14, 10.67 and 15.84 fF at 0.18, 0.9 and 1.62 V, and ngspice 4.15, 10.64 and 14.35 fF. With the driver on, ebufn_4 gives 9.34 fF against 9.79 fF at 1.62 V with A = 1, where the pull-up stack node follows Z. The a21oi_2 worst moved from 0.430 fF at commit c2ad05a to 0.738 fF (9.999 against 9.261 fF), because adding ebufn_4 to the sky130 session changed the order of the ramp deck (see signoff/pending).

The single-stage class and the three-state class with the driver on missed at 251f448. Every miss lay at a state where a stack node is joined to the output through an on device with little voltage across it, so that the node's own capacitance adds to the output's, and there the charge tables read the crossing of drain and source poorly (see "Charge tables"). The check at every corner of those models, run on the build at 63fdad6 with the command of commit 2c4b8d2, gave the worst written point per class and corner below, in units of the class bound.

============== ================================ ================ ================ ================
kit            corner                           single stage     multi-stage      driver on
============== ================================ ================ ================ ================
ihp-sg13g2     typ_1p20V_m40C                   2.11 nor2_2      0.01             absent
ihp-sg13g2     typ_1p20V_25C                    1.65 nor2_2      0.01             absent
ihp-sg13g2     typ_1p08V_25C                    1.31 nor2_2      0.01             absent
ihp-sg13g2     slow_1p08V_125C                  1.08 nor2_2      0.01             absent
ihp-sg13g2     seven other corners              0.36 to 0.82     0.02 at most     absent
sky130hd       tt_025C_1v80                     8.89 a21oi_2     0.43             2.39
sky130hd       tt_125C_1v80                     8.61 a21oi_2     0.22             3.08
sky130hd       tt_025C_1v60                     5.51 a21oi_2     0.71             4.49
                                                (1.189 MHz)
sky130hd       tt_125C_1v60                     9.34 a21oi_2     0.19             4.43
sky130hd       tt_025C_1v40                     5.23 a21oi_2     0.50             3.59
sky130hd       tt_125C_1v40                     11.17 a21oi_2    0.28             4.54
                                                (7.499 MHz)
============== ================================ ================ ================ ================

Every written sky130_fd_sc_hd__nand2_1 missed too (1.64 to 3.20). That command ran one AC run per corner, whose operating point reached ngspice's transient operating point at tt_n40C_1v80, tt_n40C_1v60 and tt_n40C_1v40, so no point of those corners was measured, and the ss corners had no models.

Since then the AC runs hold one cell state each, with the outputs' operating-point tolerances (``abstol=1e-12``, ``vntol=1e-3``) and the bounded transient operating point of the cell-state runs, which the run refuses. A state's run that fails is split into one run per point. At the -40 C sky130 corners one state of a21oi_2 and one of ebufn_4 need that split, and every point then converges alone (0.5 s each). The whole check of both kits takes about 1 min 20 s on five cores with an empty cache and 66 s on two cores with a full one, in which the runs that fail are repeated.

On the tables of "Charge tables" every written cell passes at every corner. The figures are from ``flatnetdrive outcap`` at commit 185fc91 on the build at 912773c. The first table gives the worst written point per class and corner in units of the class bound, with the frequency where it is not 10 MHz.

========== =============== ============================= ================== ============ =======================
kit        corner          single stage                  multi-stage        driver on    driver off
========== =============== ============================= ================== ============ =======================
ihp-sg13g2 typ_1p20V_m40C  0.03 sg13g2_nor2_2            0.00 sg13g2_mux2_1 absent       absent
ihp-sg13g2 typ_1p20V_25C   0.04 sg13g2_nor2_2            0.00 sg13g2_mux2_1 absent       absent
ihp-sg13g2 typ_1p20V_125C  0.07 sg13g2_nor2_2 (75 MHz)   0.00 sg13g2_mux2_1 absent       absent
ihp-sg13g2 typ_1p08V_m40C  0.03 sg13g2_nor2_2            0.00 sg13g2_mux2_1 absent       absent
ihp-sg13g2 typ_1p08V_25C   0.03 sg13g2_nor2_2            0.00 sg13g2_mux2_1 absent       absent
ihp-sg13g2 typ_1p08V_125C  0.06 sg13g2_nor2_2 (79.4 MHz) 0.00 sg13g2_mux2_1 absent       absent
ihp-sg13g2 typ_0p96V_m40C  0.03 sg13g2_nor2_2            0.00 sg13g2_mux2_1 absent       absent
ihp-sg13g2 typ_0p96V_25C   0.03 sg13g2_nor2_2            0.00 sg13g2_mux2_1 absent       absent
ihp-sg13g2 typ_0p96V_125C  0.04 sg13g2_nor2_2 (84.1 MHz) 0.00 sg13g2_mux2_1 absent       absent
ihp-sg13g2 slow_1p08V_125C 0.04 sg13g2_nor2_2            0.00 sg13g2_mux2_1 absent       absent
ihp-sg13g2 fast_1p32V_m40C 0.08 sg13g2_nor2_2            0.00 sg13g2_mux2_1 absent       absent
sky130hd   tt_n40C_1v80    0.77 a21oi_2                  0.32 buf_8         0.30 ebufn_4 0.61 ebufn_4 (2.66 MHz)
sky130hd   tt_025C_1v80    0.46 a21oi_2                  0.22 buf_8         0.14 ebufn_4 0.00 ebufn_4
sky130hd   tt_125C_1v80    0.13 a21oi_2                  0.14 buf_8         0.21 ebufn_4 0.00 ebufn_4
sky130hd   tt_n40C_1v60    0.91 a21oi_2                  0.27 buf_8         0.61 ebufn_4 0.24 ebufn_4 (23.7 MHz)
sky130hd   tt_025C_1v60    0.62 a21oi_2                  0.17 buf_8         0.19 ebufn_4 0.00 ebufn_4
sky130hd   tt_125C_1v60    0.17 a21oi_2                  0.10 buf_8         0.08 ebufn_4 0.00 ebufn_4
sky130hd   tt_n40C_1v40    0.00 inv_1                    0.12 buf_8         0.63 ebufn_4 0.00 ebufn_4 (5.62 MHz)
sky130hd   tt_025C_1v40    0.82 a21oi_2                  0.07 buf_8         0.54 ebufn_4 0.00 ebufn_4
sky130hd   tt_125C_1v40    0.14 a21oi_2                  0.07 buf_8         0.09 ebufn_4 0.00 ebufn_4
sky130hd   ss_100C_1v60    absent                        absent             absent       absent
sky130hd   ss_n40C_1v40    absent                        absent             absent       absent
========== =============== ============================= ================== ============ =======================

The second gives the worst written point of each cell over all corners.

======================== ======================= ======== ===== =============== ============================== =========
cell                     class                   worst    ratio corner          at                             frequency
======================== ======================= ======== ===== =============== ============================== =========
sg13g2_inv_4             single stage            0.001 fF 0.01  slow_1p08V_125C A = 0, 0.972 V                 10 MHz
sg13g2_nor2_2            single stage            0.006 fF 0.08  fast_1p32V_m40C A = 1, B = 0, 0.132 V          10 MHz
sg13g2_mux2_1            multi-stage             0.001 fF 0.00  slow_1p08V_125C A0 = 0, A1 = 1, S = 1, 0.972 V 10 MHz
sg13g2_nand2_1           single stage            0.004 fF 0.04  fast_1p32V_m40C A = 1, B = 0, 1.19 V           10 MHz
sg13g2_buf_1             multi-stage             0.000 fF 0.00  slow_1p08V_125C A = 1, 0.972 V                 10 MHz
sky130_fd_sc_hd__buf_8   multi-stage             0.068 fF 0.32  tt_n40C_1v80    A = 0, 1.62 V                  10 MHz
sky130_fd_sc_hd__a21oi_2 single stage            0.075 fF 0.91  tt_n40C_1v60    A1 = 0, A2 = 0, B1 = 0, 1.44 V 10 MHz
sky130_fd_sc_hd__ebufn_4 three-state, driver on  0.121 fF 0.63  tt_n40C_1v40    A = 1, TE_B = 0, 1.26 V        10 MHz
sky130_fd_sc_hd__ebufn_4 three-state, driver off 2.558 fF 0.61  tt_n40C_1v80    A = 1, TE_B = 1, 0.9 V         2.661 MHz
sky130_fd_sc_hd__inv_1   single stage            0.000 fF 0.00  tt_125C_1v40    A = 1, 0.14 V                  10 MHz
sky130_fd_sc_hd__nand2_1 single stage            0.005 fF 0.06  tt_125C_1v40    A = 0, B = 0, 0.14 V           10 MHz
======================== ======================= ======== ===== =============== ============================== =========

Two cells miss at tt_n40C_1v40 and are left out of that corner's Liberty by their ``present`` rows. a21oi_2 differs by 0.361 fF (4.35 times the bound) with A1 = 1, A2 = 0, B1 = 1 and Y at 0.7 V, compared at 1.778 MHz (5.009 against 4.648 fF), and nand2_1 by 0.361 fF (4.34 times) with A = 1, B = 0 and Y at 0.7 V, compared at 2.512 MHz (2.305 against 2.666 fF). In both the stack node follows Y through a device near its threshold, so the reading rests on a conductance of well under a microsiemens, which the current tables at a step of vdd/40 do not resolve at -40 C and 1.4 V. At the ss corners, which are left out whole, every cell passes at ss_100C_1v60 (worst a21oi_2 at 0.27 of the bound) and a21oi_2 misses at ss_n40C_1v40 by 0.115 fF (1.39 times, A1 = A2 = 1, B1 = 0 and Y at 0.7 V). Of the 1,320 points 34 were compared off 10 MHz, from 0.25 MHz (a21oi_2 with A1 = A2 = 1, B1 = 0 at half the supply at tt_025C_1v40) to 84 MHz (sg13g2_nor2_2 near a rail at typ_0p96V_125C).


Liberty index
=============

The tables are indexed by input slew and by the lumped capacitance outside the cell. Each arc starts from 7 geometric points per axis and is refined until the bilinear value at the centre of every table cell lies within half of signoff's bound of the solved value. The absolute floor of the bound matters where a delay is small.

=========================== ================================================================================
item                        value
=========================== ================================================================================
starting index              7 geometric points per axis
slew axis                   10 ps to 2.6 ns (IHP), 10 ps to 1.6 ns (sky130), 10 ps to 5 ns (buf_8)
load axis                   0.5 fF to the load at which the slower output transition at 10 ps reaches
                            1.3 ns (IHP) or 0.8 ns (sky130)
refinement bound            2.5% or 1 ps of the solved value, whichever is larger
tables refined              ``cell_rise``, ``rise_transition``, ``cell_fall``, ``fall_transition``
points per axis             at most 24
=========================== ================================================================================

The top load is found at the nominal corner from two batches of 25 loads, each solved with both input edges (a three-state arc with its one edge, and a disable arc with the edge of the enable arc of its state, because a held output has no load). The first spans 1 fF to 20 pF on a log scale, the second the interval in which the slower transition first passes the target, and the load is interpolated on log scales within the second. In each pass the refinement solves every grid point and every cell centre in one batch. For each cell that misses, it then solves the midpoints of the cell's edges along slew and along load in one more batch, and adds the midpoint on the axis whose edge misses more. When an axis would pass 24 points, the intervals with the worst centres are kept. The pass repeats until every centre is within the bound or no point can be added. Solved points are kept, so no point is solved twice for one arc at one corner.

The slew axes cover the kit's own tables, which end at 1.5 ns for the sky130 cells and at 2.5 ns for the IHP cells, except sky130_fd_sc_hd__buf_8, whose tables run to 5 ns.

The index of every side-state arc is refined once at the nominal corner by ``flatnetdrive index``, which writes ``lib/KIT/index.json``. Default groups have no index of their own. The file is generated and committed, and the build starts every corner's tables from it, the nominal corner's too. At each corner the refinement solves every grid point and every cell centre of the committed index in one pass and adds points only where that corner needs them, so a committed index that no longer fits the models costs time but never accuracy. A cell that the file lacks is refined at the nominal corner by the build itself, which says so in its log and report, and an arc that the file lacks stops the build. ``tests/test_index.py`` holds the committed file to every arc of every written cell. A table that reaches 24 points and still misses is written as it stands. The build report records the worst centre error of every arc as a share of the half bound, so such a table shows a share above 1.

The refined index has 13 or 14 slew points and 14 load points for sg13g2_inv_4, and 12 to 14 slew points and 11 to 13 load points for the arcs of sg13g2_nor2_2 and sg13g2_nand2_1 (build report of ``flatnetdrive build`` in ``.ci/run`` at commit 12798c7).


Liberty file
============

Each corner's library is written to ``build/lib/KIT/LIB_CORNER.lib`` (``flatnetdrive_sg13g2_CORNER.lib`` for IHP).

======================= ============================================================================
part                    content
======================= ============================================================================
first line              comment naming the generator, its version, the kit and the corner
header                  ``delay_model : table_lookup``, units, the corner's voltage and temperature, the thresholds copied from the kit's header
templates               one delay and one energy template per table shape
cell                    area from the ``SIZE`` of the cell's ``MACRO`` in the kit's LEF, ``cell_leakage_power`` and one ``leakage_power`` per input state
input pin               ``capacitance``, ``rise_capacitance``, ``fall_capacitance``, ``max_transition`` at the last slew point
output pin              ``function``, ``max_capacitance`` at the smallest last load point of its arcs, and for a three-state output ``three_state`` and the disabled ``capacitance``
``timing``              per arc, with ``when`` and ``sdf_cond`` for a side state, its ``timing_type``, and the four timing tables
``internal_power``      per arc, ``rise_power`` and ``fall_power``, none for a disable group
======================= ============================================================================

An input with several side states, such as B1 of a21oi_2 with (A1, A2) at (0, 0), (0, 1) and (1, 0), has one ``timing`` group per state with its ``when``, and a default group without ``when``, as the kits write them. For each output edge the default group takes the tables of one side state whole, with that state's own index: the state whose delay, as a share of the largest delay of the states, sums highest over a 3 x 3 probe of the slew and load ranges. Taking the slowest state point by point would make the transition tables jump where two states' delays cross (a21oi_2's B1 fall states lie within 0.1% of each other at large loads), and the refinement then ran to 24 x 24 points at four corners. The default group's rise tables and fall tables may therefore have different indices, and each table names its own. S of sg13g2_mux2_1 follows A1 up and A0 down, so its two ``timing`` groups are positive unate with ``when : "!A0 & A1"`` and negative unate with ``when : "A0 & !A1"``, and its default group is ``non_unate``. Its ``cell_rise`` comes from S rising in one state or S falling in the other. Pin capacitances are the means over the side-state arcs only.

A cell that signoff/pending names at a corner as ``KIT:liberty:CELL/CORNER/present`` is left out of that corner's Liberty, and a row ``KIT:liberty:CORNER/present`` leaves out the whole corner. The cell and corner fields may hold ``*``. Leaving a cell out is therefore a committed row with its reason. A row without a reason stops the build with the file and line.

Leaving a cell out removes it from the written Liberty only. The build characterises every requested cell at every requested corner, checks its operating point and saves its model, so that every check that judges a model can measure a left-out cell and its pending row can carry a figure of the current commit. Only the Liberty tables of the written cells are solved. A corner whose cells are all left out (the two sky130 ss corners) gets no Liberty file, and one left by an earlier build is removed. The build log and ``build/reports/build_KIT.json`` list, for each corner, the cells characterised, the cells written and the pending row of each cell left out. ``--write CELL`` writes a cell into the Liberty of every built corner whatever signoff/pending says, because a fault tests tables and not admission: the fault build of ``pullup_pulldown_swap`` writes sky130_fd_sc_hd__a21oi_2 and that of ``driver_length_doubled`` writes sg13g2_mux2_1. A name outside the kit's cells, or outside the cells of the build, stops the build. ``flatnetdrive index`` refines every cell, left out or not.

``flatnetdrive pending`` fails on a row of the project's own keys (``flatnetdrive:...``) that carries an output-capacitance miss, that is a key part starting with ``output-cap`` or ``outcap`` or a reason citing ``flatnetdrive outcap``. The output-capacitance check is a gate, so a cell that misses it is left out at that corner under ``KIT:liberty:CELL/CORNER/present`` with the same figure, which passes.


ngspice runs and the cache
==========================

Decks are rendered from templates in ``flatnetdrive/decks/`` with ``string.Template``. Each deck begins with its title line and a comment that names the ngspice version, the version of the output parser and the sha256 of every model, OSDI and netlist file it loads, so that the deck text changes whenever any of them does. The cache key is the sha256 of the deck text, in which every path inside the project counts from the project's root, so that a copy of the project (a fault run) finds the runs of its unchanged netlists. The header's digests still tell files of different content apart. The parsed results and the last lines of the log are stored under ``build/cache/`` and written to a temporary name before they are renamed into place.

Every worker process has its own run folder for each kit (``build/run/KIT/wPID/``) and every run a folder of its own below it. The IHP OSDI libraries are loaded by lines in the deck, never from a ``.spiceinit``, because a stray ``.spiceinit`` of the other kit makes every sky130 run fail. The sky130 settings are written to the ``.spiceinit`` of the run's own folder just before ngspice starts, an existing one is removed first, and their text is hashed with the deck's. ngspice runs with one thread. The output files of a run are deleted before ngspice starts, so a file left by an earlier failed run is never read. A run fails, and is not cached, on a non-zero exit, an error line in the log, an aborted analysis, a missing output file or a NaN, and the error names the deck and the log.

A run has no time-out. Its limits are counts, namely the iteration limits of the deck (``itl1`` and ``itl2``) and the solver's limit on step attempts.

The build runs one process per corner for the sessions and one for the Liberty tables, with as many workers as ``--jobs``, in one pool. When the committed index holds every cell, a corner's tables are queued as soon as its sessions end, so no worker waits for the last corner's sessions. A cell that the index lacks is refined at the nominal corner after all sessions, one process per cell, and every corner's tables follow. numpy's BLAS keeps to one thread in every process, because the workers already fill the cores.

A session's runs are cached like any other run. A cell whose netlist changes gets a new cell-state run, and new segment runs only where its branches changed. The other cells' runs keep their text and are taken from the cache, as a test that lengthens one device of sg13g2_nand2_1 shows by the decks it asks for.


Transistor-level edges
======================

The module ``transient`` runs the edges of an arc on the whole extracted cell in ngspice, one instance per case, under the same straight input ramp (starting at 20 ps) and a lumped load. The side inputs are held at the arc's side state. The deck uses ``reltol=1e-5``, ``abstol=1e-14``, ``method=gear`` and a fixed step limit of 1 ps. Each case gives the delay, the output transition, the input charge and the supply charge beyond the initial supply current. The tests compare the model with these runs, and one test checks that the 1 ps limit gives the output transition within 1% of a run with 0.2 ps steps.


Build report
============

``flatnetdrive build`` writes ``build/reports/build_KIT.json`` with the time of each corner's sessions, of the nominal refinement and of each corner's Liberty tables, the total time, the cells written at each corner, and for every arc its index size and worst centre share. The times are wall-clock times measured inside each worker.


Run times
=========

The solver's compiled kernel was timed against the numpy solver it replaced by ``taskset -c N flatnetdrive benchmark --kit KIT --corner C``, at commit 88c198c before and at commit 11463e0 after, each benchmark on a core of its own while other builds and a ``.ci/run`` used the remaining cores, so the session times read high and vary by up to 30% with the load. The sessions run the same decks before and after (the 16 sky130 decks of both benchmarks are the same files but for the worktree's path). The lumped-load case is each cell's first combinational arc solved over its committed index with both edges in one batch, after a first solve has loaded the kernel; the figures before come from the same solve at commit 88c198c.

===================================== ============== ============== ============== ==============
step                                  IHP before     IHP after      sky130 before  sky130 after
===================================== ============== ============== ============== ==============
sessions of the corner, uncached      89.9 s         102.4 s        125.1 s        162.7 s
nominal index                         113.5 s        15.3 s         119.5 s        12.5 s
Liberty tables of the corner          57.8 s         9.8 s          56.0 s         9.0 s
kernel compiled in a fresh process                   42.9 s                        46.2 s
kernel loaded in a fresh process                     1.50 s                        1.25 s
lumped-load case, inverter            2.92 ms        0.32 ms        2.56 ms        0.31 ms
lumped-load case, mean of the cells   7.65 ms        0.85 ms        8.06 ms        0.79 ms
lumped-load case, slowest cell        25.74 ms       2.94 ms        19.00 ms       1.65 ms
===================================== ============== ============== ============== ==============

The slowest cells are sg13g2_mux2_1 (three stages, four floating branches on three-axis tables) and, before, ebufn_4 and, after, a21oi_2. The Liberty tables of a corner with the kernel's load take 11.3 s (IHP) and 10.2 s (sky130) against the architecture's 8 s, and a lumped-load case meets the 0.5 ms of the architecture on the inverters only. Both misses stand in signoff/pending. Of a solve, about three table evaluations are made per accepted step (2.8 for sg13g2_inv_4, 3.2 for sg13g2_mux2_1, 3.5 for a21oi_2), and about a quarter of the attempted steps are rejected. A three-axis table of 13 quantities takes about 0.85 us per point on this host, and the memory of such a table (26 MB on the 57-point grid) makes its points slower when the trajectory crosses many cells. The Liberty tables of the corner written by both solvers are the same file, byte for byte, at both nominal corners.

No change of the sessions was taken for the characterisation row. Single runs of the sky130 decks of tt_025C_1v80 (the build's own decks, each on a core of its own) show where its session goes. The charge deck took 78.7 s: reading and expanding its netlist of 1,221 device instances 8.5 s (subcircuit and parameter expansion alone 4.5 s), the DC line under the ramps 25 s (113 points at 6.6 Newton iterations each) and the ramp transient about 44 s. The current sweep took 72.2 s, the stage summary 14 s and the crossing run 5 s. A vntol of 1e-6 instead of 1e-9 left the current sweep at 71.0 s and the charge deck at 78.2 s, and a reltol of 1e-4 or an abstol of 1e-9 left the DC line at 746 and 708 iterations against 749, so the iterations are not set by those tolerances, and no tolerance was loosened.

``flatnetdrive benchmark`` runs in one process. The figures below were printed by ``taskset -c N flatnetdrive benchmark --kit KIT --corner C``, each on a core of its own, for IHP at commit 875759b while other jobs ran on the remaining cores, and for sky130 at commit f57c4c0 on a quiet machine. The nominal index is timed as ``flatnetdrive index`` refines it, and the Liberty tables of a corner are timed from that index in one pass, as the build makes them.

=================================== ============== ==============
step                                typ_1p20V_25C  tt_025C_1v80
=================================== ============== ==============
cells                               5              5
sessions of the corner, uncached    74.6 s         95.4 s
segments, distinct branch tables    24, 24         24, 23
nominal index                       91.4 s         88.5 s
Liberty tables of the corner        41.1 s         44.0 s
=================================== ============== ==============

Before ebufn_4 was written the sky130 column read 65.2 s, 16 and 17, 79.1 s and 32.0 s for four cells (commit 875759b).

The charge ramps of "Charge tables" were timed against those before them by running the benchmarks of commit 63fdad6 and of commit 79e932e for both kits at the same time, four processes each on a core of its own. The sessions of a corner took 79.1 s before and 86.3 s after at typ_1p20V_25C, and 130.6 s before and 136.9 s after at tt_025C_1v80, about 9% and 5% more for the held gate values and the crossing run. The nominal index took 103.3 and 109.9 s and 114.5 and 102.5 s, and the Liberty tables 45.3 and 48.7 s and 44.0 and 48.4 s.

The IHP sessions are those of sg13g2_inv_4 (2.8 s), sg13g2_nor2_2 (11.5 s), sg13g2_mux2_1 (48.3 s), sg13g2_nand2_1 (8.2 s) and sg13g2_buf_1 (2.1 s). mux2_1's session takes 3.4 s for the cell states, 1.1 s for the leakage, 6.0 s for the stage summaries, 20.9 s for the current sweeps and 16.1 s for the charge ramps. Four of its twelve branches float, and each of them takes 57 copies in the current sweep and 147 in the charge ramps. The sky130 session holds all cells of the corner and five model loads. Both kits' sessions lie within the architecture's 120 s for five cells. Of the Liberty tables mux2_1 takes 27.6 s at typ_1p20V_25C (six side-state arcs through three stages) and a21oi_2 20.1 s at tt_025C_1v80 (five side-state arcs over four states, commit 875759b), each timed alone on one core. The Liberty figures of both kits are more than the architecture's 30 s, and each stands in signoff/pending. Taking a default group's tables from its slowest state brought them down from 54.5 s and 34.3 s.

The other IHP corners were timed the same way at commit 3a80469, four at a time on four cores while ``.ci/run`` ran on two others, so they read high against the figures above.

=============== ================ ============= =========
corner          sessions         of which mux  Liberty
=============== ================ ============= =========
typ_1p20V_m40C  97.6 s           61.8 s        50.1 s
typ_1p20V_125C  88.0 s           61.0 s        30.7 s
typ_1p08V_m40C  80.8 s           49.3 s        52.9 s
typ_1p08V_25C   86.9 s           53.4 s        46.2 s
typ_1p08V_125C  88.0 s           59.4 s        31.6 s
typ_0p96V_m40C  75.2 s           46.5 s        55.0 s
typ_0p96V_25C   84.2 s           54.6 s        59.0 s
typ_0p96V_125C  78.2 s           51.0 s        35.5 s
slow_1p08V_125C 81.2 s           56.3 s        48.9 s
fast_1p32V_m40C 88.0 s           58.2 s        37.6 s
=============== ================ ============= =========

Every corner measures 24 distinct branch tables for 24 segments. Starting the states from the operating point adds no run and no solve.

A floating branch costs most. sg13g2_nor2_2's session measures its two-finger floating pull-up branch by 57 copies over a 57 x 57 sweep and 147 charge copies, and sg13g2_nand2_1's its one-finger floating pull-down branch the same way, while a rail branch takes one copy and 14.

In ``.ci/run`` on a fresh clone at commit 251f448 with an empty HOME under ``taskset -c 0,1``, the whole job took 34 min 50 s (34 min 25 s at commit bf8a827, before ebufn_4 was written), against the architecture's 55 min.

.. list-table::
   :header-rows: 1
   :widths: 40 16 44

   * - step
     - time
     - detail
   * - Python environment, pending list
     - 59 s
     -
   * - build, 2 workers, empty run cache
     - 21 min 52 s
     - IHP 680 s, sky130 630 s (sessions 88 to 108 s, Liberty 34 to 48 s per corner, five cells)
   * - pytest, 647 tests
     - 5 min 11 s
     -
   * - ``signoff run signoff/ihp-sg13g2.toml``
     - 3 min 31 s
     - the fault build and its checks 128 s
   * - ``signoff run signoff/sky130hd.toml``
     - 3 min 18 s
     - the disable bench 53 s, the fault build and its checks 106 s

At commit bf8a827 the build took 19 min 42 s (IHP 676 s, sky130 505 s with sessions of 62 to 82 s and Liberty of 30 to 47 s per corner for four cells). ebufn_4 added about 25 s to each sky130 session and about 3 s to each corner's tables in the job, so the build lies at the architecture's 22 min. In the next fresh-clone runs the build took 22 min 15 s at commit 4a05cac (IHP 629 s, sky130 706 s with sessions of 92 to 118 s) and 24 min 47 s at commit 634c4a4 (IHP 636 s, sky130 850 s with sessions of 106 to 140 s), where the tests took 6 min 44 s and the two signoff runs 10 min 2 s with the same work, so that run found the host 25 to 30% slower. The build and signoff rows were exceeded in two of the three runs and the test row in one, and each stands in signoff/pending with its figures.

At commit 3a80469, before the build queued each corner's tables as its sessions ended and before twin branches shared their current sweeps, the build took 24 min 44 s in the same job (IHP 955 s, sky130 528 s), against the architecture's 22 min, while a pytest run used two other cores for about eight minutes. The tests took 6 min 12 s there, over the architecture's 6 min. With the S-arc transients of ``tests/test_select_arcs.py`` run two at a time, the same tests took 5 min 38 s on that build under ``taskset -c 0,1``, with the run cache cut back to the build's own runs.

The build does not refine the nominal index, which the committed ``lib/KIT/index.json`` holds, and both fault builds start from it too. In the runs above the two sky130 corners left out whole took no time.

In the same job at commit 6323bdf, with every cell characterised at every corner and the output-capacitance check at every corner, the whole job took 53 min 25 s, against the architecture's 46 min.

=================================== ============== ==================================================
step                                time           detail
=================================== ============== ==================================================
Python environment                  47 s
build, 2 workers, empty run cache   29 min 53 s    IHP 766 s, sky130 1025 s (sessions 132 to 157 s,
                                                   the two ss corners 140 and 132 s without tables)
``flatnetdrive outcap``             3 min 37 s     22 corners
pytest, 797 tests                   10 min 22 s
``signoff run`` IHP                 4 min 51 s     the fault build and its checks 179 s
``signoff run`` sky130              3 min 55 s     the disable bench 45 s, the fault build 132 s
=================================== ============== ==================================================

The tests of that run still ran the output-capacitance check at every corner a second time. They now read the report that the command writes before them.

With the compiled solver, at commit 11463e0 in the same job, the whole job took 45 min 20 s, against the architecture's 46 min, while single ngspice runs and benchmarks used other cores of the host for part of it.

=================================== ============== ==================================================
step                                time           detail
=================================== ============== ==================================================
Python environment, pending list    1 min 27 s     numba installed from PyPI
build, 2 workers, empty run cache   27 min 9 s     IHP 673 s, sky130 953 s (sessions 153 to 184 s,
                                                   Liberty 2.0 to 9.6 s a sky130 corner and 9.6 to
                                                   10.1 s an IHP corner), the kernel compiled in 42.0 s
``flatnetdrive outcap``             2 min 17 s     22 corners
pytest, 853 tests                   6 min 51 s
``signoff run`` IHP                 4 min 18 s     the fault build and its checks 141 s
``signoff run`` sky130              3 min 18 s     the fault build and its checks 92 s
=================================== ============== ==================================================

The fault builds load the kernel from the cache that the build compiled, because the cache is named by the kernel's source and not by its folder.


Results
=======

The charge tables changed after these figures were taken (see "Charge tables"). On the build at 912773c ``signoff run signoff/ihp-sg13g2.toml`` passes all 1655 items of its arcs check, the worst again being sg13g2_mux2_1's default S rise delay at typ_0p96V_125C (798.5 ps against 809.9 to 833.3 ps in ngspice at 1815 ps and 73.21 fF), and ``signoff run signoff/sky130hd.toml`` passes every item of its arcs check but the four leakage states of its ``tool:`` rows, at the nine tt corners less a21oi_2 and nand2_1 at tt_n40C_1v40. The tables below were not taken again for that build.

The figures below are from ``signoff run signoff/ihp-sg13g2.toml`` and ``signoff run signoff/sky130hd.toml`` in ``.ci/run`` on a fresh clone at commit 251f448, on the build of every corner. The IHP verdict is ``SIGNOFF PASS`` and the sky130 verdict ``SIGNOFF OPEN``. The checks logic, liberty, reference, rebuilt, spec and faults pass for both kits (IHP has no spec rows), and arcs for IHP. All 1655 items of the IHP arcs check pass, and 1121 of the 1134 sky130 items. The other 13 are leakage states at which signoff's own run reads its gmin floor (see "Present limits"), and every delay, slew, capacitance and energy item passes, those of ebufn_4 included.

The table gives the worst ratio of the timing error to signoff's bound, max(5% of ngspice, 2 ps), for every cell and corner, over the grid and between-grid items of the arcs check. For a default arc the delay error is taken against its slowest side state, as signoff judges it, and a slew error counts only outside the range of the side states' slews. The IHP figures equal those of commit 3a80469 except for sg13g2_mux2_1, whose A0 and A1 arcs now solve sb with the select inverter. Its figures at 3a80469 follow in parentheses where they differ.

=============== ===== ===== ============= ======= ======
corner          buf_1 inv_4 mux2_1        nand2_1 nor2_2
=============== ===== ===== ============= ======= ======
typ_1p20V_m40C  0.160 0.242 0.471 (0.470) 0.498   0.445
typ_1p20V_25C   0.237 0.153 0.582         0.294   0.321
typ_1p20V_125C  0.251 0.283 0.454         0.335   0.352
typ_1p08V_m40C  0.124 0.326 0.460 (0.452) 0.345   0.201
typ_1p08V_25C   0.219 0.167 0.414 (0.412) 0.265   0.289
typ_1p08V_125C  0.207 0.127 0.455 (0.454) 0.242   0.279
typ_0p96V_m40C  0.259 0.051 0.362         0.210   0.342
typ_0p96V_25C   0.215 0.235 0.330         0.263   0.252
typ_0p96V_125C  0.146 0.501 0.837         0.053   0.451
slow_1p08V_125C 0.163 0.048 0.535 (0.439) 0.246   0.189
fast_1p32V_m40C 0.220 0.179 0.576         0.165   0.295
=============== ===== ===== ============= ======= ======

=============== ======= ===== ======= ===== =======
corner          a21oi_2 buf_8 ebufn_4 inv_1 nand2_1
=============== ======= ===== ======= ===== =======
tt_n40C_1v80    0.695   0.197 0.509   0.219 0.292
tt_025C_1v80    0.506   0.381 0.454   0.330 0.298
tt_125C_1v80    0.308   0.227 0.386   0.237 0.218
tt_n40C_1v60    0.295   0.212 0.239   0.256 0.270
tt_025C_1v60    0.345   0.170 0.180   0.116 0.348
tt_125C_1v60    0.306   0.336 0.295   0.114 0.160
tt_n40C_1v40    0.388   0.109 0.227   0.137 0.135
tt_025C_1v40    0.284   0.275 0.356   0.115 0.311
tt_125C_1v40    0.355   0.182 0.402   0.074 0.217
=============== ======= ===== ======= ===== =======

The worst IHP item is sg13g2_mux2_1's default S rise delay at typ_0p96V_125C, slew 1815 ps and load 73.39 fF, between grid points, where the table gives 799.1 ps and ngspice 810.6 to 834 ps over the two data states. The default group takes its rise tables from one data state, and there the other is slower (see "Liberty file"). The worst of the other IHP cells is sg13g2_inv_4's ``cell_rise`` at typ_0p96V_125C, slew 1422 ps and load 4.356 fF, between grid points, where the table gives 116.3 ps and ngspice 119.3 ps. sg13g2_buf_1's worst is its fall delay at typ_0p96V_m40C, 503 ps against 509.6 ps at 1422 ps and 2.891 fF. The worst sky130 item is a21oi_2's B1 fall delay with A1 = 1 and A2 = 0 at tt_n40C_1v80, 39.12 ps against 40.53 ps at 1486 ps and 3.46 fF, between grid points. ebufn_4's worst is its A rise or fall at tt_n40C_1v80 (0.509), and its TE_B enable's worst the rise delay at tt_125C_1v40, 342.1 ps against 349.2 ps at 915 ps and 5.873 fF, between grid points. Its column was taken after ``flatnetdrive index --kit sky130hd`` had refined ebufn_4's arcs again on its final model (``signoff run signoff/sky130hd.toml`` at commit 7f811bb). At commit 251f448, on the index refined before the enable start and the data inverter were settled, it read 0.534 at tt_n40C_1v60 and 0.626 at tt_125C_1v40. The figures of the four sky130 cells written before moved by up to 0.12 from those of commit 3a80469 (nand2_1 at tt_n40C_1v80 from 0.173 to 0.292), because their charge tables follow the order of the session's ramp deck, which ebufn_4 changed (see signoff/pending). At tt_n40C_1v40 a21oi_2's A1 rise, which missed by 9.8% at b040166, gives 163.8 ps against 164.8 ps at 23.3 ps and 0.5 fF, and its A2 rise 231.2 ps against 232.7 ps at 54.29 ps and 0.5 fF. buf_8's worst is its rise delay at tt_025C_1v80, between the slew points 3.39 and 4.19 ns, 109 ps against 111.2 ps at 3791 ps and 1.065 fF, where ``cell_rise`` falls steeply with slew.

For sg13g2_mux2_1 the table below gives the worst ratio per arc. The arcs without a side state are the default groups.

=============== ======= ======= ======= ======= ======= ======= ======= ======= =======
corner          A0      A0,A1=0 A0,A1=1 A1      A1,A0=0 A1,A0=1 S       S,A0=0  S,A0=1
=============== ======= ======= ======= ======= ======= ======= ======= ======= =======
typ_1p20V_m40C  0.274   0.274   0.062   0.185   0.226   0.471   0.370   0.197   0.118
typ_1p20V_25C   0.582   0.330   0.142   0.334   0.250   0.263   0.232   0.447   0.474
typ_1p20V_125C  0.120   0.194   0.366   0.141   0.320   0.259   0.454   0.237   0.310
typ_1p08V_m40C  0.460   0.176   0.258   0.249   0.095   0.167   0.312   0.226   0.179
typ_1p08V_25C   0.414   0.336   0.230   0.211   0.138   0.149   0.289   0.225   0.303
typ_1p08V_125C  0.455   0.225   0.162   0.203   0.180   0.236   0.287   0.246   0.391
typ_0p96V_m40C  0.138   0.211   0.070   0.250   0.245   0.216   0.236   0.337   0.362
typ_0p96V_25C   0.095   0.164   0.058   0.330   0.229   0.081   0.122   0.112   0.195
typ_0p96V_125C  0.166   0.437   0.238   0.271   0.447   0.205   0.837   0.160   0.306
slow_1p08V_125C 0.535   0.449   0.240   0.267   0.096   0.025   0.395   0.276   0.101
fast_1p32V_m40C 0.576   0.209   0.343   0.284   0.184   0.197   0.236   0.143   0.410
=============== ======= ======= ======= ======= ======= ======= ======= ======= =======

A column names the related pin and the side state that it shows. The A0 arcs also hold S = 0 and the A1 arcs S = 1, and the S arcs with A0 = 0 hold A1 = 1 and those with A0 = 1 hold A1 = 0.

The pin capacitance, leakage and energy items pass within signoff's factor of 1.35, except for the sky130 leakage states listed in signoff/pending. At typ_1p20V_25C sg13g2_buf_1's pin capacitance is 2.634 fF against 2.637 fF of charge over swing in ngspice, its leakage 96.96 pW against 96.96 pW, and its energy from A 11.31 fJ against 11.41 fJ (slew 10 ps, load 0.5 fF). At tt_025C_1v80 sky130_fd_sc_hd__buf_8's pin capacitance is 7.17 fF against 7.34 fF and its energy 104.1 fJ against 110.3 fJ, 5.6% low. ebufn_4's TE_B capacitance is 6.936 fF against 7.019 to 7.048 fF, and its energy from A 55.58 fJ against 57 fJ. signoff does not compare Z's capacitance, which ``tests/test_three_state.py`` compares with an AC analysis (see "Three-state cell"). The switching energy from A of sg13g2_nor2_2 is 11.35 fJ against 11.65 fJ and from B of sg13g2_nand2_1 5.762 fJ against 5.914 fJ. The pin capacitances of the two-input cells lie at the top of signoff's range of charge over swing over the side states (sg13g2_nor2_2 A 5.68 fF against 4.305 to 5.8 fF), because the Liberty value is taken on the arc's own side state. The written sky130 leakage is the cell's and no longer the gmin floor. a21oi_2's mean leakage at tt_025C_1v80 is 3.007 pW (14.94 pW at 1168521).

The reference check compares the written tables with the kit's shipped Liberty at the corners that the kit ships, and its limit is a median error of 10%.

=============== ============
corner          median error
=============== ============
typ_1p20V_25C   4.13%
slow_1p08V_125C 3.56%
fast_1p32V_m40C 4.42%
tt_025C_1v80    6.63%
=============== ============

At ss_100C_1v60 and ss_n40C_1v40, which are left out, ``signoff run signoff/sky130hd.toml --only reference,arcs`` on the build at 912773c, with both corners written for the run and given to the configuration, gave 14.77% and 14.49%, with buf_8 furthest at ss_100C_1v60 (20.9%) and inv_1 at ss_n40C_1v40 (21.8%). Every timing item at the two corners passed, and three leakage states at ss_n40C_1v40 failed as the ``tool:`` rows do. At commit b040166 the same run gave 14.64% and 14.49%, buf_8 lay furthest at ss_100C_1v60 (20.2%) and inv_1 at ss_n40C_1v40 (21.7%), and nand2_1 gave 9.9% and 15.3%. In that run every arc item at the two corners passed except a21oi_2's A2 rise between grid points at ss_n40C_1v40 (589.3 ps against 558.8 ps, +5.4%), so the models agree with signoff's own ngspice runs with the kit's ss models, and the kit's ss tables lie about 15% from both. The IHP medians were 5.07%, 4.51% and 5.09% at commit af86a43, before mux2_1 was written, and its entries lie closer to the kit's tables than the other cells' (sg13g2_inv_4 lies furthest at every compared corner, at 7.1 to 8.54%). In ``.ci/run`` at commit 251f448 signoff's fault runs caught the swapped a21oi_2 at tt_025C_1v80 on its A1 fall delay (A1 rising, Y falling), 272.4 ps in the patched table against 133.9 ps in ngspice at 294.7 ps and 9.981 fF, and the lengthened output pull-up of mux2_1 at typ_1p20V_25C on its A0 rise delay with A1 = 0 and S = 0, 191.6 ps against 162.2 ps at 284.3 ps and 1.468 fF.


Yosys mapping
=============

``tests/test_yosys_map.py`` maps ``tests/cases/map_design.v`` (a 4-bit adder, a parity tree and a select) with every written library at every corner: ``synth -flatten``, then ``abc -liberty`` with the library, and ``write_verilog``. OpenSTA then reads the library and the mapped netlist with ``sta/read_mapped.tcl``, and any warning or error fails the case. Every written library maps, twenty in all (eleven IHP corners and the nine written sky130 corners). Before the buffers were written ABC stopped in ``&nf`` on every library and Yosys reported "ABC failed with status B", after ABC had warned that the library had no buffer gate. A corner that signoff/pending leaves out whole has no library to map. It is listed by name in a case of its own (``test_left_out_corner_is_listed``), which asserts that every cell there is left out by a row with a reason, prints that row and its reason, and fails if the build wrote a Liberty file for the corner. A mapped corner that leaves out some cells prints those cells with their rows.


Present limits
==============

The two kit-shipped sky130 ss corners miss signoff's reference median, so they are left out with their figures. Once the sky130 configuration holds a ``[[spec]]`` row, signoff passes a corner without lib and asks to remove those two rows, which its models page asks for and the build reads, so their reasons start with ``tool:``. sky130_fd_sc_hd__a21oi_2 and sky130_fd_sc_hd__nand2_1 miss the output-capacitance bound at tt_n40C_1v40, where a stack node follows the output through a device near its threshold, and are left out of that corner's Liberty with their figures (see "Output capacitance"). They are characterised and measured there like every other cell. At the common gmin of 1e-20 four sky130 leakage states at -40 C still differ from signoff's leakage run by more than its factor, whose deck puts ``abstol=1e-9`` and ``vntol=1e-5`` after the project's options (nand2_1 with both inputs low at tt_n40C_1v80: 0.000128 pW in signoff against 2.522e-05 pW written), and those states stand in signoff/pending with reasons that start with ``tool:``. The sessions and the Liberty tables of one corner take longer than the architecture's 75 s and 8 s on one core for both kits (sg13g2_mux2_1 and sky130_fd_sc_hd__a21oi_2 take most of the tables), and those figures stand in signoff/pending. The pull-resistor measure of ebufn_4's disable delay is printed as a figure of ngspice alone until the solver takes a linear load (see "Three-state cell"), and the stage summary runs at gmin 1e-12 instead of the project's gmin (see "Characterisation sessions"). All of these stand in signoff/pending.
