import json
import math
import os
from concurrent.futures import ProcessPoolExecutor
from dataclasses import asdict, dataclass

import numpy as np

from . import build, kernel, kits, netlist, ngspice
from .csm import FORCED_TOLERANCES, NOT_SETTLED, TRANSIENT_OP, CellModel, _Deck, sensitising_states
from .netlist import POSITIVE, SUPPLIES, instance_nets
from .solver import ArcModel, SolverError, settle, stage_cone

SHARES = (0.1, 0.5, 0.9)     # output voltages as shares of the supply
# low enough that a node behind a device near its threshold follows the output (a21oi_2's
# a_27_297 read 0.4 to 0.6 fF less at 100 MHz), high enough that a node between two off
# devices stays capacitive
FREQUENCY = 10e6
CLASSES = ("single stage", "multi-stage", "three-state, driver on", "three-state, driver off")
# half the smallest spread of C_oo over the output swing per class, measured at 251f448
BOUNDS = {"single stage": 0.083e-15, "multi-stage": 0.215e-15, "three-state, driver on": 0.191e-15,
          "three-state, driver off": 4.18e-15}
FLAT_SHARE = 0.1             # of the class bound, between a reading and those at a third and three times
SWEEP = (1e5, 1e9)
PER_DECADE = 40
# every frequency f of the first sweep has exact readings at f/3 and 3f in the other two
SCALES = {"outcap.raw": 1.0, "outcap_third.raw": 1 / 3, "outcap_triple.raw": 3.0}
MATCH = 1e-6                 # relative, between a swept frequency and the expected one


class OutcapError(RuntimeError):
    pass


@dataclass
class Point:
    kit: str
    cell: str
    output: str
    group: str
    inputs: tuple
    vector: tuple
    share: float
    voltage: float
    related: str = None
    c_model: float = None
    c_ac: float = None
    problem: str = None
    corner: str = None
    written: bool = True
    pending: str = None
    frequency: float = None
    c_third: float = None
    c_triple: float = None

    @property
    def label(self):
        return vector_label(self.inputs, self.vector)

    @property
    def difference(self):
        if self.c_model is None or self.c_ac is None:
            return None
        return abs(self.c_model - self.c_ac)


def vector_label(inputs, vector):
    return ",".join(f"{pin}={level}" for pin, level in zip(inputs, vector))


def fan_in(stages, output):
    """Stage records that drive `output`, directly or through other stages."""
    by_output = {stage["output"]: stage for stage in stages}
    found = []
    pending = [output]
    while pending:
        stage = by_output.get(pending.pop())
        if stage is not None and stage not in found:
            found.append(stage)
            pending += stage["inputs"]
    return found


def cell_group(model, output, vector):
    column = model.outputs.index(output)
    if any(levels[column] == "z" for levels in model.truth.values()):
        off = model.truth[tuple(vector)][column] == "z"
        return "three-state, driver off" if off else "three-state, driver on"
    return "multi-stage" if len(fan_in(model.stages, output)) > 1 else "single stage"


# model side

def output_network(model, output, vector):
    """ArcModel over the output stage with every fixed node at the vector's level, and the
    voltage of its related input.

    A driven output takes an arc of the cell, and a disabled output the pin that enables its
    driver from this vector (TE_B of ebufn_4). Of several, the one whose path holds the most
    stages is taken, so that the fewest nets are held at the operating point.
    """
    vector = tuple(vector)
    column = model.outputs.index(output)
    if model.truth[vector][column] != "z":
        pins = {pin for out, pin, _, _ in sensitising_states(model.inputs, model.outputs, model.truth)
                if out == output}
    else:
        pins = set()
        for number, pin in enumerate(model.inputs):
            flipped = list(vector)
            flipped[number] = 1 - flipped[number]
            if model.truth[tuple(flipped)][column] != "z":
                pins.add(pin)
    sizes = {}
    for pin in model.inputs:
        if pin in pins:
            try:
                sizes[pin] = len(stage_cone(model.stages, pin, output))
            except SolverError:
                continue
    if not sizes:
        raise OutcapError(f"{model.cell}: no input reaches {output} at {vector_label(model.inputs, vector)}")
    related = max(sizes, key=lambda pin: (sizes[pin], -model.inputs.index(pin)))

    levels = dict(zip(model.inputs, vector))
    network = ArcModel(model, related, output, {pin: level for pin, level in levels.items() if pin != related})
    voltages = model.node_voltages.get(vector)
    if voltages is None:
        raise OutcapError(f"{model.cell} has no operating point of {vector_label(model.inputs, vector)}")
    # the constructor holds other stages' nets at the related input's low state
    for number, net in enumerate(network.nodes[1:network.driven]):
        if net in levels:
            continue
        if net not in voltages:
            raise OutcapError(f"{model.cell}: the operating point of {vector_label(model.inputs, vector)} "
                              f"lacks {net}")
        network.levels[number] = voltages[net]
    return network, model.vdd * levels[related]


