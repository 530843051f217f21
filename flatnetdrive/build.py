import fnmatch
import json
import os
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from . import csm, kits, liberty, netlist

OP_CHECK_LIMIT = 0.01


class BuildError(RuntimeError):
    pass


def read_pending(path):
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        if key.count(":") < 1 or not reason.strip():
            raise BuildError(f"{path}:{number}: a row needs a key and a reason: {line!r}")
        rows.append((key, reason.strip()))
    return rows


def left_out(rows, kit_name, cell, corner):
    """Whether a pending row leaves the cell out of the corner's Liberty."""
    for key, _ in rows:
        parts = key.split(":", 2)
        if len(parts) != 3 or parts[1] != "liberty" or not fnmatch.fnmatchcase(kit_name, parts[0]):
            continue
        item = parts[2]
        if fnmatch.fnmatchcase(f"{cell}/{corner}/present", item):
            return True
        if item.count("/") == 1 and fnmatch.fnmatchcase(f"{corner}/present", item):
            return True
    return False


def build_root():
    return Path(os.environ.get("FLATNETDRIVE_BUILD", kits.ROOT / "build"))


def model_path(kit, corner, cell):
    return build_root() / "models" / kit / corner / f"{cell}.npz"


def liberty_path(kit, corner_name):
    return build_root() / "lib" / kit.name / f"{kit.lib_name}_{corner_name}.lib"


def _check_operating_point(model):
    error = csm.op_check_error(model)
    if error > OP_CHECK_LIMIT:
        raise BuildError(f"{model.cell} at {model.corner}: model current differs from the ngspice "
                         f"operating point by {error:.1%}")


def _characterise_corner(kit_name, corner_name, cell_paths, truths):
    kit = kits.load_kit(kit_name)
    corner = kit.corner(corner_name)
    start = time.perf_counter()
    models = csm.characterise(kit, corner, cell_paths, truths)
    elapsed = time.perf_counter() - start
    for name, model in models.items():
        _check_operating_point(model)
        model.save(model_path(kit_name, corner_name, name))
    return corner_name, elapsed


def _liberty_corner(kit_name, corner_name, cells, index, known=None):
    kit = kits.load_kit(kit_name)
    corner = kit.corner(corner_name)
    thresholds = kits.liberty_header(kit.shipped_liberty())
    sizes = kits.lef_sizes(kit.lef())
    start = time.perf_counter()
    written = []
    report = {}
    for cell in cells:
        model = csm.CellModel.load(model_path(kit_name, corner_name, cell))
        _check_operating_point(csm.recheck_operating_point(model))
        tables = liberty.characterise_arcs(model, thresholds, index=index.get(cell), known=(known or {}).get(cell))
        width, height = sizes[cell]
        written.append((model, tables, width * height))
        report[cell] = {liberty.arc_name(t.arc): dict(points=[len(t.slews), len(t.loads)],
                                                      worst_centre=t.worst_centre) for t in tables}
    if written:
        liberty.write_library(liberty_path(kit, corner_name), kit, corner, thresholds, written,
                              corner.extrapolated)
    return corner_name, time.perf_counter() - start, report


def nominal_index(kit, cell, thresholds):
    """Index of every arc of a cell, refined at the kit's nominal corner, and the points solved."""
    model = csm.CellModel.load(model_path(kit.name, kit.nominal, cell))
    arcs, defaults = liberty.liberty_arcs(model)
    result = {}
    solved = {}
    solvers = {}
    tops = {}
    for arc in arcs:
        tops[arc] = liberty.max_load(model, arc, thresholds, kit.slew_range_ns[0] * 1e-9,
                                     kit.max_transition_ns * 1e-9)
        solvers[arc] = liberty.ArcSolver(model, arc, thresholds)
    for arc, states in defaults:
        # the slowest side state reaches the transition limit first
        tops[arc] = min(tops[state] for state in states)
    starts = {arc: (liberty.start_index(kit.slew_range_ns[0] * 1e-9, kit.slew_range_ns[1] * 1e-9),
                    liberty.start_index(kit.load_min_pf * 1e-12, tops[arc])) for arc in tops}
    for arc, states in defaults:
        solvers[arc] = liberty.SlowestSolver([solvers[state] for state in states], *starts[arc])
    for arc, solver in solvers.items():
        slews, loads, _ = liberty.refine(solver, *starts[arc])
        result[liberty.arc_name(arc)] = (slews, loads)
    for arc in arcs:
        solved[liberty.arc_name(arc)] = solvers[arc].known
    return result, solved


