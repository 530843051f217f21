=============
Design review
=============

Each finding of "Design review of the architecture" is a fault of the plan shown by a failing case. The table below gives every finding with its severity, the fix as it is built or planned, and the test or run that covers it. A fix that belongs to a later step of the work is marked "not built yet" with the issue or step that carries it. Segments with stack nodes are issue 8, the sky130 single-stage cells with the pull-up and pull-down swap fault issue 4, the two-stage buffers issue 9, sg13g2_mux2_1 with the length fault issue 10, the three-state ebufn_4 issue 11, the start states, the error budget and the leakage at the bottom of the supply range issue 16, and the one gmin of the project and signoff with the disable bench's pulled figure issue 24. Wires, their reduction, the driver-and-wire bench and the cell subcircuits are later steps of the architecture ("Order of work", steps 6 to 8) with no issue yet.

The runs named below are the tests in ``tests/`` and the checks of ``signoff run signoff/ihp-sg13g2.toml`` and ``signoff run signoff/sky130hd.toml`` (logic, liberty, arcs, reference and faults), which judge sg13g2_inv_4, sg13g2_nor2_2, sg13g2_mux2_1, sg13g2_nand2_1 and sg13g2_buf_1 at all eleven IHP corners and sky130_fd_sc_hd__buf_8, a21oi_2, inv_1 and nand2_1 at the sky130 corners where they are written. The figures of the signoff run and the run times are given in "Characterisation method".


Findings
========