def reduced_admittance(conductance, capacitance, free, port, omega):
    """Admittance into `port` with the `free` nodes left to settle and every other node held."""
    matrix = np.asarray(conductance) + 1j * omega * np.asarray(capacitance)
    free = np.asarray(free, int)
    value = matrix[port, port]
    if free.size:
        inner = matrix[np.ix_(free, free)]
        value = value - matrix[port, free] @ np.linalg.solve(inner, matrix[free, port])
    return complex(value)


def model_capacitance(model, output, vector, voltage, frequency=FREQUENCY, network=None):
    """Output capacitance Im(Y)/omega of the model with the output held at `voltage`."""
    vector = tuple(vector)
    if network is None:
        network = output_network(model, output, vector)
    arc, related_voltage = network
    voltages = model.node_voltages[vector]
    states = arc.nodes[arc.driven:]
    missing = [net for net in states if net not in voltages]
    if missing:
        raise OutcapError(f"{model.cell}: the operating point of {vector_label(model.inputs, vector)} "
                          f"lacks {', '.join(missing)}")
    # floating stack nodes start where ngspice puts them, as an edge does
    state = arc.start(related_voltage, np.array([voltages[net] for net in states], float))
    state[0, -1] = voltage
    free = np.arange(arc.driven, arc.size - 1)
    if free.size:
        state = settle(arc, state, free)
    point = arc.evaluate(state, np.zeros(1))
    omega = 2 * math.pi * frequency
    admittance = reduced_admittance(-point.jacobian[0], point.cap[0], free, arc.size - 1, omega)
    return admittance.imag / omega


# ngspice side

def sweep_frequencies(scale=1.0):
    """Frequencies of one `ac dec` sweep of SWEEP scaled by `scale`, as ngspice steps them."""
    steps = round(math.log10(SWEEP[1] / SWEEP[0]) * PER_DECADE)
    return SWEEP[0] * scale * 10.0 ** (np.arange(steps + 1) / PER_DECADE)


class AcDeck(_Deck):
    """Whole-cell instances, each with its inputs at their levels and its output on a dc
    source that carries the ac drive."""

    def __init__(self, kit, corner):
        super().__init__(kit, corner)
        self.names = {}         # tag -> current vector of the output source

    def add(self, tag, name, ports, levels, output, voltage):
        nets = instance_nets(netlist.Cell(name, list(ports), [], []), tag, levels)
        self.lines.append(f"X{tag} {' '.join(nets)} {name}")
        if any(port in POSITIVE for port in ports):
            self.lines.append(f"V{tag}DD {tag}_vdd 0 {self.vdd}")
        for port in ports:
            if port == output:
                self.lines.append(f"V{tag}O {tag}_{port} 0 dc {voltage:.9g} ac 1")
            elif port not in levels and port not in SUPPLIES:
                self.lines.append(f"R{tag}{port} {tag}_{port} 0 1e15")
        self.names[tag] = f"i(v{tag}o)".lower()

    def text(self, cell_paths):
        # a bounded transient operating point, which the run refuses, so that a failing run ends
        analyses = [TRANSIENT_OP]
        for raw, scale in SCALES.items():
            low, high = (SWEEP[0] * scale, SWEEP[1] * scale)
            analyses += [f"ac dec {PER_DECADE} {low:.15g} {high:.15g}", f"write {raw}"]
        # outputs held as in the cell-state run, whose operating point resolves floating stack
        # nodes to a millivolt; at vntol 1e-9 the cold sky130 corners fell back to a transient
        return self.cell_text("output capacitance", cell_paths, "output_cap.sp", tolerances=FORCED_TOLERANCES,
                              analyses="\n".join(analyses))

    def outputs(self):
        return list(SCALES)

    def keep(self):
        return {raw: ["frequency", *self.names.values()] for raw in SCALES}


