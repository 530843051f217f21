=======================
Characterisation method
=======================

flatnetdrive describes a standard cell by the currents and charges of its channel-connected stages and computes the cell's delay, slew and energy from them with its own solver. Each stage carries a pull-down and a pull-up current table and a capacitance matrix, all over the stage's input and output voltage. The tables are measured in ngspice on the cell's extracted netlist at every corner. The solver integrates the node equations of the stage with a lumped load and a straight input ramp, and the Liberty tables are read from the solved waveforms.

The method follows "The future is frozen: cryogenic CMOS for high-performance computing", section "Standard cells characterization". Every cell is characterised again at each supply and temperature instead of being derated from the nominal corner.

The build covers cells whose arcs cross a single stage and move no stack node. At present sg13g2_inv_4 is characterised at all eleven corners of ihp-sg13g2. The corners are read from the kit's locked limits file under ``signoff/``.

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

The nominal corner is typ_1p20V_25C. A corner whose temperature lies outside -40 to 125 C is marked as an extrapolation in its Liberty ``comment``.


Netlists and stages
===================

The netlist of a cell is the kit's layout extracted with capacitance by ``signoff extract``, which is the very netlist that signoff simulates (``parasitics = "c"``). The build runs ``signoff extract signoff/KIT.toml CELL ... --to build/extracted`` for every cell whose netlist is missing and reuses a netlist that is already there. The extracted subcircuit holds the transistors and the wiring capacitors.

The transistors are grouped into channel-connected stages. Two transistors belong to one stage when they share a drain or source net other than a supply. Each stage must drive exactly one net that is a gate or a port, which is the stage output. The gates of its transistors are the stage inputs, and its other nets are internal nodes. The stages are ordered from the cell inputs towards the outputs, and a loop among them stops the build.

An arc is a related input, an output, a sense and a side state (the levels of the other inputs). For every input and every side state the truth table is read with the input low and with it high. Where the output differs and neither value is high impedance, the pair is an arc, positive unate if the output is high with the input high. The path from the related input to the output must cross a single stage, and a longer path stops the build with the message that multi-stage arcs are not modelled yet. Each arc needs one bias of its stage, which is the switching input with the other stage inputs held at the side state's levels. Arcs with the same bias share its tables.


Characterisation session
========================

All cells of a kit at one corner are characterised in a single ngspice session, so the device models load once per corner. The deck loads the models as signoff does. For IHP it loads the PSP103, PSP103 NQS, R3 and varactor OSDI libraries by ``pre_osdi`` lines written into the deck and then ``cornerMOSlv.lib`` with section ``mos_tt``, ``mos_ss`` or ``mos_ff``. For sky130 it loads ``combined/sky130.lib.spice`` with section ``tt``, ``ss`` or ``ff``. The session holds three groups of instances.

.. list-table::
   :header-rows: 1
   :widths: 14 28 30 28

   * - group
     - instances
     - drive
     - measured
   * - cell states
     - four copies of the whole extracted cell for every input vector
     - inputs at the rails, output free (1e15 Ohm to ground) or forced to 0.3, 0.7 and 0.5 of the supply
     - logic level, high impedance, leakage, operating point
   * - output bank
     - one copy of the stage for every held input value on the current-table axis (49 copies per bias)
     - input held by a source, output tied through an ammeter source to node ``ramp``
     - current tables, DC lines, C_oo, C_io and C_vo
   * - input bank
     - one copy of the stage for every held output value (13 copies per bias)
     - output held by a source, input tied through an ammeter source to node ``ramp``
     - DC lines, C_ii, C_oi and C_vi

A stage copy in a bank holds only the stage's transistors, with its own supply and ground sources, so that the pull-up current (from the stage supply) and the pull-down current (into the stage ground) are read apart. The stage's side inputs are tied to the supply or to ground as its bias demands. The wiring capacitors are left out of the banks and added as constants later.

Both banks are tied to one source, ``VRAMP`` on node ``ramp``. The DC analysis sweeps it, and the transient analysis drives its ramp. The session runs three analyses in this order.

============ ====================================================================== ===============
analysis     source ``VRAMP``                                                       output file
============ ====================================================================== ===============
``op``       not used                                                               ``states.txt``
``dc``       swept from -0.2 to 1.2 times the supply in steps of vdd/80             ``banks.txt``
``tran``     ramped over the same span in 1 ns, steps of at most 5 ps               ``ramps.txt``
============ ====================================================================== ===============

