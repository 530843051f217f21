# flatnetdrive

flatnetdrive characterises standard cells as current-source driver models, measured with ngspice at every supply and temperature of interest instead of being derated from the nominal corner. From these models its own solver computes every timing arc, and the results are written as Liberty that OpenSTA, Yosys and the `signoff` command read.

## Requirements

| tool | use |
|---|---|
| ngspice 45 | every characterisation run |
| ihp-sg13g2 and sky130A under `$PDK_ROOT` | device models, shipped Liberty headers, LEF and Verilog models |
| Icarus Verilog (`iverilog`, `vvp`) | truth tables of the kit's Verilog models |
| Python 3.11 with numpy, scipy, pandas and matplotlib | the package |
| pytest | the tests |
| `signoff` | netlist extraction and the sign-off of every written library |
| Magic | writes the extracted netlists, and `.ci/run` stops without it |

The project needs `signoff` as a tool. A library is signed off only when the last line of `signoff run` is `SIGNOFF PASS`. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, and it exits with 0.

## Building and testing

On a fresh machine the Makefile creates the environment itself with `python3 -m venv .venv && .venv/bin/pip install -e '.[test]'`.

| command | does |
|---|---|
| `make` | runs `flatnetdrive build` for every kit that has a signoff configuration, writing `build/lib/KIT/*.lib` |
| `make test` | runs `make`, the pytest tests and `signoff run signoff/ihp-sg13g2.toml` whole, and fails when any of them fails |
| `make pending` | prints `signoff/pending` and fails if it holds an accuracy-gate row |
| `make clean` | removes `build/` |
| `.ci/run` | installs what it uses with apt and pip, calls `make test` after `make`, prints `signoff/pending`, and fails if the pending list holds an accuracy-gate row |

Note that `make test` passes on `SIGNOFF OPEN`, because signoff exits with 0 then. Read the verdict on the last line of the signoff output.

An accuracy-gate row is a pending row under signoff's `arcs` or `reference` check, under a goal on a median, or under a `[[spec]]` row that is not a stretch row.

The command line is

    flatnetdrive build [--kit K] [--cell C] [--corner X] [--jobs N]
    flatnetdrive pending [--file F]

`--kit`, `--cell` and `--corner` may be repeated. With no `--kit`, every kit with a file `signoff/KIT.toml` is built, and `--jobs` defaults to the core count. `flatnetdrive pending` is the command behind `make pending`.

## Present state

sg13g2_inv_4 is characterised and written at all eleven IHP corners. The other four IHP cells of the configuration are left out by rows of `signoff/pending`, so `signoff run signoff/ihp-sg13g2.toml` ends with `SIGNOFF OPEN`. sky130 has no signoff configuration yet, because signoff refuses a models run in which no corner has a Liberty file.

## Layout

| path | contents |
|---|---|
| `flatnetdrive/` | the package (`kits`, `netlist`, `csm`, `ngspice`, `arcs`, `solver`, `liberty`, `transient`, `build`, `cli`) |
| `flatnetdrive/decks/` | ngspice deck templates: the characterisation session of one corner and a transistor-level arc edge |
| `signoff/` | the IHP signoff configuration, the locked limits of both kits, and `pending` |
| `tests/` | pytest tests |
| `doc/` | the method reference and the design review table |
| `Makefile`, `.ci/run` | build, tests and CI |
| `build/` | generated and never committed: `extracted/` netlists, `models/KIT/CORNER/CELL.npz`, `lib/KIT/`, `reports/`, the run cache in `cache/` and `run/`, and signoff's output in `signoff/` |