def read_ac(tables, names):
    """Capacitance Im(I)/omega of every tag over each sweep, from the current into the cell,
    and the problem of every tag that has none.

    The readings of a tag are three arrays over `sweep_frequencies()`: at a third of each
    frequency, at it, and at three times it.
    """
    found = {tag: {} for tag in names}
    problems = {}
    for raw, scale in SCALES.items():
        expected = sweep_frequencies(scale)
        table = tables.get(raw)
        if table is None:
            return {}, {tag: f"the ac run wrote no {raw}" for tag in names}
        try:
            swept = np.asarray(table.get("frequency", []), dtype=complex)
        except (TypeError, ValueError):
            swept = np.array([np.nan])
        if (swept.shape != expected.shape or not np.isfinite(swept).all()
                or np.any(np.abs(swept.imag) > 0)
                or np.any(np.abs(swept.real / expected - 1) > MATCH)):
            return {}, {tag: f"{raw} holds {swept.size} frequencies that are not the {expected.size} of "
                             f"ac dec {PER_DECADE} from {expected[0]:.6g} to {expected[-1]:.6g} Hz"
                        for tag in names}
        omega = 2 * math.pi * expected
        for tag, name in names.items():
            if tag in problems:
                continue
            if name not in table:
                problems[tag] = f"{raw} lacks {name}"
                continue
            try:
                values = np.asarray(table[name], dtype=complex)
            except (TypeError, ValueError):
                problems[tag] = f"{raw} gives {table[name]!r} for {name}"
                continue
            if values.shape != expected.shape or not np.isfinite(values).all():
                problems[tag] = f"{raw} gives {values.size} values for {name}, not {expected.size} finite ones"
                continue
            # ngspice counts a source's current from its positive node through the source
            found[tag][raw] = -values.imag / omega
    readings = {tag: tuple(found[tag][raw] for raw in ("outcap_third.raw", "outcap.raw", "outcap_triple.raw"))
                for tag in names if tag not in problems}
    return readings, problems


def flat(third, at, triple, bound):
    """Whether a reading lies within FLAT_SHARE of the bound of those at a third and at three
    times its frequency (inclusive)."""
    limit = FLAT_SHARE * bound
    return abs(third - at) <= limit and abs(triple - at) <= limit


def check_frequency(readings, bound, frequencies=None):
    """Index of the sweep frequency at which a point is compared, or None where none is flat.

    The check frequency is kept where it is flat. Otherwise the nearest flat frequency in log
    frequency is taken, and of two at the same distance the lower one.
    """
    frequencies = sweep_frequencies() if frequencies is None else np.asarray(frequencies)
    third, at, triple = (np.asarray(values) for values in readings)
    found = [k for k in range(len(frequencies)) if flat(third[k], at[k], triple[k], bound)]
    if not found:
        return None
    # whole sweep steps, so that two frequencies at the same distance tie exactly
    return min(found, key=lambda k: (round(abs(math.log10(frequencies[k] / FREQUENCY)) * PER_DECADE, 6),
                                     frequencies[k]))


# verdict