.. list-table::
   :header-rows: 1
   :widths: 5 19 22 7 25 22

   * - id
     - finding
     - failing case
     - severity
     - fix as built or planned
     - test or run
   * - R1
     - Swapping I_pu and I_pd made the model unstable, so the fault crashed the build instead of failing on a value.
     - The output current becomes -I_out. a21oi_2's A1 rise drives Y past the table edge and never crosses 0.9 V, and signoff counts a failed fault build as no catch.
     - serious
     - Built. Every branch table is held in its network's rail-referenced coordinates (a pull-up coordinate is vdd - V), so a branch given the other network's tables still switches, with the other strength. Every model is checked against an ngspice operating point at vin = vdd, vout = vdd/2, with its stack nodes solved from the segment tables, after characterisation and again from the stored tables before its Liberty is written, and the build stops above 1%.
     - In ``tests/test_model_swapped.py`` sg13g2_inv_4 with each branch given the other network's tables still switches. Its delays at 10 ps and 100 fF move from 66.84 to 82.08 ps (input rise) and from 82.08 to 66.84 ps (input fall), and its operating-point error rises from 3.1e-9 to 23.6% against the limit of 1%. In ``tests/test_model_operating_point.py`` the model gives -1013.074 uA and ngspice -1013.074 uA at vin = vdd, vout = vdd/2, and an ngspice point one table step away differs from the model by more than 1%, so the check resolves a shift of one step. The ``[[fault]]`` pullup-pulldown-swap in ``signoff/sky130hd.toml`` gives each a21oi_2 branch the per-finger current of the other network's devices on the same input and builds tt_025C_1v80 from the run cache. signoff catches it on arcs (A1 to Y fall 302.8 ps against 151.3 ps in ngspice at 294.7 ps and 13.9 fF). In ``tests/test_fault_swap.py`` the patched model still switches every a21oi_2 arc, moves each delay by more than 15% (cell_fall x2.0 to x6.9, cell_rise x0.05 to x0.50 over 4 x 4 points), misses the operating-point check by more than 50%, and its drive currents at half the supply match ngspice runs of each network rebuilt from the other device type in mirrored voltages within 2%.
   * - R2
     - OpenSTA reports no net resistance, so a SPEF read-back of total R and C cannot see kilo-ohms written as ohms.
     - 2 mm met1 net with R divided by 1000. ``report_net`` gives 0.1712 pF both ways, and only the ungated dcalc moves (0.200 to 0.282 ns).
     - serious
     - Planned. OpenSTA's driver pi model (``sta::find_pi_elmore``, matched by role) and each sink's Elmore wire delay are read back and held within 0.5% of the tree.
     - Not built yet (a later issue).
   * - R3
     - ebufn_4's disable arc never crosses a threshold, a floating Z reads as a level that moves with temperature, and signoff does not simulate disable arcs.
     - TE_B rises with A = 1 and Z stays at 1.8 V on a lumped load. At 1.40 V with TE_B high, Z floats at 75% of the supply at 25 C and at 97% at 125 C.
     - serious
     - Built. High impedance is found by forcing every output to 0.3 and 0.7 of the supply at each input vector, with a bound of 1% of the drive current. The disable delay runs to the current into Z, held at half the supply, falling to 10% of its enabled value, and enable arcs start with Z at the opposite rail (see "Three-state cell" in "Characterisation method"). The own disable bench runs ebufn_4 in ngspice at one point of every written corner both with Z held and with Z pulled by 10 kOhm to the opposite rail. The held measure gates, and the pulled one is printed and listed (T1 below).
     - ``tests/test_three_state.py`` (the function finder at tt_025C_1v40 and tt_125C_1v40, where a disabled Z with A = 1 floats at 75% and above 90% of the supply; the disable criterion; the enable start). The bench ``disable`` in ``signoff/sky130hd.toml`` at every written sky130 corner, and signoff logic and arcs on ebufn_4.
   * - R4
     - The lowest switching supply was set by the simulation's stop time, and a DC check 5 mV below cannot see an error.
     - mux2_1 S arc at -40 C gives 2.6 ns at 0.60 V, 156 ns at 0.40 V and 64 us at 0.20 V, while the DC swing holds down to 0.10 V.
     - serious
     - Planned. A budget of 100 times the nominal delay, the DC limit reported beside it, checks 5 mV above and below under the same criterion, and one ngspice session per bisection.
     - Not built yet (a later issue).
   * - R5
     - A cell that misses a bench could not be left out within one CI run, and benches at three corners left eight corners per kit with no admission.
     - buf_8 scores 1.3 at tt_n40C_1v40. It is already in that Liberty when the bench runs, the gated row fails, and it may not be pending.
     - serious
     - Built. Membership is a committed input, and the build leaves out each cell listed in signoff/pending as ``KIT:liberty:CELL/CORNER/present``. ``flatnetdrive pending`` refuses a pending list that holds an accuracy-gate row. Planned are benches at every corner, the gate as the worst over written cells, and per-cell figures under stretch rows.
     - ``tests/test_pending.py`` covers which rows leave which cells out, ``tests/test_model_pending_build.py`` a build under such a row, which characterises the cell and leaves it out of the Liberty only, ``--write``, and a row without a reason, which stops the build. ``tests/test_gates.py`` covers the accuracy-gate check of the pending list. In signoff liberty the ``present`` items of a21oi_2 and nand2_1 at tt_n40C_1v40 stand under their pending rows. The benches and their stretch rows are not built yet (a later issue).
   * - R6
     - The pi model's driver-pin waveform on a resistance-shielded net exceeds the bound before any model error.
     - Linear 900 Ohm driver, 5 mm met1, 200 fF far load. The driver-pin delay goes from 55.0 to 76.4 ps (+39%), while the far end stays within 0.2%.
     - serious
     - Planned. The bound is held at the sinks, found by driving the full tree with the pi-derived driver waveform, and the driver-pin error is reported.
     - Not built yet (a later issue).
   * - R7
     - Liberty refinement to 1% at midpoints cost about 190,000 solves, and a relative rule cannot settle where cell_rise passes through zero.
     - buf_8 cell_rise on the kit's 7-point slew index misses by 21% between the last points, and needs 21 slew points. cell_rise goes from +38.9 to -28.0 ps between 3.86 and 5 ns.
     - serious
     - Built. The index is refined to half of signoff's bound (2.5% or 1 ps) at table cell centres, once per arc at the nominal corner by ``flatnetdrive index`` into the committed ``lib/KIT/index.json``, and then checked and extended at every corner, with at most 24 points per axis and the solver batched over the table. buf_8's slew axis runs to 5 ns, as the kit's does.
     - ``tests/test_refine.py``. signoff arcs at one grid point and one point between grid points of every table at every corner. In ``tests/test_buffer.py`` buf_8's ``cell_rise`` at tt_025C_1v80 in the last slew interval (4.19 to 5 ns) lies within the half bound of the solved value at the centres of its three lightest-load cells and within 2.3 ps of ngspice at the lightest (68.81 ps against 71.10 ps). In the project's runs buf_8's ``cell_rise`` falls to 45.1 ps at 5 ns and 0.5 fF and does not pass through zero at any corner (ngspice on the extracted netlist gives 48.95 ps at 5 ns and 1 fF), so the probe's zero crossing is not reproduced. ``flatnetdrive benchmark`` prints the time of one corner's Liberty tables on one core (figures in "Characterisation method").
   * - R8
     - Doubling L of one finger of a multi-finger output moves delays by under 5%, so signoff's sampled point may miss it.
     - buf_8 with one of 8 fingers doubled moves by +1.6 to 6.3% over 0.5 to 1077 fF.
     - serious
     - Built. The fault ``driver_length_doubled`` of ``signoff/ihp-sg13g2.toml`` doubles L of X5 (XP5 of the plan), the single-finger output pull-up of sg13g2_mux2_1 (w = 1.12 um), in a copy of the extracted netlist that characterisation reads, builds typ_1p20V_25C alone and must fail signoff's arcs on mux2_1. Against the clean Liberty it moves ``cell_rise`` of every mux2_1 arc by +6.8% to +96% and ``rise_transition`` by +3.8% to +95%, while ``cell_fall`` moves by +1.6% to +20%.
     - ``tests/test_fault_length.py``: ngspice transients of the clean and the lengthened netlist at 100 ps and 50 fF give rise delays +55% to +66% and rise transitions +94% for the six side-state arcs, and the models' shifts lie within 0.9% of ngspice's shift. The patched copy reruns only mux2_1's five runs. In ``signoff run signoff/ihp-sg13g2.toml`` at commit 30a3472 the fault was caught on A0 to X rise at slew 284.3 ps and load 1.468 fF (191.4 ps in the table against 162.2 ps in ngspice, +18.0% where 8.11 ps is allowed), and 51 mux2_1 items at the corner failed.
   * - R9
     - The build budgets did not add up.
     - 110 cell-corners at 30 s each is 27.5 min on 2 cores against a 15 min build.
     - serious
     - Built. The decks of a session hold every copy of a kind in one run (one session per cell for IHP, whose models load in 0.3 s, and one per corner for sky130), Liberty solves are batched over each table with both input edges, and ``flatnetdrive benchmark`` prints the budget figures of one corner.
     - ``taskset -c 0 flatnetdrive benchmark --kit ihp-sg13g2 --corner typ_1p20V_25C`` gives, for the three IHP cells built, 57.3 s for the uncached sessions, 47.5 s for the nominal index and 23.8 s for the Liberty tables (commit 8ea1680). The build report records the time of every corner's sessions, of the nominal refinement and of every corner's Liberty. The times of ``.ci/run`` on 2 cores are given in "Characterisation method".
   * - R10
     - A run folder shared by both kits picks up IHP's ``.spiceinit``, and the cache key missed it and the parser.
     - A sky130 deck in a folder with IHP's file fails on four missing OSDI libraries.
     - minor
     - Built. There is one run folder per worker and kit, the OSDI loading is rendered into the deck, and the parser version and every model and netlist digest stand in the deck header that keys the cache.
     - ``tests/test_ngspice.py`` shows that the key changes with a model file's digest and with the parser version, that a failed run is not cached, and that an output file left by an earlier failed run is never read.
   * - R11
     - scipy's ``RectBivariateSpline`` holds the edge value outside its grid.
     - A current past the table edge stops changing.
     - minor
     - Built. Every table is the project's own tensor-product cubic B-spline in one to three axes, which continues linearly past its axes with the gradient at the nearest point inside.
     - ``tests/test_tables.py`` on 2-D and 3-D tables whose corners all differ: points off the grid in every axis, in the last interval, past each edge and past a corner, gradients, several quantities in one table, and a smooth function that a 57-point axis holds within 5e-5 and a 15-point axis does not.
   * - R12
     - C_o measured with the input held by a source already contains C_m.
     - Counting C_m twice made sg13g2_inv_4 10 to 45% slow at 1 fF. Corrected, it was within 2.3% over 32 points.
     - serious
     - Built. The capacitances are the branches' charge derivatives, each measured with the other terminals held, and none is added again as a separate coupling term.
     - In ``tests/test_model_node_equation.py`` the solver on a linear driver stays within 0.71 mV of the closed form (tolerance 3 mV), the coupling counted twice misses it by 104 mV, and the input charge matches the charge balance within 0.5%. In ``tests/test_model_input_cap.py`` the Liberty C_in of 12.20 fF lies within 0.2% of the transistor-level input charge over the swing (12.22 fF) and 2.7% below an AC analysis with the output driven in anti-phase (12.57 fF with the input low, 12.51 fF with it high), against the test's limit of 10%. An AC analysis with the output only loaded reads about 8.57 fF, because that output sits at a rail, and the test shows that the 10% check rejects it. In ``tests/test_segment_tables.py`` the gate-column charges of sg13g2_nor2_2's floating pull-up branch lie within 0.06% of an AC analysis at one bias point, and twice the table value fails.
   * - R13
     - Constant output and Miller capacitances cannot carry a multi-stage cell.
     - buf_8 at tt_025C_1v80 with constant C_o and C_m gives an output slew +55% at 1 fF and 1500 ps input, and the internal node is 10% slow. With the capacitance matrix over the node voltages the worst over 32 points is 0.71%.
     - serious
     - Built. Every branch carries its capacitances as tables over its own terminal voltages, measured by slow ramps, and the wiring capacitors are added as constants. An arc across several stages integrates them together, every stage output a state loaded by the next stage's own gate charges.
     - ``tests/test_buffer.py`` at tt_025C_1v80, 1 fF, 1.5 ns: buf_8 with every capacitance held at its value in the edge's starting state misses ngspice's output slew by +31.0% (rise) and +77.0% (fall), and the table model meets it within +0.78% and +0.84%. On a 10 ps edge the internal node a_27_47 lies within 0.2% of the supply of ngspice's at the instant ngspice's crosses half the supply, and with its own capacitance doubled 24% away. signoff arcs on sg13g2_buf_1 and sg13g2_mux2_1 at every IHP corner and on buf_8 at every written sky130 corner (figures in "Characterisation method"). In ``tests/test_model_against_ngspice.py`` the worst error of sg13g2_inv_4 against transistor-level edges is 0.176 of signoff's bound. mux2_1 is not built yet (issue 10).
   * - R14
     - Per-stage 2-D tables cannot hold a stack node that the arc moves.
     - sg13g2_nor2_2 A arc at typ_1p20V_25C gives a rise delay of 54.74 ps in the model against 62.40 ps in ngspice (-12.3%). a21oi_2 A2 arc at tt_025C_1v80 gives a fall delay of 42.20 ps against 32.39 ps (+30%). nor2_2's B arc is within 1.1%.
     - serious
     - Built. Every stage is split into segments at its internal nodes, every stack node is a state of the solver, and every branch table takes its own gate and node voltages (R25). sg13g2_nor2_2 and sg13g2_nand2_1 are written at all eleven IHP corners.
     - ``tests/test_stack_arcs.py`` at typ_1p20V_25C, 1 fF, 20 and 400 ps, both edges, against ngspice on the extracted cells: nor2_2's A arc (net1 moving) within 0.13 of signoff's bound (delays within 0.13%, slews within 0.66%), its B arc (net1 held) within 0.23, and nand2_1's B arc (its pull-down stack node moving) within 0.14. The same test shows that net1 ends at the other rail on nor2_2's A arc and returns to its start on the B arc, where the edge kicks it by up to 18% of the supply. signoff arcs on both cells at every corner (figures in "Characterisation method"). ``tests/test_sky130.py`` at tt_025C_1v80, 1 fF, 20 and 400 ps, both edges: a21oi_2's A2 arc (A1 = 1, B1 = 0) within 0.14 of the bound (output fall at 20 ps: 35.70 ps in the model, 35.66 ps in ngspice) and its B1 arc (A1 = 1, A2 = 0) within 0.35. Both arcs carry a21oi_2's three stack nodes as states.
   * - R15
     - The disable criterion at the driven rail cannot tell enabled from disabled.
     - ebufn_4 at tt_025C_1v80 with A = 1 and Z held at 1.80 V gives -7.7 pA enabled and -7.5 pA disabled, against 214 uA at 0.90 V.
     - serious
     - Built. Z is held at half the supply for the current criterion, and the cell-state run records the currents at both rails and at half the supply for every vector.
     - ``tests/test_three_state.py`` reads the cell-state run at tt_025C_1v80: with A = 1 and Z at the supply both states carry under 1 nA, and at half the supply the enabled driver carries 213.7 uA and the disabled one under a millionth of that. The bench ``disable`` holds Z the same way.
   * - R16
     - The budget rows did not add up once stack-node tables and ramps were counted.
     - 22 x (40 + 30) s = 12.8 min on 2 cores against 12 min, before stack nodes.
     - minor
     - Rows restated (build 28 min, CI 55 min on 2 cores). The fixed five-corner sample in CI was dropped, and CI builds every corner (case 3 below).
     - The build report records the build's times, and ``flatnetdrive benchmark`` prints those of one corner. The build and ``.ci/run`` times are given in "Characterisation method".
   * - R17
     - A sink close to the driver on a resistance-shielded net inherits the pi model's driver-pin error, and no recipe had such a sink.
     - 5 mm met1, 900 Ohm driver, 200 fF far. A sink 10 um from the driver sees practically the driver-pin waveform, about +39% against a bound of 5% or 2 ps.
     - serious
     - Planned. Where the pi load's driver-pin waveform and a higher-order load differ at a sink by more than a fifth of the bound, that sink is solved with the higher-order load. Every sink is gated and the driver pin only reported.
     - Not built yet (step 8, the driver-and-wire bench). The case stands in the reason of the pending row ``flatnetdrive:bench:driver-wire``.
   * - R18
     - A cell subcircuit built from arc tables has no model for a side input that blocks the output.
     - sg13g2_nand2_1 with B = 0 and A toggling must hold Y high, but A-arc tables measured with B = 1 toggle it, and a side input that changes during a run selects nothing.
     - serious
     - Built in the solver. Every series device keeps its place in the network as a branch table over its own gate and node voltages, and the side inputs are voltages at every time point. The subcircuit that uses the same tables is planned.
     - ``tests/test_blocking.py`` at typ_1p20V_25C, 20 ps edges into 1 fF: nand2_1 with B = 0 holds Y within 6.9% of the supply of VDD in the solver and in ngspice, the largest deviations agreeing within 0.06% of the supply, and nor2_2 with B = 1 holds Y within 2.3% of ground, agreeing within 0.07%. With the side input at its sensitising level the same edges swing Y rail to rail. The subcircuit and its playback cases are not built yet (step 8, pending rows ``flatnetdrive:subckt`` and ``flatnetdrive:bench:playback``).
   * - R19
     - A five-corner CI sample leaves six locked corners per kit unjudged on every landing.
     - With the build over its row, CI builds 5 of 11 corners, signoff fails on the other six or 30 rows per kit go pending, and a change that breaks typ_0p96V_25C passes.
     - serious
     - Built. There is no corner sample, and CI builds and judges every locked IHP corner.
     - ``make test`` runs ``signoff run signoff/ihp-sg13g2.toml`` at all eleven corners. ``.ci/run`` on a fresh clone under ``taskset -c 0,1`` took 657 s at commit 12798c7 (figures in "Characterisation method").
   * - R20
     - Switching energy was never characterised or written, and it cannot be recovered from the capacitance matrix alone.
     - The matrix records charge at input, output and stack nodes but not how it divides between supply and ground, so integrating I_pu misses the supply's displacement current.
     - serious
     - Built. Every charge ramp also records the rail terminal, the solver sums the supply charge step by step, and ``internal_power`` rise and fall tables are written.
     - signoff arcs compares the energy of every cell with ngspice at every corner, within its factor of 1.35. In ``tests/test_model_against_ngspice.py`` the model's internal energy of sg13g2_inv_4 lies within the test's 10% of the transistor-level figure at 0.1 ns and 5 fF.
   * - R21
     - The build rows cannot hold per-arc stack-node tables at the measured cost (about 22 ms per transistor copy in a session, 5.7 ms per solve).
     - nor2_2's A-arc pull-up on a 25-point grid needs 963 copies, about 85 s. mux2_1's two S data states need about 340 s, one IHP corner about 520 s against 120 s, and IHP alone 48 min on 2 cores.
     - serious
     - Built. Branch tables are measured once per distinct branch and corner: a rail branch by one copy in a nested DC sweep, a floating branch by one copy per gate value, and the charges on 7 held values per axis. A segment with several gates at a rail is the sum of its 2-D branch tables and needs no 3-D sweep.
     - ``flatnetdrive benchmark`` on one core (figures in "Characterisation method"): the IHP sessions of all five cells take 74.6 s uncached at typ_1p20V_25C with 24 distinct branch tables, sg13g2_mux2_1's 48.3 s of it, within the row of 120 s (commit 875759b). The sky130 session of four cells takes 65.2 s at tt_025C_1v80 with 17. With ebufn_4 the sky130 session of all five cells takes 95.4 s at tt_025C_1v80 with 23 distinct branch tables (commit f57c4c0), within the same row.
   * - R22
     - sky130's model load was left out of the signoff and bench rows, and fault reruns were not narrow.
     - signoff writes 4 decks per cell and corner, 5 x 11 x 4 = 220 sky130 processes, 9 to 15 min of loading on 2 cores against a 12-min row for both kits with faults. The benches make 132 sessions, 5.5 to 9 min.
     - serious
     - Built for the models. Each IHP cell has a session of its own, so a netlist change reruns one cell, and the sky130 cells share one session of five runs per corner. Each fault builds one corner from the copied run cache and starts its tables from the committed index. The cache keys count paths inside the project from its root, because the copy lies elsewhere and the cell-state and leakage decks include the netlist by its path, so before that every one of those runs started again in the copy. The sky130 fault's ``fails`` names the arcs check, and the IHP fault's one arcs item of mux2_1. The benches are planned with their shared sessions.
     - ``tests/test_session_cache.py``: after one device of nand2_1 is made twice as long, exactly three decks change (nand2_1's cell-state run and its two segment runs) and none of nor2_2's, and unchanged netlists start no ngspice process. ``tests/test_ngspice.py``: a deck under another project root keeps its key. In ``.ci/run`` at commit b040166 under ``taskset -c 0,1`` the sky130 fault took 124 s and both signoff runs 4 min 1 s (311 s for the fault at commit 386da75, when it refined the index again). The benches are not built yet (step 8).
   * - R23
     - A near sink doubles any error in the driver's current.
     - During the edge the driver sees a semi-infinite line, so the near-end delay follows the square of the driver resistance. 900 Ohm on 5 mm met1 with 200 fF far: +1% resistance gives +1.97% near-sink delay and +0.23% far, and a cell at 3.4% on lumped loads lands near 6.8%.
     - serious
     - Planned. The bench prints each cell's near-to-lumped error ratio, the current tables are refined until the near sink meets the bound, and otherwise a measured class bound for near sinks of at most twice the specification's is set with its reason.
     - Not built yet (step 8, the driver-and-wire bench with a sink 10 um from the driver).
   * - R24
     - The higher-order fallback of R17 hides the pi near/far swap.
     - 5 mm met1, 200 fF far: swapped C1 and C2 move the far sink +11% in delay, which exceeds a fifth of the bound, so the sink is solved again on the full tree and the bench returns its clean value.
     - serious
     - Planned. The pi fault fails the moment check of the reduction (the swap keeps y1 and changes y2 = -R C_far squared) and the SPEF read-back of OpenSTA's pi against the project's. The bench keeps its fallback.
     - Not built yet (step 7, pending row ``flatnetdrive:fault:pi-near-far-swap``).
   * - R25
     - A subcircuit with blocking side inputs needs tables that per-arc network tables cannot give.
     - nor2_2's A-arc pull-up with B as an input is 4-D (V_A, V_B, net1, Y), beyond XSPICE ``table3d``. The stage charges have no column for B, so a B edge injects no charge.
     - serious
     - Built in the model. Networks are split into segments at their internal nodes, each branch current is a table of at most three axes over its gate and node voltages, the charges are held per branch, and the side inputs are voltages. The subcircuit that reads the same tables is planned.
     - ``tests/test_segments.py`` on the extracted fixtures. ``tests/test_segment_tables.py``: every distinct branch current of nor2_2 and nand2_1 at one point off the grid within 1e-6 of an ngspice operating point of its fingers, and the same point read one gate step off or in the other network's frame misses by more than 6%. ``tests/test_summary_view.py``: the segment model with its stack nodes solved lies within 1% of the stage summary sweep at five points of every arc. The subcircuit is not built yet (step 8).
   * - R26
     - With segments the a21oi_2 pull-up/pull-down swap either crashes or changes nothing.
     - Whole networks exchanged make an o21ai: the A1 arc (A2 = 1, B1 = 0) holds Y at VDD and the solver raises, which is no catch. Exchanging only the summary I(V_in, V_out) tables leaves the Liberty unchanged, and an operating-point check on the summary view never sees a segment.
     - serious
     - Built. The operating-point check solves the model's own stack nodes from the segment tables and never reads the summary. The patch gives each a21oi_2 branch the other network's per-finger current of the same input, or of the same device type and width where that input has no branch of the same form, in its own coordinates, and keeps charges and topology.
     - ``tests/test_summary_view.py``: nand2_1's B-arc check with net1 solved agrees with ngspice within 1%, and with net1 held at the output voltage misses by more than 1%. ``tests/test_model_swapped.py`` gives each branch of inv_4 the other network's tables (R1). The ``[[fault]]`` pullup-pulldown-swap on a21oi_2 is built and caught by signoff arcs (R1).
   * - R27
     - ngspice has no charge element, and ``ddt`` in a B source aborts.
     - An RC node with its 2 fF charge as ``B i = ddt(2e-15*v(b))`` stops with a time step too small at 123 ps, gear or not.
     - minor
     - Planned. Each charge table drives a voltage q / 1 fF across a 1 fF capacitor whose current is mirrored into the node by a current-controlled source.
     - Not built yet (step 8, the subcircuit writer, with a playback case at a 10 ps edge).
   * - R28
     - Nodes leave the -0.1 to 1.1 VDD axes, and XSPICE tables clamp there.
     - 10 ps edges into 1 fF: nor2_2 net1 reaches 1.13 and Y -0.145 of the supply, a21oi_2's pull-up stack node 1.15. A 1 kOhm table queried at 1.6 V gave 1.32 mA, not 1.6 mA.
     - minor
     - Built in the model. Every branch current table spans -0.2 to 1.2 times the supply, and every table continues linearly past its axes. The charge tables are measured over -0.1 to 1.1 times the supply and continued linearly past it. The subcircuit's axes are planned the same.
     - ``tests/test_tables.py`` (points past each edge). The playback case at the fastest slew and smallest load is not built yet (step 8).
   * - R29
     - Per-finger segments and a session-wide cache key defeat "measured once".
     - nor2_2's X2 and X3 share net1 and Y with different diffusion and would become two 3-D tables, ebufn_4 eight. A changed device reruns its whole session.
     - minor
     - Built. Fingers that share gate and both nodes are one branch with their diffusion summed per node, and branch tables are keyed by model, widths, lengths, finger count, diffusion per node and whether the branch floats. The segment runs hold only device lines, so their key does not depend on a netlist's path.
     - ``tests/test_segments.py``: nor2_2's X2 and X3 form one floating branch with 0.4256 pF um of drain area at Y and 0.5936 at net1, nor2_2's two pull-down branches share one key, a doubled length changes the key, and three gates at a rail (four axes) stop the split. ``tests/test_session_cache.py`` counts the decks that change (R22).
   * - R30
     - The start of a floating stack node decides the worst low-supply misses, and the planned error budget did not look at it.
     - a21oi_2 at tt_n40C_1v40 with A1 = A2 = 1 and B1 = 0: the pull-up node a_27_297 sits at 0.598 V in an ngspice operating point at gmin 1e-12, and the review found 0.457 V at 1e-15 and 0.410 V at 1e-18. The model solved it from the tables to 0.120 V, where the DC solve stops at its 0.1 pA floor, and the A1 and A2 rises came out 9.8% and 6.6% slow.
     - serious
     - Built. Every state starts an edge at its voltage in the ngspice operating point of the cell state at gmin 1e-12, which the cell-state run records for every net and input vector. Leakage is measured in a run of its own at gmin 1e-20 for sky130 and 1e-15 for IHP. The error budget splits the model's error at the worst points by substitution, start state first.
     - ``flatnetdrive budget`` on the five points of ``tests/cases/low_supply_points.toml`` (table in "Characterisation method", "Error budget at the bottom of the supply range"): the start state carries the error at all five. ``tests/test_low_supply.py`` holds the five points against ngspice and shows that a start from the output level misses the A1 rise. ``tests/test_leakage.py`` compares the recorded a_27_297 with an own operating point at 1e-12 (0.5984915 V against 0.598491547 V).
   * - R31
     - OpenSTA's pi model, Elmore delay and total capacitance include the pin capacitance of every load and of a three-state driver's own pin, so a read-back against the bare tree fails on a correct SPEF.
     - buf_8 to inv_1 over a two-segment line read with the shipped Liberty gives Elmore 1.978 ps rise and 1.943 ps fall, matching a hand calculation only with pin capacitances of 2.39 and 2.214 fF.
     - serious
     - Planned. The SPEF holds wire R and C only, and the reference tree adds, per edge, the pin capacitances of the Liberty that OpenSTA read.
     - Not built yet (the SPEF step, ``flatnetdrive:spef``).
   * - R32
     - Corners and cells left out of the written Liberty have no receiver capacitance and no library to read a SPEF with.
     - The ss corners are out whole, so a net whose Verilog names a cell there fails ``link_design``, and a check that cannot run fails CI on a correct build.
     - serious
     - Planned. The wire study and the read-back run where the written Liberty holds the net's cells, the shipped Liberty serves the kit's own corners, and a net that neither can serve is listed by name with its reason.
     - Not built yet (the wire steps, ``flatnetdrive:rc-trees``).
   * - R33
     - ebufn_4's TE_B arcs cannot meet the lowest-supply criterion, which asks for crossings in both directions.
     - With A = 1 a TE_B toggle drives Z high and then leaves it floating high, so Z never falls.
     - serious
     - Planned. ebufn_4 is bisected on A to Z with the driver enabled and on the enable edge with Z started at the opposite rail, and the disable arc is left out of the lowest-supply table, which says so.
     - Not built yet (``flatnetdrive:vmin``).
   * - R34
     - The budget rows had no room for a finer current grid, the lowest switching supply, the wires or the SPEF read-back.
     - Halving the current step doubles every axis of a floating branch and grows its sweep about 7.8 times, about 31 more minutes of ``.ci/run`` on 2 cores.
     - serious
     - Built for the models. The error budget named the start state, so no table was refined and no transform of the current was taken. sky130's models are loaded through the section's own ``.include`` lines, as signoff's decks load them (0.46 s against 7.6 s through ``.lib`` for a deck that only loads them).
     - ``flatnetdrive benchmark`` per corner on one core and ``.ci/run`` on 2 cores with the time of each step, in "Characterisation method", "Run times". ``tests/test_model_load.py`` compares an edge through both loads.
   * - R35
     - The project's own output-capacitance check stood on the pending list as two ``flatnetdrive:miss`` rows while the cells stayed written, its tests were expected failures, and it ran at the nominal corners only.
     - At accb035 a21oi_2 differed from the AC analysis by 0.738 fF against the single-stage bound of 0.083 fF (8.93 times), nand2_1 by 3.01 and sg13g2_nor2_2 by 1.66 times the bound, and ebufn_4 with the driver on by 2.39 times, and CI passed. The charges behind the misses moved by up to 7.2% of a table's largest value with the order of the session's ramp deck.
     - serious
     - Built. The check runs at every corner of both kits with the bounds of 251f448, and ``make test`` runs it before pytest, so CI fails on a miss of a written cell. ``flatnetdrive pending`` fails on a row of the project's own keys that carries such a miss. The charge ramps run at a fixed 5 ps step, the crossings of drain and source are measured by an AC analysis, the channel tables are read along the drain-source voltage, and the held gate values fall on both rails ("Charge tables"). a21oi_2 and nand2_1 still miss at tt_n40C_1v40, by 4.35 and 4.34 times the bound, and are left out there by their ``present`` rows with the figures.
     - ``flatnetdrive outcap`` at 185fc91 on the build at 912773c: every written cell passes at all 22 corners, the worst being a21oi_2 at tt_n40C_1v60 (0.91 of the bound). ``tests/test_charge_ramps.py`` holds a segment's tables alone, in the session and in the reversed session to 1e-3 of their largest value. ``tests/test_output_cap.py`` and ``tests/test_pending.py``.
   * - R36
     - The build took most of the CI budget before the wire half had started.
     - At accb035 ``.ci/run`` took 45 min 28 s on 2 cores (build 30 min 0 s). In one sky130 corner on one core the current sweep and the charge ramps took about 60 s each, and the numpy solver's table evaluation 76 s of self time in 240,750 calls.
     - serious
     - Built in part. The solver's integration, Newton step, step control and table evaluation run in one numba kernel per batch ("Characterisation method", "Compiled kernel"), which writes the same Liberty files byte for byte at both nominal corners. The Liberty tables of a corner came down from 57.8 to 9.8 s (IHP) and from 56.0 to 9.0 s (sky130), and a lumped-load case from 7.65 and 8.06 ms to 0.85 and 0.79 ms on average. The kernel compiles in about 45 s once per cache and is kept by the content of its source, so fault copies load it. The sessions are unchanged, and the Liberty, solve, characterisation, build and CI rows that are still over stand in signoff/pending with these figures.
     - ``flatnetdrive benchmark`` per kit before and after ("Run times"), ``tests/test_kernel.py`` (the compiled table against the spline's own definition, the step-count limit naming its case, the cache key) and the model tests against ngspice, which now solve through the kernel.
   * - R37
     - The pulled disable bench compared a held-current table with a pulled voltage, two different quantities, as the issue that built the bench asked for.
     - ebufn_4 1 to Z at tt_125C_1v40: 23.8 ps pulled against 55.5 ps in the table and 56.6 ps held in ngspice, so the stretch row ``disable_pull`` read 5.65 to 15.83 times the bound at every corner and stood in signoff/pending as a miss.
     - serious
     - Built in part. ``benches/disable.py`` compares only the held delays with the written ``three_state_disable`` tables and prints the pulled delays as figures of ngspice alone, and the row ``disable_pull`` is gone. The bench runs only the corner that signoff names, and the row ``disable`` names the nine tt corners where ebufn_4 is written, so no written corner stands in for a left-out one. The pulled comparison of the model waits for the solver's linear load, and the row ``flatnetdrive:solver-waveforms`` of signoff/pending says so.
     - ``tests/test_disable_bench.py``. ``signoff run signoff/sky130hd.toml`` on the build of this change: the row ``disable`` passes at the nine tt corners with held ratios of 0.18 to 0.67, the bench prints the pulled 1 to Z delays of 7.70 to 26.05 ps beside the held 23.10 to 56.59 ps in ngspice, and signoff starts no bench at the two ss corners (table in "Characterisation method", "Three-state cell").
   * - R38
     - The ``tool:`` leakage rows blamed signoff's gmin floor, but ``[spice] options`` sets the gmin of every simulation that signoff runs.
     - With ``gmin=1e-20`` in a scratch configuration, signoff gave a21oi_2 with every input low at tt_n40C_1v80 0.001165 pW against 0.001071 pW written, a pass, while nand2_1 with both inputs low still gave 0.000128 against 2.52e-05 pW, because signoff's own ``.option`` line with ``abstol=1e-9`` and ``vntol=1e-5`` follows the project's options in its leakage deck.
     - serious
     - Built. Both configurations pass the project's gmin in ``[spice] options`` (R39). The leakage rows that then pass were dropped, and each row that stays starts with ``tool:``, gives signoff's and the project's figures at the common gmin and names the line that signoff adds.
     - ``signoff run signoff/sky130hd.toml`` with ``gmin=1e-20`` on the build of this change: 93 of the 99 leakage states at the nine written sky130 corners pass, among them seven of the thirteen that stood in signoff/pending. The six that fail, all at -40 C, stand as ``tool:`` rows with both figures: a21oi_2 with every input low and with A1 alone high at tt_n40C_1v60, nand2_1 with both inputs low at the three tt corners at -40 C and with A alone high at tt_n40C_1v40 (for example 0.000128 pW in signoff against 2.522e-05 pW written for nand2_1 at tt_n40C_1v80).
   * - R39
     - A gmin passed to signoff through ``[spice] options`` also moves signoff's timing truth, because gmin sets where a floating stack node rests.
     - a21oi_2 at tt_n40C_1v40: a_27_297 rests at 0.598 V at gmin 1e-12 and 0.410 V at 1e-20, and ngspice's A1 rise at 23.3 ps and 0.5 fF moves from 164.7 to 172.0 ps.
     - serious
     - Built. One gmin, 1e-20, is written in ``[spice] options`` of both configurations and read from there by every ngspice run of the project: the free- and forced-output operating points, the leakage check at a tenth of it, the segment runs, the transistor-level edges of the tests and of ``flatnetdrive budget``, the bench and the output-capacitance ac run. A deck that sets no gmin or another one is refused before it runs. The stage summary alone keeps 1e-12 and is listed as ``flatnetdrive:miss:summary-gmin``. 1e-20 is the only decade at which every cell-state run converges at every corner of both kits and every leakage state moves by under 1% at a tenth of it, with one named exception, ebufn_4 with A = 0 and TE_B = 1, whose transient operating point is a DC solution (see "Characterisation method", "Leakage").
     - The cell-state runs of the build at gmin 1e-19, 1e-20, 1e-21 and 1e-22 over all 22 corners. ``tests/test_gmin.py`` reads the gmin from the configurations, refuses a missing or garbled one and two that differ, checks that every deck takes it from the kit, names a state that fails, and compares the exception with an operating point started from its voltages by nodesets. ``flatnetdrive budget`` solves the five low-supply points at 1e-20 within 1.1% of ngspice from the operating point (a21oi_2's A1 rise at tt_n40C_1v40: 171.0 ps against 172.0 ps), and ``tests/test_low_supply.py`` holds them to signoff's bound. ``signoff run`` of both kits at 1e-20: every timing item of arcs passes at every written corner, and IHP ends with SIGNOFF PASS.
   * - R40
     - Cells that the new gates leave out lost their models, and with them the fault, the Yosys mapping, the benches and the figures of their pending rows.
     - Had a21oi_2, nand2_1 and ebufn_4 missed at tt_025C_1v80, that corner's Liberty would have held buf_8 and inv_1 only: the swap fault's build would have written no a21oi_2, ABC could not have mapped the design, and the disable bench would have had no arc.
     - serious
     - Built. Every cell is characterised at every corner, the two ss corners included, and the output-capacitance check measures it there, so a left-out cell's row carries a figure of the current build. Leaving a cell out removes it from the Liberty only. A fault build names the cell its patch touches with ``--write``, which writes it whatever signoff/pending says. The Yosys test and the disable bench list a corner that leaves their cells out by name with its pending row.
     - ``tests/test_model_pending_build.py`` (a left-out cell is characterised and absent from the Liberty, ``--write`` writes it), ``tests/test_yosys_map.py``, ``tests/test_disable_bench.py``, and the ss and tt_n40C_1v40 points of ``flatnetdrive outcap``.
   * - R41
     - The 10 MHz output-capacitance check sat on a stack node's pole at cold and low-supply corners.
     - a21oi_2 with A1 = A2 = 1, B1 = 0 and Y at half the supply read 6.431, 5.572 and 4.027 fF at 3, 10 and 30 MHz at tt_n40C_1v80, and 6.602, 5.730 and 4.173 fF at tt_025C_1v40, and was flat at tt_025C_1v80.
     - serious
     - Built. ngspice's readings at a third and at three times the check frequency must lie within a tenth of the class bound of the reading at it. Elsewhere the point is compared at the nearest flat frequency of a sweep from 100 kHz to 1 GHz, taken from three ``ac dec 40`` sweeps a factor of three apart, and the report names that frequency.
     - ``flatnetdrive outcap`` at 185fc91: 34 of the 1,320 points were compared off 10 MHz, from 0.25 MHz (a21oi_2 at tt_025C_1v40) to 84 MHz (sg13g2_nor2_2 at typ_0p96V_125C). ``tests/test_output_cap.py`` tests the rule just inside and past a tenth of the bound and the choice of the nearest flat frequency.
   * - R42
     - The restated budget rows had no permitted lever and did not add up.
     - 22 corners at 75 s and 8 s is 15.2 min on 2 cores against a 14 min row, and the current step was held at 1/40 of the supply without a measured reason.
     - serious
     - Built as a measurement. The step is a setting per kit, and ``flatnetdrive step-study`` compares the builds of two steps entry by entry in tenths of each bound. The rule allows 1/40 for IHP and rejects it for sky130 (1.54 tenths on the current alone), while 1/80 costs about 870 s a sky130 corner against 160 s. Halving the solver's grid, onto which the charges are sampled, moves entries by up to 3.81 tenths. sky130 keeps 1/40, and both misses stand in signoff/pending with their figures.
     - The study of "Characterisation method", "Current step" (branch ``current-step`` at 815b7fb), ``tests/test_step_study.py`` and ``tests/test_current_step.py``.

Second review of the plan
=========================

A second review of the plan raised four cases. Two are fixed in the build, and two belong to parts that are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 28 42 26

   * - case
     - failing case
     - fix as built or planned
     - test or run
   * - 1
     - On a long resistance-shielded net, a sink near the driver inherits the pi model's driver-pin error.
     - Not built yet. The solver's rule, that a sink within a few ohms of the driver is solved from the full tree and not from the pi driver waveform, goes into the driver-and-wire bench.
     - The reason of the pending row ``flatnetdrive:bench:driver-wire`` requires a 5 mm met1 net with a sink 10 um from the driver among the bench's cases.
   * - 2
     - The cell subcircuit has no model for side inputs that block the output.
     - Not built yet. The subcircuit writer must characterise blocking side states and define how side-input voltages select the tables.
     - The reason of the pending row ``flatnetdrive:subckt`` requires the blocking side states (nand2_1 with B = 0 holds Y high) and the selection by side-input voltages. The reason of ``flatnetdrive:bench:playback`` requires playback cases with a blocking side input and with a side input that changes during the run.
   * - 3
     - The five-corner fallback for a build over its budget would leave six locked corners per kit out of CI.
     - Fixed. There is no corner sample, and CI builds and judges all eleven corners of each kit. In ``.ci/run`` on a fresh clone the IHP build of all eleven corners took 47.6 s on 8 workers and 111 s on 2 workers, with an empty run cache.
     - ``make test`` runs ``signoff run signoff/ihp-sg13g2.toml`` at all eleven corners.
   * - 4
     - Switching energy was never characterised.
     - Fixed. The supply-terminal charge is measured in the same slow ramp, the solver sums it step by step, and the ``internal_power`` rise and fall tables are written.
     - signoff arcs compares the energy with ngspice at every corner (10.68 fJ against 10.67 fJ at typ_1p20V_25C, slew 10 ps, load 0.5 fF). In ``tests/test_model_against_ngspice.py`` the model gives 10.78 fJ for rise plus fall against 10.76 fJ at transistor level at 0.1 ns and 5 fF, within the test's 10%.


Runs of the sky130 cells
========================

Bringing sky130_fd_sc_hd__a21oi_2, inv_1 and nand2_1 into the build raised the cases below. Each was found in a run of this step, and each is fixed in the build or listed in ``signoff/pending`` with its figure.

.. list-table::
   :header-rows: 1
   :widths: 4 34 36 26

   * - case
     - failing case
     - fix as built, or the row that lists it
     - test or run
   * - S1
     - Without the kit's ``ngbehavior=hsa`` every sky130 device instance took tens of milliseconds to expand, growing with the count: 1,000 instances 29 s, 2,000 instances 102 s, and the first cell-state run of the three cells 448 s.
     - The sky130 runs write ``set ngbehavior=hsa`` and ``set ng_nomodcheck`` to the ``.spiceinit`` of their own folder, hashed with the deck. The kit's settings are also those of signoff's runs.
     - The states run of the three cells takes 10 s at tt_025C_1v80. ``tests/test_ngspice.py`` shows that the settings change the cache key.
   * - S2
     - At ``reltol=1e-6`` the sky130 stack nodes stalled every point of a DC sweep into gmin and source stepping (167 s against 12 s at 1e-5 for one nand2_1 arc).
     - sky130 runs use ``reltol=1e-5``.
     - Every sky130 session of the build.
   * - S3
     - The stage summary at -40 C with ``gmin=1e-15`` fell back to a transient operating point at the first point of all 57 inner sweeps (147 s at tt_n40C_1v40).
     - The summary runs with ``gmin=1e-12`` (23 s there). A picoampere is nothing beside the stage currents.
     - Every sky130 session of the build.
   * - S4
     - One sky130 circuit for all runs of a corner costs far more than separate runs, because every analysis solves every device: the summary joined to the current sweep took 193 s against 44 s alone.
     - Five runs per corner, each loading the models. Read through the section's own ``.include`` lines since issue 16, a load takes about 0.5 s instead of 7 to 9 s (R34), and the row ``flatnetdrive:miss:sky130-model-load`` was dropped.
     - The benchmark figures in "Characterisation method".
   * - S5
     - A 10 ps B1 edge into 0.5 fF drives a21oi_2's Y to 1.23 vdd, past the charge axes, where the linearly continued C(Y, Y) turned negative and the solver stalled at 0.1 fs steps.
     - Capacitances hold their edge values past the charge axes.
     - The nominal index of a21oi_2 solves every slew and load of the kit's range.
   * - S6
     - A stack node between two off devices carries femtoamperes that the tables cannot resolve, and the DC solve swung it between 0.07 and 0.25 V for good.
     - The DC solve also ends when every free node carries less than 0.1 pA.
     - The operating-point check of a21oi_2 at every corner (``tests/test_sky130.py`` at tt_025C_1v80).
   * - S7
     - At -40 C the sky130 leakage lies below the gmin shunts: a21oi_2 with every input low gives 0.13 pW at ``gmin=1e-15``, while signoff gave 12.96 pW at its configured gmin and 0.014 pW at 1e-15, so the leakage items failed at every -40 C corner.
     - Leakage comes from a run of its own at gmin 1e-20 for sky130 and 1e-15 for IHP, ``abstol=1e-16``, checked against a second gmin ten times smaller within 1% for every state. The cell states run at 1e-12.
     - ``tests/test_leakage.py``: a21oi_2 at tt_n40C_1v80 with every input low against an own deck at 1e-21, and the check fails on runs at 1e-12 and 1e-13.
   * - S8
     - A default arc held point by point to the slowest side state jumps in its transition tables where two states' delays cross, and the refinement ran to 24 x 24 points.
     - The default arc takes each edge's tables whole from the state that is slowest over a 3 x 3 probe.
     - ``tests/test_default_arc.py`` with unequal delays in both orders and with crossing delays.
   * - S9
     - signoff's reference check misses at the two kit-shipped sky130 corners: medians of 14.38% at ss_100C_1v60 and 14.11% at ss_n40C_1v40 against 10%, inv_1 furthest (17.9% and 22.1%), while tt_025C_1v80 gives 6.60%.
     - Both corners are left out, listed as ``sky130hd:liberty:ss_100C_1v60/present`` and ``sky130hd:liberty:ss_n40C_1v40/present``.
     - signoff reference.
   * - S10
     - a21oi_2 misses signoff arcs at low supply and -40 C: A1 to Y rise +9.8% at tt_n40C_1v40, B1 fall slew +2.6 ps at tt_n40C_1v60, A1 rise slew -5.5% at tt_025C_1v40, A2 rise between points +5.4% at ss_n40C_1v40.
     - Fixed at the typical corners by starting every state from the cell state's operating point (R30), after the error budget named the start state as the cause at each of them. a21oi_2 is written at every sky130 typical corner and its three rows are dropped. The ss corners stay left out for the reference median (S9).
     - signoff arcs, ``flatnetdrive budget`` and ``tests/test_low_supply.py``.
   * - S11
     - Yosys's ``abc -liberty`` fails on every written library of both kits (ABC failed with status B). ABC ends in ``&nf`` after warning that the library has no buffer gate.
     - Fixed with the buffers: sg13g2_buf_1 and sky130_fd_sc_hd__buf_8 are written wherever their kit has a library, and the rows are dropped.
     - ``tests/test_yosys_map.py`` maps ``tests/cases/map_design.v`` with every written library and reads the result back in OpenSTA, and all twenty libraries map.


Runs of the two-stage cells
===========================

Bringing sg13g2_buf_1 and sky130_fd_sc_hd__buf_8 into the build raised the cases below.

.. list-table::
   :header-rows: 1
   :widths: 4 34 36 26

   * - case
     - failing case
     - fix as built, or the row that lists it
     - test or run
   * - T1
     - Each finger of a branch copy was its own device instance, so buf_8's output stage added sixteen instances to every copy of the segment and summary runs.
     - Fingers that share model, gate, bulk, both nodes and every parameter but diffusion are one instance with ngspice's ``m`` and their mean diffusion per side.
     - ``tests/test_fingers.py`` on buf_8 (a turned finger) and nor2_2, both kits. The sky130 session of four cells takes 104.3 s on one core at tt_025C_1v80, within the row of 120 s.
   * - T2
     - Loading a model fitted every table's spline with a banded solve per call, 2.8 s for sky130_fd_sc_hd__a21oi_2, paid again in every corner's Liberty step and in every fault build.
     - Each axis length has one linear map from values to spline coefficients, applied by a tensor product. The coefficients agree with the old fit within 2.3e-15.
     - ``tests/test_tables.py``.
   * - T3
     - The whole batch iterated until its last case converged, so a case's steps followed its companions' and one point solved alone and in a table differed by up to 0.25% or 0.63 ps, the solver's own step error.
     - Each case leaves the Newton iteration on its own convergence.
     - ``tests/test_solver_batch.py``: every case of a twelve-case batch of nor2_2 and nand2_1 equals the same case solved alone.
   * - T4
     - The nominal index was refined in every build and every fault build, 132 s of one core for the four sky130 cells.
     - ``flatnetdrive index`` writes ``lib/KIT/index.json``, which is committed, and the build starts every corner from it.
     - ``tests/test_index.py``.
   * - T5
     - The Liberty tables of one sky130 corner take 61.9 s on one core for four cells against 30 s for five, most of it a21oi_2's six arcs over four states on 3-D tables.
     - Listed as ``flatnetdrive:miss:budget-liberty-sky130``. The table evaluation was made 1.4 to 1.8 times faster without changing a value (strided windows over the coefficients).
     - ``flatnetdrive benchmark --kit sky130hd --corner tt_025C_1v80``.


Runs at the bottom of the supply range
======================================

The error budget, the start states and the leakage runs raised the cases below.

.. list-table::
   :header-rows: 1
   :widths: 4 34 36 26

   * - case
     - failing case
     - fix as built, or the row that lists it
     - test or run
   * - L1
     - At small gmin, when Newton, gmin stepping and source stepping all fail, ngspice falls back to a transient operating point and reports success. It leaves a floating stack node where the source ramp left it, and a21oi_2 with A1 = 1 gave 3.96 pW instead of 0.0018 pW in the runs that chose the leakage settings, which are not kept.
     - A cell-state or leakage run whose log reports a transient operating point fails.
     - ``tests/test_ngspice.py`` (a refused log line).
   * - L2
     - Read at the supply, a leakage current is resolved only to about 1.4e-17 A at 1.8 V through the sky130 body resistors, 1% of a state at -40 C. The free output's 1e15 Ohm resistor drew 0.0032 pW by itself. Both were seen in the same runs.
     - The leakage run gives every port but the outputs a source of its own, leaves the output open and reads the current returned to the 0 V sources.
     - ``tests/test_leakage.py``.
   * - L3
     - signoff's leakage run reads its own gmin floor at the -40 C sky130 corners (12.96 pW at its configured gmin and 0.0141 pW at 1e-15, with ``abstol`` 1e-9 A, for a21oi_2 with every input low at tt_n40C_1v80, against 0.00107 pW at 1e-20), so 13 leakage states fail its factor of 1.35.
     - Each state stands in ``signoff/pending`` under the arcs check, with both figures and the gmin of each run, in a reason that starts with ``tool:``. ``flatnetdrive pending`` accepts such a row only for one named leakage state.
     - ``tests/test_leakage.py`` (an own deck at 1e-21 within 0.011%), ``tests/test_gates.py``.
   * - L4
     - The charge ramps with 13 held values, which the error budget runs, named two copies alike (held levels 1 and 10 against 11 and 0), and ngspice stopped on a device that already existed.
     - The held levels in a copy's name are separated.
     - ``flatnetdrive budget``.


Runs of the select cell
=======================

Bringing sg13g2_mux2_1 into the build raised the cases below.

.. list-table::
   :header-rows: 1
   :widths: 4 34 36 26

   * - case
     - failing case
     - fix as built, or the row that lists it
     - test or run
   * - M1
     - An arc's stages were one chain, each stage taking the one before it and otherwise only cell inputs. The data stage of mux2_1 takes sb from the select inverter, so every arc of the cell stopped the build.
     - An arc takes every stage in the output's fan-in that its related input reaches. The S arcs integrate the select inverter, the data stage and the output inverter, with sb a state. On the A0 and A1 arcs sb is solved with the select inverter, whose input rests at its level (first it was held at its operating-point voltage, see T2 in "Runs of the three-state cell").
     - ``tests/test_multistage.py`` (stages, nodes and held levels of every arc), ``tests/test_select_arcs.py`` (S against ngspice at typ_1p20V_25C and typ_0p96V_m40C, both data states and both edges). signoff arcs on mux2_1 at every IHP corner.
   * - M2
     - S follows A1 up and A0 down, so the default group of S had two senses and the build stopped.
     - The default group of an input whose side-state arcs differ in sense is ``non_unate``.
     - ``tests/test_select_arcs.py``.
   * - M3
     - A default group was refined on an index of its own, whose points no side-state arc had solved. In a profile of mux2_1's tables at typ_1p08V_m40C on one core the three default groups took 32 of 70 s.
     - A default group takes, for each output edge, the tables of the chosen state with that state's index, so it solves only the 3 x 3 probe that chooses the state. The IHP Liberty tables of one corner went from 54.5 s to 41.1 s on one core, and sky130's from 34.3 s to 32.0 s, with every table of a side-state arc unchanged.
     - ``tests/test_default_arc.py``, ``flatnetdrive benchmark`` at commit 875759b.
   * - M4
     - The Liberty tables of one IHP corner take 41.1 s on one core against the architecture's 30 s, 27.6 s of it mux2_1 (six side-state arcs through three stages, with four floating branches on 3-D tables).
     - Listed as ``flatnetdrive:miss:budget-liberty-ihp``. Rewriting the table evaluation's weights as outer products kept every bit and gained nothing measurable, so it was not kept.
     - ``flatnetdrive benchmark --kit ihp-sg13g2 --corner typ_1p20V_25C``.
   * - M5
     - A default group holds one state per output edge, so where the other state is slower its tables lie below signoff's slowest state. At typ_0p96V_125C the default S rise between grid points gives 799.1 ps against 810.6 to 834 ps over the two data states (slew 1815 ps, load 73.39 fF), 0.84 of the bound.
     - Not changed. It passes signoff, and the choice by the probe keeps the tables smooth (see "Liberty file" in "Characterisation method").
     - signoff arcs at commit 875759b.
   * - M6
     - The whole build of both kits took 22 min 6 s and 24 min 44 s in ``.ci/run`` at commit 3a80469 (the first while four benchmarks ran on other cores), against the architecture's 22 min. The IHP build alone took 13 to 16 min, and each kit left one worker idle while the last corner's sessions ran.
     - A corner's Liberty tables are queued as soon as its sessions end. Branches that differ only in their inner diffusion share one current sweep (the A0 and A1 devices of mux2_1's data stage in each network, and two pull-down branches of a21oi_2), which leaves their tables within 5e-10 of separate sweeps.
     - ``tests/test_twin_branches.py``. The build times of ``.ci/run`` are given in "Characterisation method".
   * - M7
     - The charge ramps of all branches of a session run in one transient, whose time steps every copy shares, so the order of the branches in the deck moves single entries of the charge tables. The sky130 session of tt_025C_1v80 with its cells in the kit's order (as ``flatnetdrive benchmark`` wrote it) and in sorted order (as the build writes it) gave charge tables that differ by up to 7.2% of a table's largest value at one entry (the bulk row of a21oi_2's floating pull-up branch, its outer node ramped through half the supply), 0.4% at the 99th percentile and 3e-5 at the median. Two runs of the same deck agree exactly.
     - Listed as ``flatnetdrive:miss:charge-ramp-order``. The build always writes a session in one order, so its models and the signoff results are reproducible, while the benchmark's models are not the build's. signoff sees no timing item fail from it, but the charge tables carry this much of the transient's step control.
     - Found by comparing the models of the benchmark and of the build at commit 3a80469, and two uncached runs of the build's deck, which agree exactly. No test holds it yet.


Runs of the three-state cell
============================

Bringing sky130_fd_sc_hd__ebufn_4 into the build raised the cases below.

.. list-table::
   :header-rows: 1
   :widths: 4 34 36 26

   * - case
     - failing case
     - fix as built, or the row that lists it
     - test or run
   * - T1
     - A pull resistor cannot time the disable delay that the model defines. ebufn_4's enabled pull-up is weak against 10 kOhm (Z sits at 79% of the supply at tt_025C_1v80), so a pulled Z starts to move while the driver still conducts. At 75 ps and 7 fF the pulled 1 to Z delay is 17.3 ps against 31.1 ps with Z held (tt_025C_1v80), and 23.8 ps against 56.6 ps at tt_125C_1v40. Read from the current into the pulled output instead, the delay grows with the load (179 and 235 ps at 5 and 50 fF against 28 ps held, 100 ps slew).
     - The bench runs both measures on the transistors at every written corner. The held one gates the ``disable`` row (worst 0.67 of the bound, tt_n40C_1v60). Since issue 24 the pulled one is printed as a figure of ngspice alone and compared with nothing of the model's until the solver takes a linear load (R37).
     - ``signoff run signoff/sky130hd.toml`` (spec), ``tests/test_disable_bench.py``.
   * - T2
     - An arc held the outputs of stages that its related input does not reach by sources. On a TE_B enable of ebufn_4 into 46 fF at tt_025C_1v80 the data inverter's output a_27_47 dips to 1.693 V in ngspice as Z falls, and the held model gave a fall slew of 95.36 ps against signoff's 101.9 ps (-6.4%).
     - Such stages are solved with the arc, their inputs at the side state's levels. The same point then gives 101.99 ps. sg13g2_mux2_1's A0 and A1 arcs now solve sb the same way, and the IHP configuration still ends with ``SIGNOFF PASS``.
     - signoff arcs on ebufn_4 and mux2_1 at every corner, ``tests/test_multistage.py``.
   * - T3
     - The enable edge started from the DC operating point with Z forced to the opposite rail, where the pull-up stack node a_320_309 leaks down to about 0.45 V. signoff's runs pull Z to the rail for about 1.5 ns after disabling it, which strands the node higher. At tt_n40C_1v40 the enable rise at 23.3 ps into 0.5 fF was 115.4 ps in the table against 106.1 ps in ngspice (+8.8%), and four more enable-rise items missed at the 1.4 V and 125 C corners.
     - The start is read at the end of a transient in the session's disabled-output run that drives Z, disables it and pulls it to the opposite rail with 0.4 mS for 1.5 ns (a_320_309 ends at 0.89 V at tt_n40C_1v40). The same point gives 104.8 ps.
     - signoff arcs on ebufn_4 at every written corner, ``tests/test_three_state.py``.
   * - T4
     - ngspice's operating point fails at the -40 C corners on ebufn_4 with A = 0 and TE_B = 1, where Z, a_393_47 and a_320_309 float together between off devices. The leakage run at tt_n40C_1v60 fell back to a transient operating point at gmin 1e-20, and at tt_n40C_1v40 even at 1e-16, so the build stopped.
     - ebufn_4's leakage runs accept the transient operating point in a deck of their own, and the check that each state moves by under 1% from gmin 1e-20 to 1e-21 still holds. The other cells keep refusing it.
     - The build at every sky130 corner, ``tests/test_leakage.py``.
   * - T5
     - The output capacitance with the driver on misses the three-state class bound of 0.191 fF by 0.456 fF (A = 1, TE_B = 0, Z at 1.62 V), where a_320_309 follows Z through the on a_27_47 devices.
     - Closed by the charge tables of R35. With the driver on ebufn_4 now lies within 0.63 of the bound at every corner (tt_n40C_1v40) and with the driver off within 0.61, and the row ``flatnetdrive:miss:output-cap-driver-on`` is gone.
     - ``flatnetdrive outcap``, ``tests/test_output_cap.py``.
   * - T6
     - With a [[bench]] in the sky130 configuration, signoff passes a corner that has no lib and asks to remove the rows that leave the ss corners out, which the build reads.
     - The two rows stay with reasons that start with ``tool:``, so signoff notes them instead of failing.
     - ``signoff run signoff/sky130hd.toml`` (liberty), ``tests/test_pending.py``.
   * - T7
     - Adding ebufn_4 to the sky130 session changed the order of the branches in the ramp deck, and with it the charge tables of the other four cells (M7). The nominal loads of the other sky130 arcs moved in their fifth digit, a21oi_2's B1 arc with A1 = A2 = 0 gained a load point, and one a21oi_2 output-capacitance point moved from 9.427 to 9.998 fF.
     - The index was written again by ``flatnetdrive index --kit sky130hd``. Since the charge ramps run at a fixed step (R35) a segment's tables no longer depend on the deck, and the row ``flatnetdrive:miss:charge-ramp-order`` is gone.
     - ``tests/test_index.py``, ``flatnetdrive outcap``.
   * - T8
     - OpenSTA adds Z's capacitance to the net that ebufn_4 drives, while its tables take only the load outside the cell, so a timed path through it into a light load fails the 10% bound.
     - Listed as ``flatnetdrive:bench:timed-paths``.
     - None yet.