The options are ``reltol=1e-6``, ``abstol=1e-12``, ``vntol=1e-9``, ``chgtol=1e-16``, ``gmin=1e-15``, ``method=gear``, ``maxord=2``, ``itl1=500`` and ``itl2=200``. Before the transient analysis ``reltol`` is set to 1e-5. The voltages of the session scale with the supply as follows.

============================================= ====================================================
quantity                                      value
============================================= ====================================================
current-table axis (held inputs, output bank) -0.1 to 1.1 times vdd in steps of vdd/40, 49 points
held outputs, input bank                      -0.1 to 1.1 times vdd in steps of vdd/10, 13 values
DC sweep                                      -0.2 to 1.2 times vdd in steps of vdd/80
ramp                                          -0.2 to 1.2 times vdd in 1 ns, starting at 0.1 ns
ramp corners                                  parabolas from 40 ps before to 40 ps after each corner
ramp samples used                             those more than 60 ps from each corner
capacitance axis along the ramp               -0.1 to 1.1 times vdd in steps of vdd/80, 97 points
averaging window                              vdd/160 to either side of each capacitance point
============================================= ====================================================

The ramp spans 1.4 times the supply in 1 ns, so its slope is 1.4 vdd per ns (1.68 V/ns at 1.2 V). It starts and ends outside the tables, so that every table entry lies on its straight part.


Current tables
==============

The DC sweep gives, for every copy of the output bank, the current of each terminal as a function of the output voltage. The current into the stage ground is the pull-down current and the current out of the stage supply is the pull-up current. The table axis steps by vdd/40 and falls on every second point of the sweep, so the tables are the sweep's values at those points.

============ =============================== =====================================
table        axes                            current
============ =============================== =====================================
I_pd         (vin, vout)                     into the stage ground
I_pu         (vdd - vin, vdd - vout)         out of the stage supply
============ =============================== =====================================

Each table is held in its own rail-referenced coordinates. Both tables therefore have the same shape and either can stand in the other's place, so a pull-up table written in the pull-down's place gives a model that still switches with the wrong strength and fails on a value. The current into the load at the stage output is I_pu minus I_pd. The axes reach 10% of the supply past each rail, so that overshoot and undershoot stay inside the tables.


Capacitance tables
==================

The capacitances are the charge derivatives of the stage with respect to its own input and output voltage. They come from the one ramp of the session. In the output bank the output follows the ramp with the input held at each table value, and in the input bank the input follows it with the output held at each of the 13 values. For every terminal of every copy the DC current at the same voltage is subtracted from the ramp current, and the rest is divided by the ramp's slope.