def judge(points, groups=CLASSES):
    """Spread, worst difference and verdict of every class among the points of one corner.

    A written cell outside its class bound fails the class. A left-out cell is measured and
    listed with its pending row, and its miss does not fail it. A point without a result
    fails it, written or not.
    """
    verdicts = {}
    for group in groups:
        members = [point for point in points if point.group == group]
        bound = BOUNDS[group]
        verdict = dict(cells=sorted({p.cell for p in members}), bound_ff=bound * 1e15, half_spread_ff=None,
                       spread_at=None, worst_ff=None, worst_at=None, ratio=None, missing=[], failing_cells=[],
                       left_out_misses={}, off_check=[], by_cell={})
        verdicts[group] = verdict
        if not members:
            verdict["state"] = "absent"
            continue
        verdict["missing"] = [f"{p.cell} {p.output} {_describe(p)}: {p.problem or 'no result'}"
                              for p in members if p.difference is None]

        spreads = {}
        for point in members:
            spreads.setdefault((point.kit, point.cell, point.output, point.vector), []).append(point)
        found = []
        for sweep in spreads.values():
            values = [p.c_model for p in sweep if p.c_model is not None]
            if len(values) != len(SHARES) or len({p.share for p in sweep}) != len(SHARES):
                continue
            found.append((max(values) - min(values), sweep[0]))
        if found:
            spread, origin = min(found, key=lambda item: item[0])
            verdict["half_spread_ff"] = spread / 2 * 1e15
            verdict["spread_at"] = dict(cell=origin.cell, output=origin.output, vector=origin.label)

        compared = [p for p in members if p.difference is not None]
        written = [p for p in compared if p.written]
        if written:
            worst = max(written, key=lambda p: p.difference)
            verdict["worst_ff"] = worst.difference * 1e15
            verdict["ratio"] = worst.difference / bound
            verdict["worst_at"] = dict(cell=worst.cell, output=worst.output, vector=worst.label,
                                       voltage=worst.voltage, frequency_hz=worst.frequency,
                                       c_model_ff=worst.c_model * 1e15, c_ac_ff=worst.c_ac * 1e15)
        for cell in verdict["cells"]:
            own = [p for p in compared if p.cell == cell]
            if own:
                top = max(own, key=lambda p: p.difference)
                verdict["by_cell"][cell] = dict(worst_ff=top.difference * 1e15, ratio=top.difference / bound,
                                                vector=top.label, voltage=top.voltage,
                                                frequency_hz=top.frequency, written=top.written,
                                                pending=top.pending)
        verdict["failing_cells"] = sorted({p.cell for p in written if not p.difference <= bound})
        verdict["left_out_misses"] = {p.cell: p.pending for p in compared
                                      if not p.written and not p.difference <= bound}
        verdict["off_check"] = [dict(cell=p.cell, output=p.output, vector=p.label, voltage=p.voltage,
                                     frequency_hz=p.frequency)
                                for p in members if p.frequency is not None and not _at_check(p.frequency)]
        if verdict["missing"]:
            verdict["state"] = "incomplete"
        elif verdict["failing_cells"]:
            verdict["state"] = "miss"
        else:
            verdict["state"] = "pass"
    return verdicts


def _at_check(frequency):
    return abs(frequency / FREQUENCY - 1) <= MATCH


def _describe(point):
    return f"{point.label} at {point.voltage:.4g} V"


# command

def pending_row(rows, kit_name, cell, corner_name):
    """Key of the pending row that leaves the cell out at the corner, or None."""
    row = build.leaving_row(rows, kit_name, cell, corner_name)
    return None if row is None else row[0]


def plan_corner(kit, corner, pending):
    """Points of every cell of a kit that has a model at the corner, and the cells without one."""
    absent = []
    models = {}
    for cell in kit.cells:
        path = build.model_path(kit.name, corner.name, cell)
        if not path.exists():
            absent.append(cell)
            continue
        models[cell] = CellModel.load(path)
    points = []
    for cell, model in models.items():
        row = pending_row(pending, kit.name, cell, corner.name)
        for output in model.outputs:
            for vector in sorted(model.truth):
                for share in SHARES:
                    points.append(Point(kit.name, cell, output, cell_group(model, output, vector),
                                        tuple(model.inputs), vector, share, share * model.vdd,
                                        corner=corner.name, written=row is None, pending=row))
    return models, points, absent


def run_ac(kit, corner, models, tags, paths, cells):
    """AC readings of the tagged points of some cells in one ngspice run."""
    deck = AcDeck(kit, corner)
    for tag, point in tags.items():
        model = models[point.cell]
        deck.add(tag, point.cell, model.ports, dict(zip(model.inputs, point.vector)), point.output,
                 point.voltage)
    result = ngspice.run(deck.text([paths[cell] for cell in cells]), kit.name, deck.outputs(),
                         init=kit.spice_init, keep=deck.keep(), refuse=NOT_SETTLED)
    return read_ac(result, deck.names)


