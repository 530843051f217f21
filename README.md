# flatnetdrive

flatnetdrive characterises standard cells as current-source driver models, measured with ngspice at every supply and temperature of interest instead of being derated from the nominal corner. From these models its own solver computes every timing arc, and the results are written as Liberty that OpenSTA, Yosys and the `signoff` command read. The method is described in "Characterisation method", and the findings of the design review with the tests that cover them in "Design review".

## Requirements

| tool | use |
|---|---|
| ngspice 45 | every characterisation run and the transistor-level reference runs of the tests |
| ihp-sg13g2 and sky130A under `$PDK_ROOT` | device models, shipped Liberty headers, LEF and Verilog models |
| Icarus Verilog (`iverilog`, `vvp`) | truth tables of the kit's Verilog models |
| Yosys and OpenSTA (`sta`) | the test that maps a small design with each written library and reads it back |
| Python 3.11 with venv, numpy, numba, scipy, pandas and matplotlib | the package; numba compiles the solver's kernel on first use and caches it beside the source |
| pytest | the tests |
| GNU make | the Makefile |
| `signoff` | netlist extraction and the sign-off of every written library |
| Magic | writes the extracted netlists for `signoff extract` |

The project needs `signoff` as a tool. A library is signed off only when the last line of `signoff run` is `SIGNOFF PASS`. `SIGNOFF OPEN` means that every item that failed stands in `signoff/pending`, and signoff then exits with 0.

## Building and testing

On a fresh machine `make` creates the Python environment itself (`python3 -m venv .venv`, then `pip install -e '.[test]'` into it) and installs again whenever `pyproject.toml` changes.

| command | does |
|---|---|
| `make` | runs `flatnetdrive build` for every kit that has a signoff configuration, writing `build/lib/KIT/*.lib` |
| `make test` | runs `make`, then the pytest tests, then `signoff run signoff/KIT.toml` whole for every such kit, and fails when any of them fails |
| `make pending` | runs `flatnetdrive pending`, which prints `signoff/pending` and fails if the list holds an accuracy-gate row |
| `make clean` | removes `build/` |
| `.ci/run` | the CI job, described below |

Note that `make test` passes on `SIGNOFF OPEN`, because signoff exits with 0 then. Read the verdict on the last line of the signoff output.

An accuracy-gate row is a pending row under signoff's `arcs` or `reference` check, under a goal on a median, or under a `[[spec]]` row that is not a stretch row. The one exception is an `arcs` row that names a single leakage state and whose reason starts with `tool:`, because signoff compares leakage to a factor and its own leakage run adds options of its own after the project's.

`.ci/run` installs with apt only those of make, Icarus Verilog, ngspice, Yosys, patch and python3-venv that the machine lacks. It stops when `signoff`, `magic` or OpenSTA's `sta` is not installed or `PDK_ROOT` is not set. It then runs `make test` and `make pending`, and fails when either of them fails. The Python packages come from the Makefile's environment.

The command line is

    flatnetdrive build [--kit K] [--cell C] [--corner X] [--write C] [--jobs N]
    flatnetdrive index [--kit K] [--jobs N]
    flatnetdrive benchmark --kit K --corner X
    flatnetdrive budget [--points F]
    flatnetdrive outcap [--kit K] [--corner X] [--jobs N] [--pending F]
    flatnetdrive step-study COARSE FINE --kit K --corner X [--corner X ...]
    flatnetdrive pending [--file F]

`--kit`, `--cell`, `--corner` and `--write` of `build` may be repeated. With no `--kit`, every kit with a file `signoff/KIT.toml` is built, and `--jobs` defaults to the number of cores the process may run on. Every requested cell is characterised at every requested corner, and each corner's Liberty holds the cells that `signoff/pending` does not leave out there. A corner whose cells are all left out gets no Liberty file. A cell named by `--write` is written into the Liberty of every built corner whatever `signoff/pending` says, which is how the fault builds of the signoff configurations write the cell that their patch touches. The build log and `build/reports/build_KIT.json` list the cells characterised and written at each corner, and the pending row of each cell left out. `flatnetdrive index` refines the Liberty index of every arc at the kit's nominal corner and writes `lib/KIT/index.json`, which is committed and from which `build` starts every corner's tables. It must be run again when a cell or an arc is added. `flatnetdrive benchmark` characterises every cell of the kit at one corner without the run cache, refines the nominal index, tabulates every cell and writes the corner's Liberty with the cells that `signoff/pending` does not leave out, all in one process, and prints the time of each of the three steps, the time of each session, and the numbers of segments and of distinct branch tables measured. It then starts the solver's compiled kernel in a fresh process, once into an empty cache and once from that cache, and prints both times, and it solves each cell's first combinational arc over its index with both edges in one batch and prints the cost of a lumped-load case per cell and over them all. Run under `taskset -c 0`, it gives the budget figures of one core. `flatnetdrive budget` splits the model's error at each point of `tests/cases/low_supply_points.toml` (or of `--points`) into start state, currents, charges and solver step, by substituting each in turn and solving the point again against one ngspice transient, and prints the table of "Characterisation method". `flatnetdrive outcap` compares the output capacitance of every cell's model at every corner of each kit with an ngspice AC analysis of the extracted cell, one corner to a worker process, prints per corner the verdict of each cell class and the worst point of each cell, writes `build/reports/outcap.json`, and exits with 1 when a written cell misses its class bound or a point cannot be measured. Cells that `signoff/pending` (or the file given by `--pending`) leaves out at a corner are measured and printed with their pending row, and their misses do not fail it. `make test` runs it after the build and before pytest. `flatnetdrive step-study` compares two build folders made with different current steps (each with its corner's Liberty, `reports/outcap.json` and, for sky130, the disable bench's printed figures in `reports/disable/CORNER.txt`), prints the largest move of every Liberty table kind, output-capacitance class and bench figure in tenths of its bound with the entry, and exits with 1 when a move is past a tenth and with 2 when an input is missing or garbled. `flatnetdrive pending` is the command behind `make pending`. It exits with 1 when the list holds a row of an accuracy gate, or a row of the project's own keys that carries an output-capacitance miss (a key part that starts with `output-cap` or `outcap`, or a reason that cites `flatnetdrive outcap`), because a cell that misses that check is left out by its `KIT:liberty:CELL/CORNER/present` row instead.