The DC current subtracted is that of the same copy in the DC sweep, which runs along the same line, interpolated at the ramp voltage by a cubic spline (scipy's ``CubicSpline``). The 2-D current table is not used for this, because its interpolation error is larger than a capacitive current of a few microamperes. Single samples of the capacitive current scatter near the rails, where the output conductance is largest, so each table entry is the mean of the samples within vdd/160 of its point on a vdd/80 grid. The ramp's corners are rounded by parabolas because the gear steps of ngspice collapse at a sharp corner, and the samples within 60 ps of a corner are not used.

========= ======================= =========== ===========================================
table     quantity                bank        axes
========= ======================= =========== ===========================================
C_oo      dQ_out / dV_out         output      vin on the 49-point axis, vout on 97 points
C_io      dQ_in / dV_out          output      as C_oo
C_vo      dQ_vdd / dV_out         output      as C_oo
C_ii      dQ_in / dV_in           input       vin on 97 points, vout on the 13 values
C_oi      dQ_out / dV_in          input       as C_ii
C_vi      dQ_vdd / dV_in          input       as C_ii
========= ======================= =========== ===========================================

The rows of the ground terminal are measured and stored as well, but nothing uses them. The supply rows C_vo and C_vi give the charge drawn from the supply while the nodes move and are used for the switching energy.

A capacitance measured with the other terminal held by a source already contains the coupling to that terminal. The solver therefore uses the four stage terms as they are and never adds a separate Miller capacitor.

The wiring capacitors of the extracted netlist are added to the node equations as constants. A capacitor between two nodes of the arc couples them, and a capacitor to a supply or to any other net loads its node. A capacitor to the positive supply also adds its current to the supply current.


Interpolation
=============

Every table is interpolated bicubically with scipy's ``RectBivariateSpline`` (``s = 0``). That class holds the edge value outside its grid, so a wrapper continues each table linearly past its axes with the slope at the edge. The derivatives that the solver's Newton iteration uses are those of the spline at the nearest point inside the table.


Operating-point check
=====================

Each bias of a stage that drives a cell output is checked at one point against ngspice. The switching input is held at the supply, the side inputs at their levels, and the output forced to half the supply in the cell-state instances. The model's output current at vin = vdd, vout = vdd/2 is compared with the current of that operating point. The build stops when the two differ by more than 1%, and also when the operating point carries no current. The check catches a swapped or mis-signed table on a value.

The check is made once after the session and again before the cell's Liberty is written. The second time the model current is taken afresh from the stored tables, so a model that changed after characterisation is caught as well.


Logic function and high impedance
=================================

The logic function is found by the DC operating point of the whole extracted cell at every input vector. An output is high impedance for a vector when, with the output forced to 0.3 and to 0.7 of the supply, its current stays below 1% of the drive current, which is the largest forced current over every vector. Otherwise the free output must settle above 90% of the supply (a one) or below 10% (a zero), and any other level stops the build. A floating output is never read from its settled voltage, because leakage can park it anywhere between the rails.

The kit's Verilog model is run in Icarus Verilog over every input vector (``-DFUNCTIONAL``, zero unit delay), where x and z both count as high impedance. The arcs are planned from the Verilog truth table, and the transistors must give the same table at every corner or the build stops. The Liberty ``function`` is the sum of products of the output's ones, merged by the Quine-McCluskey method. A truth table that lacks an input vector stops the Liberty writer with an error.


Leakage
=======

The leakage of an input state is the power of every source at that state in the free cell-state instance. These are the cell's supply and each input held high, because gate leakage drawn from a high input is leakage of the cell. Each high input has its own source in that instance for this reason. Every source sits at the supply voltage, so the state's leakage is the supply times the sum of their currents. Liberty receives one ``leakage_power`` group per state with its ``when`` condition, and ``cell_leakage_power`` is the mean over the states.


Solver
======

The solver integrates the node equations of an arc. The nodes are the driven input and the stage output, and the load capacitance is added at the output.

.. math::

   \sum_j C_{kj}(V)\,\frac{dV_j}{dt} = I_k(V),
   \qquad I_{out} = I_{pu}(V_{DD} - V_{in},\, V_{DD} - V_{out}) - I_{pd}(V_{in},\, V_{out})

The capacitance matrix is assembled at each step from the stage tables, the wiring constants and the load. The input voltage follows the ramp, so its column moves to the right-hand side with the ramp's slope. Each step applies the trapezoidal rule with the capacitance taken at the step's midpoint,

.. math::

   C\!\left(\tfrac{V_0 + V_1}{2}\right)(V_1 - V_0) = \tfrac{h}{2}\,\bigl(I(V_0) + I(V_1)\bigr),

and solves it for the new state by Newton iteration.

========================== ==========================================================================
item                       value
========================== ==========================================================================
Newton iteration           at most 12 iterations, each update limited to 0.2 vdd, converged below 1 uV
Newton matrix              C at the midpoint less h/2 times the current derivatives at the new point
step error                 1/6 of the difference from an explicit second-order predictor
first step after a break   forward Euler predictor, 1/2 of the difference
error tolerance            2e-4 times vdd
next step                  0.9 (tolerance / error)^(1/3) times the step, between 0.25 and 2 times
failed Newton iteration    step cut to 0.25 times and taken again
first step                 the ramp's duration / 50, at most 1 ps and at least 10 fs
breakpoints                start and end of the ramp, landed on exactly
end of a case              ramp ended and output within 0.5% of vdd from its final rail
step-count limit           20,000 step attempts per batch, after which the solve fails
========================== ==========================================================================

After a breakpoint the step is at least the ramp's duration / 50 again. A solve is one call over numpy arrays for a batch of cases, such as every slew and load of a Liberty table, and each case keeps its own time and step.

The supply charge and the input charge are summed over the accepted steps by the step's own rule. The capacitances are taken at the step's midpoint and the pull-up current by the trapezoidal rule, so that the sums hold across the corners of the input ramp.

For a Liberty edge the input ramps from rail to rail, starting at 5 ps, over the slew times ``slew_derate_from_library`` divided by the share of the swing between the slew thresholds. Every state node starts at the output's level before the edge.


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

The supply current of the model is the pull-up current plus C_vi and C_vo times the rates of the input and output, plus the current of the wiring capacitors to the supply. Its value at the start of the edge is taken as leakage.

.. math::

   E = V_{DD} \int \bigl(I_{DD}(t) - I_{DD}(0)\bigr)\,dt \;-\; C_L\, V_{DD}\, \Delta V_{out}

The last term applies only to the edge on which the output rises. The energies are written as ``rise_power`` and ``fall_power`` of ``internal_power``, by the output's direction.

The input charge is the integral of the input current, which is C_ii and C_io times the node rates plus the current of the wiring capacitors at the input. The input capacitance of a rising input is that charge over the supply, and of a falling input its negative over the supply. The pin's ``rise_capacitance`` and ``fall_capacitance`` are the means over the pin's arcs, and its ``capacitance`` is the mean of the two.


Liberty index
=============

The tables are indexed by input slew and total output capacitance. Each arc starts from 7 geometric points per axis and is refined until the bilinear value at the centre of every table cell lies within half of signoff's bound of the solved value. The absolute floor of the bound matters where a delay is small.

=========================== ================================================================================
item                        IHP value
=========================== ================================================================================
starting index              7 geometric points per axis
slew axis                   10 ps to 2.6 ns
load axis                   0.5 fF to the load at which the slower output transition at 10 ps reaches 1.3 ns
refinement bound            2.5% or 1 ps of the solved value, whichever is larger
tables refined              ``cell_rise``, ``rise_transition``, ``cell_fall``, ``fall_transition``
points per axis             at most 24
=========================== ================================================================================

The top load is found at the nominal corner by bisection on a log scale between 1 fF and 20 pF in 12 steps, with both input edges solved at each step. In each pass the refinement solves every grid point and every cell centre. For each cell that misses, it also solves the midpoints of the cell's edges along slew and along load, and adds the midpoint on the axis whose edge misses more. When an axis would pass 24 points, the intervals with the worst centres are kept. The pass repeats until every centre is within the bound or no point can be added. Solved points are kept, so no point is solved twice for one arc at one corner.

The index of every arc is refined once at the nominal corner. At every other corner the refinement starts from the nominal index and adds points only where that corner needs them. A table that reaches 24 points and still misses is written as it stands. The build report records the worst centre error of every arc as a share of the half bound, so such a table shows a share above 1.

For sg13g2_inv_4 the refined index has 13 slew points and 14 load points at all eleven corners (build report of ``flatnetdrive build --kit ihp-sg13g2``).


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
output pin              ``function``, ``max_capacitance`` at the smallest last load point of its arcs
``timing``              per arc, with ``when`` and ``sdf_cond`` for a side state, and the four timing tables
``internal_power``      per arc, ``rise_power`` and ``fall_power``
======================= ============================================================================

A cell that signoff/pending names at a corner as ``KIT:liberty:CELL/CORNER/present`` is left out of that corner's Liberty, and a row ``KIT:liberty:CORNER/present`` leaves out the whole corner. The cell and corner fields may hold ``*``. Leaving a cell out is therefore a committed row with its reason. A row without a reason stops the build with the file and line.


ngspice runs and the cache
==========================

Decks are rendered from templates in ``flatnetdrive/decks/`` with ``string.Template``. Each deck begins with its title line and a comment that names the ngspice version, the version of the output parser and the sha256 of every model, OSDI and netlist file it loads, so that the deck text changes whenever any of them does. The cache key is the sha256 of the deck text. The parsed results and the last lines of the log are stored under ``build/cache/`` and written to a temporary name before they are renamed into place.

Every worker process has its own run folder for each kit (``build/run/KIT/wPID/``). The IHP OSDI libraries are loaded by lines in the deck, never from a ``.spiceinit``, because a stray ``.spiceinit`` of the other kit makes every sky130 run fail. ngspice runs with one thread. The output files of a run are deleted before ngspice starts, so a file left by an earlier failed run is never read. A run fails, and is not cached, on a non-zero exit, an error line in the log, an aborted analysis, a missing output file or a NaN, and the error names the deck and the log.

A run has no time-out. Its limits are counts, namely the iteration limits of the deck (``itl1`` and ``itl2``) and the solver's limit on step attempts.

The build runs one process per corner for the sessions and for the Liberty tables, with as many workers as ``--jobs``. The nominal index is refined in between, one process per cell.


Transistor-level edges
======================

The module ``transient`` runs the edges of an arc on the whole extracted cell in ngspice, one instance per case, under the same straight input ramp (starting at 20 ps) and a lumped load. The side inputs are held at the arc's side state. The deck uses ``reltol=1e-5``, ``abstol=1e-14``, ``method=gear`` and a fixed step limit of 1 ps. Each case gives the delay, the output transition, the input charge and the supply charge beyond the initial supply current. The tests compare the model with these runs, and one test checks that the 1 ps limit gives the output transition within 1% of a run with 0.2 ps steps.


Build report
============

``flatnetdrive build`` writes ``build/reports/build_KIT.json`` with the time of each corner's session, of the nominal refinement and of each corner's Liberty tables, the total time, the cells written at each corner, and for every arc its index size and worst centre share. The times are wall-clock times measured inside each worker.


Run times
=========

``flatnetdrive benchmark`` runs in one process. The figures below were printed by ``taskset -c 0 flatnetdrive benchmark --kit ihp-sg13g2 --corner C`` with the one cell built, sg13g2_inv_4.

=================================== ============== ==============
step                                typ_1p20V_25C  typ_0p96V_m40C
=================================== ============== ==============
characterisation session, uncached  11.6 s         12.9 s
nominal index                       9.4 s          9.2 s
Liberty tables of the corner        3.4 s          3.6 s
=================================== ============== ==============

In ``.ci/run`` on a fresh clone with an empty HOME and 8 cores, the whole IHP build (``flatnetdrive build``, eleven corners, 8 workers, empty run cache) took 47.6 s and the whole job 2 min 49 s. On two cores (``taskset -c 0,1 bash .ci/run`` on a fresh clone) it took 4 min 4 s, of which the build took 111 s, the tests 54 s and signoff about 30 s.


Results
=======

The figures below are from ``signoff run signoff/ihp-sg13g2.toml`` on the build of all eleven corners. The verdict is ``SIGNOFF OPEN``. The checks logic, arcs, reference, lock and rebuilt pass. The liberty check passes except for the ``present`` items of the four cells not built, which stand under their pending rows. The checks spec, goals and faults do not apply yet. All 143 items of the arcs check pass.

The table gives, for each corner, the worst ratio of the timing error to signoff's bound, max(5% of ngspice, 2 ps), over the grid and between-grid items of the arcs check.

=============== ===== ==========================================
corner          ratio worst item
=============== ===== ==========================================
typ_1p20V_m40C  0.242 ``rise_transition`` between grid points
typ_1p20V_25C   0.152 ``cell_fall`` between grid points
typ_1p20V_125C  0.283 ``cell_rise`` between grid points
typ_1p08V_m40C  0.323 ``cell_fall`` between grid points
typ_1p08V_25C   0.166 ``fall_transition`` between grid points
typ_1p08V_125C  0.127 ``fall_transition`` between grid points
typ_0p96V_m40C  0.071 ``rise_transition`` on a grid point
typ_0p96V_25C   0.229 ``cell_fall`` between grid points
typ_0p96V_125C  0.503 ``cell_rise`` between grid points
slow_1p08V_125C 0.047 ``rise_transition`` on a grid point
fast_1p32V_m40C 0.180 ``cell_fall`` between grid points
=============== ===== ==========================================

The worst item overall is ``cell_rise`` at typ_0p96V_125C, slew 1422 ps and load 4.355 fF, where the table gives 116.3 ps and ngspice 119.3 ps. The leakage of every input state agrees with signoff's ngspice figure, taken over all sources, to the printed digits at every corner (314.1 pW for state A at typ_1p20V_25C). At typ_1p20V_25C the switching energy is 10.68 fJ against 10.67 fJ from ngspice (slew 10 ps, load 0.5 fF), and the pin capacitance 12.20 fF against 12.21 fF.

The reference check compares the written tables with the kit's shipped Liberty at the three corners that the kit ships, over 528 entries at each, and its limit is a median error of 10%.

=============== ============
corner          median error
=============== ============
typ_1p20V_25C   8.55%
slow_1p08V_125C 7.10%
fast_1p32V_m40C 8.56%
=============== ============


Present limits
==============

The build stops on an arc that crosses more than one stage, so sg13g2_buf_1 and sg13g2_mux2_1 stand in signoff/pending. The 2-D tables cannot hold a stack node that an arc moves, so sg13g2_nor2_2 and sg13g2_nand2_1 stand there too until stack nodes become model states. sky130hd is left out whole by a pending row and has no signoff configuration. Three-state arcs, the disabled-output capacitance and the comparison of the output capacitance with an AC analysis are not built, and each has its row in signoff/pending.