def check_corner(kit_name, corner_name, pending, paths):
    """Points and summary of one kit at one corner."""
    kit = kits.load_kit(kit_name)
    corner = kit.corner(corner_name)
    models, points, absent = plan_corner(kit, corner, pending)
    summary = dict(kit=kit.name, corner=corner.name, cells=sorted(models), absent=absent, error=None,
                   left_out={cell: row for cell in models
                             if (row := pending_row(pending, kit.name, cell, corner.name)) is not None})
    if not models:
        summary["classes"] = judge(points)
        summary["passed"] = False
        return points, summary

    # one run per cell state: the joint operating point of copies that each converge alone
    # failed at the cold sky130 corners, for a21oi_2 and ebufn_4 even in a run per cell (50 s
    # and 29 s to fail at tt_n40C_1v40), so a state's run that fails is split by point, and a
    # point whose own run fails fails
    tags = {f"p{number}": point for number, point in enumerate(points)}
    states = {}
    for tag, point in tags.items():
        states.setdefault((point.cell, point.vector), {})[tag] = point
    readings, problems, failed = {}, {}, []
    for (cell, _), own in states.items():
        try:
            pieces = [run_ac(kit, corner, models, own, paths, [cell])]
        except ngspice.SpiceError:
            pieces = []
            for tag, point in own.items():
                try:
                    pieces.append(run_ac(kit, corner, models, {tag: point}, paths, [cell]))
                except ngspice.SpiceError as error:
                    failed.append(f"{cell} {_describe(point)}: {error}")
                    pieces.append(({}, {tag: f"the ac run of {cell} {_describe(point)} failed"}))
        for found, missing in pieces:
            readings.update(found)
            problems.update(missing)
    if failed:
        summary["error"] = "; ".join(failed)

    frequencies = sweep_frequencies()
    networks = {}
    for tag, point in tags.items():
        if tag not in readings:
            point.problem = problems[tag]
            continue
        third, at, triple = readings[tag]
        chosen = check_frequency(readings[tag], BOUNDS[point.group], frequencies)
        if chosen is None:
            point.problem = f"no flat frequency from {frequencies[0]:.3g} to {frequencies[-1]:.3g} Hz"
            continue
        point.frequency = float(frequencies[chosen])
        point.c_third, point.c_ac, point.c_triple = (float(values[chosen]) for values in (third, at, triple))
        model = models[point.cell]
        key = (point.cell, point.output, point.vector)
        try:
            if key not in networks:
                networks[key] = output_network(model, point.output, point.vector)
            point.related = networks[key][0].nodes[0]
            point.c_model = model_capacitance(model, point.output, point.vector, point.voltage, point.frequency,
                                              networks[key])
        except (OutcapError, SolverError, np.linalg.LinAlgError) as error:
            point.problem = f"model: {error}"

    summary["classes"] = judge(points)
    summary["passed"] = (not absent and summary["error"] is None
                         and all(v["state"] in ("pass", "absent") for v in summary["classes"].values()))
    return points, summary


def run_check(kit_names=None, corner_names=None, pending_path=None, jobs=None):
    """The check at every corner of each kit, or at the named corners, one process per corner."""
    pending = build.read_pending(pending_path or kits.ROOT / "signoff" / "pending")
    kit_names = kit_names or [name for name in kits.KIT_NAMES
                              if (kits.ROOT / "signoff" / f"{name}.toml").exists()]
    work = []
    for name in kit_names:
        kit = kits.load_kit(name)
        corners = [c.name for c in kit.corners if corner_names is None or c.name in corner_names]
        if not corners:
            continue
        paths = netlist.extract(kit, kit.cells)
        work += [(kit.name, corner, pending, paths) for corner in corners]
    unknown = sorted(set(corner_names or ()) - {item[1] for item in work})
    if unknown or not work:
        raise OutcapError(f"no corner {', '.join(unknown)} in {', '.join(kit_names)}" if unknown
                          else f"no corner to check in {', '.join(kit_names)}")

    jobs = jobs or len(os.sched_getaffinity(0))
    kernel.warm()
    with ProcessPoolExecutor(max_workers=min(jobs, len(work))) as pool:
        results = [future.result() for future in [pool.submit(check_corner, *item) for item in work]]
    points = [point for found, _ in results for point in found]
    summaries = [summary for _, summary in results]
    return dict(check_frequency_hz=FREQUENCY, sweep_hz=list(SWEEP), per_decade=PER_DECADE,
                flat_share=FLAT_SHARE, shares=list(SHARES), bounds_ff={g: b * 1e15 for g, b in BOUNDS.items()},
                passed=all(summary["passed"] for summary in summaries), corners=summaries,
                points=[_point_record(point) for point in points])