def build(kit_name, cells=None, corners=None, jobs=None, log=print, pending_path=None):
    kit = kits.load_kit(kit_name)
    pending = read_pending(pending_path or kits.ROOT / "signoff" / "pending")
    corners = corners or [c.name for c in kit.corners]
    for name in corners:
        kit.corner(name)
    wanted = cells or kit.cells
    unknown = [c for c in wanted if c not in kit.cells]
    if unknown:
        raise BuildError(f"{', '.join(unknown)} not in the {kit.name} cell list")
    plan = {corner: [c for c in wanted if not left_out(pending, kit.name, c, corner)] for corner in corners}
    needed = sorted({c for cells_ in plan.values() for c in cells_})
    if not needed:
        log("every requested cell is left out by signoff/pending; nothing to build")
        return {}
    jobs = jobs or len(os.sched_getaffinity(0))
    times = {"start": time.perf_counter()}

    paths = netlist.extract(kit, needed)
    truths = {}
    for cell in needed:
        parsed = netlist.parse_cell(paths[cell], cell)
        truths[cell] = netlist.verilog_truth(kit, cell, parsed.inputs, parsed.outputs)

    session = {}
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(_characterise_corner, kit.name, corner,
                               {c: paths[c] for c in cells_}, truths)
                   for corner, cells_ in plan.items() if cells_]
        for future in futures:
            corner, elapsed = future.result()
            session[corner] = elapsed
            log(f"characterised {kit.name} {corner} in {elapsed:.1f} s")

    thresholds = kits.liberty_header(kit.shipped_liberty())
    nominal = kit.nominal
    if nominal not in corners:
        with ProcessPoolExecutor(max_workers=1) as pool:
            pool.submit(_characterise_corner, kit.name, nominal,
                        {c: paths[c] for c in needed}, truths).result()
    index_start = time.perf_counter()
    index = {}
    solved = {}
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = {cell: pool.submit(nominal_index, kit, cell, thresholds) for cell in needed}
        for cell, future in futures.items():
            index[cell], solved[cell] = future.result()
    index_time = time.perf_counter() - index_start

    lib_times = {}
    report = {}
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        # the nominal corner's tables reuse the points its index solved
        futures = [pool.submit(_liberty_corner, kit.name, corner, cells_, index,
                               solved if corner == nominal else None)
                   for corner, cells_ in plan.items()]
        for future in futures:
            corner, elapsed, arcs_report = future.result()
            lib_times[corner] = elapsed
            report[corner] = arcs_report
            log(f"wrote {kit.name} {corner} Liberty in {elapsed:.1f} s")

    total = time.perf_counter() - times["start"]
    summary = dict(kit=kit.name, jobs=jobs, session_s=session, index_s=index_time, liberty_s=lib_times,
                   total_s=total, cells=plan, arcs=report)
    out = build_root() / "reports" / f"build_{kit.name}.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(summary, indent=1, default=_json_default))
    log(f"built {kit.name}: {len(corners)} corners in {total:.1f} s on {jobs} workers")
    return summary


def _json_default(value):
    if isinstance(value, np.ndarray):
        return value.tolist()
    raise TypeError(type(value))


GATE_CHECKS = ("arcs", "reference")


def accuracy_gates(rows, gated_specs=()):
    """Pending rows that would stand on an accuracy gate, which the pending list may never hold."""
    found = []
    for key, reason in rows:
        parts = key.split(":")
        if len(parts) < 2:
            raise BuildError(f"pending key {key!r} has no check")
        check = parts[1]
        if check in GATE_CHECKS:
            found.append(key)
        elif check == "goals" and len(parts) > 2 and "median" in parts[2]:
            found.append(key)
        elif check == "spec" and len(parts) > 2 and any(
                fnmatch.fnmatchcase(spec, parts[2].split("/")[0]) for spec in gated_specs):
            found.append(key)
    return found


def gated_specs(config_paths):
    """Names of the [[spec]] rows that gate: every row without stretch = true."""
    import tomllib
    names = []
    for path in config_paths:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
        names += [row["name"] for row in config.get("spec", []) if not row.get("stretch", False)]
    return names


def benchmark(kit_name, corner_name, log=print):
    """Budget figures on one core: an uncached session, the nominal index, one corner's tables."""
    kit = kits.load_kit(kit_name)
    corner = kit.corner(corner_name)
    pending = read_pending(kits.ROOT / "signoff" / "pending")
    cells = [c for c in kit.cells if not left_out(pending, kit.name, c, corner_name)]
    if not cells:
        raise BuildError(f"every {kit.name} cell is left out at {corner_name}")
    paths = netlist.extract(kit, cells)
    truths = {}
    for cell in cells:
        parsed = netlist.parse_cell(paths[cell], cell)
        truths[cell] = netlist.verilog_truth(kit, cell, parsed.inputs, parsed.outputs)

    stats = {}
    start = time.perf_counter()
    models = csm.characterise(kit, corner, paths, truths, cache=False, stats=stats)
    session = time.perf_counter() - start
    for name, model in models.items():
        _check_operating_point(model)
        model.save(model_path(kit.name, corner_name, name))
    if corner_name != kit.nominal:
        for name, model in csm.characterise(kit, kit.corner(kit.nominal), paths, truths).items():
            model.save(model_path(kit.name, kit.nominal, name))

    thresholds = kits.liberty_header(kit.shipped_liberty())
    start = time.perf_counter()
    index = {cell: nominal_index(kit, cell, thresholds)[0] for cell in cells}
    refine_time = time.perf_counter() - start
    _, tables_time, _ = _liberty_corner(kit.name, corner_name, cells, index)
    figures = dict(cells=len(cells), session_s=session, sessions_s=stats["sessions_s"],
                   branch_tables=stats["branch_tables"], segments=stats["segments"],
                   nominal_index_s=refine_time, liberty_corner_s=tables_time)
    sessions = ", ".join(f"{group} {seconds:.1f} s" for group, seconds in stats["sessions_s"].items())
    log(f"benchmark {kit.name} {corner_name}, one core, {len(cells)} cells: "
        f"characterisation {session:.1f} s uncached ({sessions}), {stats['segments']} segments, "
        f"{stats['branch_tables']} distinct branch tables measured, nominal index {refine_time:.1f} s, "
        f"Liberty tables of the corner {tables_time:.1f} s")
    return figures