## Present state

All five IHP cells (sg13g2_inv_4, sg13g2_nor2_2, sg13g2_mux2_1, sg13g2_nand2_1 and sg13g2_buf_1) are characterised and written at all eleven IHP corners, and the five sky130 cells (sky130_fd_sc_hd__buf_8, sky130_fd_sc_hd__a21oi_2, the three-state sky130_fd_sc_hd__ebufn_4, sky130_fd_sc_hd__inv_1 and sky130_fd_sc_hd__nand2_1) are characterised at all eleven sky130 corners and written at the nine tt corners, less a21oi_2 and nand2_1 at tt_n40C_1v40, where their output capacitance misses its class bound, and ebufn_4 there, whose disable delay misses ngspice near an input slew of 18.3 ps. `flatnetdrive outcap` compares the output capacitance of every cell with an AC analysis at every corner of both kits, and every written cell lies within its class bound. ebufn_4 carries its enable and disable arcs and the capacitance of Z with the driver off, and its disable delay is compared with ngspice by the bench `disable` of the sky130 configuration. The stack nodes of the multi-input cells, the internal nodes of the buffers and the select inverter's output of the mux are states of the model. On a combinational arc every state starts an edge from the cell's own operating point in ngspice, while an enable edge of ebufn_4 starts from the short pull of Z described in "Characterisation method". Every ngspice run of the project, and every simulation of signoff, takes one gmin (1e-20) from `[spice] options` of the signoff configurations, small enough for the leakage to be the cell's and for a floating stack node to start where signoff's own runs start it. The IHP configuration ends with `SIGNOFF PASS`, its length fault on the mux included. The two ss corners of sky130 miss signoff's reference median and are left out by rows of `signoff/pending`, each with its measured error. At some sky130 states at -40 C signoff's own leakage run, whose `.option` line follows the project's with `abstol=1e-9` and `vntol=1e-5`, still differs from the written figure by more than its factor, and those states stand in `signoff/pending` with a reason that starts with `tool:`, so the sky130 configuration ends with `SIGNOFF OPEN`. The rows of `signoff/pending` that are not signoff's (the steps not built yet and the project's measured misses) still stand, so nothing is released. The Liberty of each kit's nominal corner is committed under `lib/`, and signoff's `rebuilt` check compares it with the one just built.

## Layout

| path | contents |
|---|---|
| `flatnetdrive/` | the package (`kits`, `netlist`, `tables`, `csm`, `ngspice`, `arcs`, `solver` with its compiled `kernel`, `liberty` with its reader `libreader`, `transient`, `budget`, `outcap`, `stepstudy`, `build`, `cli`) |
| `flatnetdrive/decks/` | ngspice deck templates for the free- and forced-output operating points of every cell state, the stage summary, the segment current sweeps and charge ramps of a session, the transistor-level edges of an arc, and the AC analysis of the output capacitance |
| `signoff/` | the signoff configurations and the locked limits of both kits, and `pending` |
| `lib/` | the committed Liberty samples, written by `flatnetdrive build --kit KIT`, and each kit's `index.json`, written by `flatnetdrive index --kit KIT` |
| `sta/` | Tcl for OpenSTA: `read_mapped.tcl` reads a netlist that Yosys mapped with a written library |
| `benches/` | the deck `disable.sp`, which times the TE_B to Z disable of ebufn_4 in ngspice, and `disable.py`, the command of signoff's bench `disable`, which runs that deck at the corner that signoff names, compares the held delays with the corner's three_state_disable tables, and prints the pulled delays as figures of ngspice alone |
| `tests/` | pytest tests, with own inputs in `tests/cases/`, extracted netlists from `signoff extract` in `tests/fixtures/` and planted faults in `tests/faults/` |
| `doc/` | the method reference and the design review table |
| `Makefile`, `.ci/run` | build, tests and CI |
| `build/` | generated and never committed: `extracted/` netlists, `models/KIT/CORNER/CELL.npz`, `lib/KIT/`, `reports/`, the run cache in `cache/` and `run/`, and signoff's output in `signoff/` |