def _point_record(point):
    record = asdict(point)
    record["inputs"] = list(point.inputs)
    record["vector"] = point.label
    record["frequency_hz"] = record.pop("frequency")
    for name in ("c_model", "c_ac", "c_third", "c_triple"):
        value = record.pop(name)
        record[f"{name}_ff"] = None if value is None else value * 1e15
    return record


def report_table(report):
    lines = []
    for summary in report["corners"]:
        lines.append(f"{summary['kit']} {summary['corner']}: {'pass' if summary['passed'] else 'FAIL'}")
        rows = [("class", "cells", "bound fF", "half spread fF", "spread at", "worst fF", "worst at", "ratio",
                 "verdict")]
        for group, verdict in summary["classes"].items():
            spread = verdict.get("spread_at")
            worst = verdict.get("worst_at")
            rows.append((
                group,
                str(len(verdict["cells"])),
                f"{verdict['bound_ff']:.4g}",
                "-" if verdict["half_spread_ff"] is None else f"{verdict['half_spread_ff']:.4g}",
                "-" if spread is None else f"{_short(spread['cell'])} {spread['vector']}",
                "-" if verdict["worst_ff"] is None else f"{verdict['worst_ff']:.4g}",
                "-" if worst is None else f"{_short(worst['cell'])} {worst['vector']} {worst['voltage']:.3g} V "
                                          f"{_hertz(worst['frequency_hz'])}",
                "-" if verdict["ratio"] is None else f"{verdict['ratio']:.3f}",
                verdict["state"],
            ))
        lines += ["  " + line for line in _columns(rows)] + [""]
        rows = [("cell", "class", "worst fF", "ratio", "at", "frequency", "written")]
        for group, verdict in summary["classes"].items():
            for cell, worst in verdict["by_cell"].items():
                rows.append((cell, group, f"{worst['worst_ff']:.4g}", f"{worst['ratio']:.3f}",
                             f"{worst['vector']} {worst['voltage']:.3g} V", _hertz(worst["frequency_hz"]),
                             "yes" if worst["written"] else f"no, {worst['pending']}"))
        lines += ["  " + line for line in _columns(rows)]
        notes = []
        for group, verdict in summary["classes"].items():
            for item in verdict["off_check"]:
                notes.append(f"compared at {_hertz(item['frequency_hz'])}: {item['cell']} {item['output']} "
                             f"{item['vector']} {item['voltage']:.3g} V")
            if verdict["failing_cells"]:
                notes.append(f"{group}: outside the bound: {', '.join(verdict['failing_cells'])}")
            for cell, row in verdict["left_out_misses"].items():
                notes.append(f"{group}: {cell} outside the bound, left out by {row}")
            for item in verdict["missing"]:
                notes.append(f"{group}: missing {item}")
        notes += [f"{cell} has no model" for cell in summary["absent"]]
        if summary["error"]:
            notes.append(summary["error"])
        lines += [""] + ["  " + note for note in notes] + ([""] if notes else [])
    failed = [f"{s['kit']} {s['corner']}" for s in report["corners"] if not s["passed"]]
    lines.append(f"{len(report['corners'])} corners, {len(failed)} failed" + (f": {', '.join(failed)}" if failed else ""))
    return "\n".join(lines)


def _hertz(frequency):
    return "-" if frequency is None else f"{frequency / 1e6:.4g} MHz"


def _columns(rows):
    widths = [max(len(row[k]) for row in rows) for k in range(len(rows[0]))]
    return ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]


def _short(cell):
    return cell.split("__")[-1]


def write_report(report, path=None):
    path = path or build.build_root() / "reports" / "outcap.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(report, indent=1) + "\n")
    return path
