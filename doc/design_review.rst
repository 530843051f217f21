=============
Design review
=============

Each finding of "Design review of the architecture" is a fault of the plan shown by a failing case. The table below gives every finding with its severity, the fix as it is built or planned, and the test or run that covers it. A fix that belongs to a later step of the work is marked "not built yet" with the issue that carries it. Stack nodes are issue 3, and the sky130 single-stage cells with the pull-up and pull-down swap fault are issue 4.

The runs named below are the tests in ``tests/`` and the checks of ``signoff run signoff/ihp-sg13g2.toml`` (logic, liberty, arcs and reference), which judge sg13g2_inv_4 at all eleven IHP corners. The figures of the signoff run and the run times are given in "Characterisation method".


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
     - Built. Each network's table is held in rail-referenced coordinates (I_pd over vin and vout, I_pu over vdd - vin and vdd - vout), so a swap gives a stable model of the other network's strength. Every model is checked against an ngspice operating point at vin = vdd, vout = vdd/2 after characterisation and again from the stored tables before its Liberty is written, and the build stops above 1%.
     - In ``tests/test_model_swapped.py`` the swapped model still switches. Its delays at 10 ps and 100 fF move from 66.83 to 82.39 ps (input rise) and from 82.09 to 66.56 ps (input fall), and its operating-point error rises from 3.7e-8 to 23.6% against the limit of 1%. In ``tests/test_model_operating_point.py`` the model gives -1013.074 uA and ngspice -1013.074 uA at vin = vdd, vout = vdd/2, and an ngspice point one table step away differs from the model by more than 1%, so the check resolves a shift of one step. The ``[[fault]]`` pullup-pulldown-swap on a21oi_2 is not built yet (issue 4).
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
     - Built. High impedance is found by forcing every output to 0.3 and 0.7 of the supply at each input vector, with a bound of 1% of the drive current. Planned are the disable delay to the driver current falling to 10%, enable arcs from the opposite rail, and an own disable bench with a pull resistor.
     - signoff logic at every corner, where sg13g2_inv_4 has no high-impedance state. The disable bench and the test of the function finder at tt_125C_1v40 and tt_025C_1v40 are not built yet (a later issue).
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
     - ``tests/test_pending.py`` covers which rows leave which cells out, ``tests/test_model_pending_build.py`` a build under such a row, which writes nothing, and a row without a reason, which stops the build. ``tests/test_gates.py`` covers the accuracy-gate check of the pending list. In signoff liberty the ``present`` items of the four left-out IHP cells stand under their pending rows. The benches and their stretch rows are not built yet (a later issue).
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
     - Built. The index is refined to half of signoff's bound (2.5% or 1 ps) at table cell centres, once per arc at the nominal corner and then checked and extended at every other corner, with at most 24 points per axis and the solver batched over the table.
     - ``tests/test_refine.py``. signoff arcs at one grid point and one point between grid points of every table at every corner. ``flatnetdrive benchmark`` prints the time of one corner's Liberty tables on one core (3.4 s at typ_1p20V_25C).
   * - R8
     - Doubling L of one finger of a multi-finger output moves delays by under 5%, so signoff's sampled point may miss it.
     - buf_8 with one of 8 fingers doubled moves by +1.6 to 6.3% over 0.5 to 1077 fF.
     - serious
     - Planned. The fault doubles L of XP5, the single-finger output pull-up of sg13g2_mux2_1, and a second simulation confirms its shift.
     - Not built yet (a later issue).
   * - R9
     - The build budgets did not add up.
     - 110 cell-corners at 30 s each is 27.5 min on 2 cores against a 15 min build.
     - serious
     - Built. One ngspice session per kit and corner holds all cells, Liberty solves are batched over each table, and ``flatnetdrive benchmark`` prints the budget figures of one corner.
     - ``taskset -c 0 flatnetdrive benchmark --kit ihp-sg13g2 --corner typ_1p20V_25C`` gives 11.6 s for the uncached session, 9.4 s for the nominal index and 3.4 s for the Liberty tables. The build report records the time of every session, of the nominal refinement and of every corner's Liberty. The times of ``.ci/run`` on 8 and on 2 cores are given in "Characterisation method".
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
     - Built. A wrapper continues each table linearly past its axes.
     - ``tests/test_tables.py``, with a point past each edge and points off the grid in both axes.
   * - R12
     - C_o measured with the input held by a source already contains C_m.
     - Counting C_m twice made sg13g2_inv_4 10 to 45% slow at 1 fF. Corrected, it was within 2.3% over 32 points.
     - serious
     - Built. The capacitances are the stage's charge derivatives, and a capacitance measured with a terminal held is never added again as a separate coupling term.
     - In ``tests/test_model_node_equation.py`` the solver on a linear driver stays within 0.71 mV of the closed form (tolerance 3 mV), the coupling counted twice misses it by 104 mV, and the input charge matches the charge balance within 0.5%. In ``tests/test_model_input_cap.py`` the Liberty C_in of 12.20 fF lies within 0.2% of the transistor-level input charge over the swing and 2.7% below an AC analysis with the output driven in anti-phase (12.57 fF with the input low, 12.51 fF with it high), against the test's limit of 10%. An AC analysis with the output only loaded reads about 8.57 fF, because that output sits at a rail, and the test shows that the 10% check rejects it.
   * - R13
     - Constant output and Miller capacitances cannot carry a multi-stage cell.
     - buf_8 at tt_025C_1v80 with constant C_o and C_m gives an output slew +55% at 1 fF and 1500 ps input, and the internal node is 10% slow. With the capacitance matrix over the node voltages the worst over 32 points is 0.71%.
     - serious
     - Built for single-stage arcs. Every stage carries its capacitance matrix as 2-D tables over its input and output voltage, measured by a slow ramp, with the wiring capacitors added as constants. Planned is the same for multi-stage cells.
     - In ``tests/test_model_against_ngspice.py`` the worst error of the model against transistor-level edges, at four slew and load points and both edges, is 0.166 of signoff's bound. signoff arcs on sg13g2_inv_4 at every corner, worst 0.503 of the bound. buf_1, mux2_1 and the test of a constant-capacitance buf_8 model are not built yet (a later issue).
   * - R14
     - Per-stage 2-D tables cannot hold a stack node that the arc moves.
     - sg13g2_nor2_2 A arc at typ_1p20V_25C gives a rise delay of 54.74 ps in the model against 62.40 ps in ngspice (-12.3%). a21oi_2 A2 arc at tt_025C_1v80 gives a fall delay of 42.20 ps against 32.39 ps (+30%). nor2_2's B arc is within 1.1%.
     - serious
     - Planned. Moving stack nodes become model states with 3-D network tables and their own capacitance row. Until then sg13g2_nor2_2 and sg13g2_nand2_1 are left out by pending rows.
     - Not built yet (issue 3).
   * - R15
     - The disable criterion at the driven rail cannot tell enabled from disabled.
     - ebufn_4 at tt_025C_1v80 with A = 1 and Z held at 1.80 V gives -7.7 pA enabled and -7.5 pA disabled, against 214 uA at 0.90 V.
     - serious
     - Planned. Z is held at half the supply for the current criterion.
     - Not built yet (a later issue).
   * - R16
     - The budget rows did not add up once stack-node tables and ramps were counted.
     - 22 x (40 + 30) s = 12.8 min on 2 cores against 12 min, before stack nodes.
     - minor
     - Rows restated (build 28 min, CI 55 min on 2 cores). The fixed five-corner sample in CI was dropped, and CI builds every corner (case 3 below).
     - The build report records the build's times, and ``flatnetdrive benchmark`` prints those of one corner. The build and ``.ci/run`` times are given in "Characterisation method".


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
