import json
import math
from dataclasses import asdict, dataclass

import numpy as np

from . import build, kits, netlist, ngspice
from .csm import FINE, NOT_SETTLED, CellModel, _Deck, sensitising_states
from .netlist import POSITIVE, SUPPLIES, instance_nets
from .solver import ArcModel, SolverError, settle, stage_cone

SHARES = (0.1, 0.5, 0.9)     # output voltages as shares of the supply
# low enough that a node behind a device near its threshold follows the output (a21oi_2's
# a_27_297 read 0.4 to 0.6 fF less at 100 MHz), high enough that a node between two off
# devices stays capacitive
FREQUENCY = 10e6
CLASSES = ("single stage", "multi-stage", "three-state, driver on", "three-state, driver off")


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

class AcDeck(_Deck):
    """Whole-cell instances, each with its inputs at their levels and its output on a dc
    source that carries the ac drive."""

    def __init__(self, kit, corner, frequency=FREQUENCY):
        super().__init__(kit, corner)
        self.frequency = frequency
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
        return self.cell_text("output capacitance", cell_paths, "output_cap.sp", tolerances=FINE,
                              frequency=f"{self.frequency:.9g}")

    def outputs(self):
        return ["outcap.raw"]

    def keep(self):
        return {"outcap.raw": ["frequency", *self.names.values()]}


def read_ac(table, names, frequency):
    """Capacitance Im(I)/omega of every tag from the current into the cell, and the problem
    of every tag that has none."""
    found = {}
    problems = {}
    swept = np.asarray(table.get("frequency", []))
    if swept.shape != (1,) or not np.isfinite(swept).all() or abs(swept[0] - frequency) > 1e-6 * frequency:
        return found, {tag: f"the ac run gives frequency {swept!r}, not {frequency:g} Hz" for tag in names}
    omega = 2 * math.pi * frequency
    for tag, name in names.items():
        if name not in table:
            problems[tag] = f"the ac run lacks {name}"
            continue
        try:
            values = np.asarray(table[name], dtype=complex)
        except (TypeError, ValueError):
            problems[tag] = f"the ac run gives {table[name]!r} for {name}"
            continue
        if values.shape != (1,) or not np.isfinite(values).all():
            problems[tag] = f"the ac run gives {table[name]!r} for {name}"
            continue
        # ngspice counts a source's current from its positive node through the source
        found[tag] = -values[0].imag / omega
    return found, problems


# verdict

def judge(points, groups=CLASSES):
    """Bound, spread, worst difference and verdict of every class."""
    verdicts = {}
    for group in groups:
        members = [point for point in points if point.group == group]
        verdict = dict(cells=sorted({p.cell for p in members}), bound_ff=None, spread_at=None,
                       worst_ff=None, worst_at=None, ratio=None, missing=[], failing_cells=[], by_cell={})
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
            verdict["bound_ff"] = spread / 2 * 1e15
            verdict["spread_ff"] = spread * 1e15
            verdict["spread_at"] = dict(kit=origin.kit, cell=origin.cell, output=origin.output,
                                        vector=origin.label)

        compared = [p for p in members if p.difference is not None]
        if compared:
            worst = max(compared, key=lambda p: p.difference)
            verdict["worst_ff"] = worst.difference * 1e15
            verdict["worst_at"] = dict(kit=worst.kit, cell=worst.cell, output=worst.output,
                                       vector=worst.label, voltage=worst.voltage,
                                       c_model_ff=worst.c_model * 1e15, c_ac_ff=worst.c_ac * 1e15)
        bound = None if verdict["bound_ff"] is None else verdict["bound_ff"] * 1e-15
        for cell in verdict["cells"]:
            own = [p for p in compared if p.cell == cell]
            if own:
                top = max(own, key=lambda p: p.difference)
                verdict["by_cell"][cell] = dict(worst_ff=top.difference * 1e15, vector=top.label,
                                                voltage=top.voltage, ratio=_ratio(top.difference, bound))
        if bound is not None and compared:
            verdict["ratio"] = _ratio(worst.difference, bound)
            verdict["failing_cells"] = sorted({p.cell for p in compared if not p.difference <= bound})
        if verdict["missing"] or verdict["bound_ff"] is None:
            verdict["state"] = "incomplete"
        elif verdict["failing_cells"]:
            verdict["state"] = "miss"
        else:
            verdict["state"] = "pass"
    return verdicts


def _ratio(difference, bound):
    if bound is None:
        return None
    return difference / bound if bound > 0 else math.inf


def _describe(point):
    return f"{point.label} at {point.voltage:.4g} V"


# command

def plan_kit(kit_name, pending):
    """Points of every written cell of a kit at its nominal corner, and the cells left out
    or without a model."""
    kit = kits.load_kit(kit_name)
    corner = kit.corner(kit.nominal)
    skipped = {}
    absent = []
    models = {}
    for cell in kit.cells:
        rows = [row for row in pending if build.left_out([row], kit.name, cell, corner.name)]
        if rows:
            skipped[cell] = rows[0][1]
            continue
        path = build.model_path(kit.name, corner.name, cell)
        if not path.exists():
            absent.append(cell)
            continue
        models[cell] = CellModel.load(path)
    points = []
    for cell, model in models.items():
        for output in model.outputs:
            for vector in sorted(model.truth):
                for share in SHARES:
                    points.append(Point(kit.name, cell, output, cell_group(model, output, vector),
                                        tuple(model.inputs), vector, share, share * model.vdd))
    return kit, corner, models, points, skipped, absent


def check_kit(kit_name, pending, frequency=FREQUENCY):
    kit, corner, models, points, skipped, absent = plan_kit(kit_name, pending)
    summary = dict(corner=corner.name, cells=sorted(models), skipped=skipped, absent=absent, error=None)
    if not models:
        return points, summary

    networks = {}
    for point in points:
        model = models[point.cell]
        key = (point.cell, point.output, point.vector)
        try:
            if key not in networks:
                networks[key] = output_network(model, point.output, point.vector)
            point.related = networks[key][0].nodes[0]
            point.c_model = model_capacitance(model, point.output, point.vector, point.voltage, frequency,
                                              networks[key])
        except (OutcapError, SolverError, np.linalg.LinAlgError) as error:
            point.problem = f"model: {error}"

    paths = netlist.extract(kit, sorted(models))
    deck = AcDeck(kit, corner, frequency)
    tags = {}
    for number, point in enumerate(points):
        model = models[point.cell]
        tag = f"p{number}"
        deck.add(tag, point.cell, model.ports, dict(zip(model.inputs, point.vector)), point.output,
                 point.voltage)
        tags[tag] = point
    try:
        result = ngspice.run(deck.text([paths[cell] for cell in sorted(models)]), kit.name, deck.outputs(),
                             init=kit.spice_init, keep=deck.keep(), refuse=NOT_SETTLED)
    except ngspice.SpiceError as error:
        summary["error"] = str(error)
        for point in points:
            point.problem = point.problem or "the ac run failed"
        return points, summary
    found, problems = read_ac(result["outcap.raw"], deck.names, frequency)
    for tag, point in tags.items():
        if tag in found:
            point.c_ac = found[tag]
        else:
            point.problem = point.problem or problems[tag]
    return points, summary


def run_check(kit_names=None, pending_path=None, frequency=FREQUENCY):
    pending = build.read_pending(pending_path or kits.ROOT / "signoff" / "pending")
    kit_names = kit_names or [name for name in kits.KIT_NAMES
                              if (kits.ROOT / "signoff" / f"{name}.toml").exists()]
    points = []
    summaries = {}
    for name in kit_names:
        found, summaries[name] = check_kit(name, pending, frequency)
        points += found
    verdicts = judge(points)
    missing = [f"{name} {cell}" for name, summary in summaries.items() for cell in summary["absent"]]
    failed = [name for name, summary in summaries.items() if summary["error"]]
    passed = not missing and not failed and all(v["state"] == "pass" for v in verdicts.values())
    report = dict(frequency_hz=frequency, shares=list(SHARES), passed=passed, kits=summaries,
                  classes=verdicts, points=[_point_record(point) for point in points])
    return report


def _point_record(point):
    record = asdict(point)
    record["inputs"] = list(point.inputs)
    record["vector"] = point.label
    for name in ("c_model", "c_ac"):
        value = record.pop(name)
        record[f"{name}_ff"] = None if value is None else value * 1e15
    return record


def report_table(report):
    rows = [("class", "cells", "bound fF", "spread set by", "worst fF", "worst at", "ratio", "verdict")]
    for group, verdict in report["classes"].items():
        spread = verdict.get("spread_at")
        worst = verdict.get("worst_at")
        rows.append((
            group,
            str(len(verdict["cells"])),
            "-" if verdict["bound_ff"] is None else f"{verdict['bound_ff']:.4g}",
            "-" if spread is None else f"{_short(spread['cell'])} {spread['vector']} "
                                       f"({verdict['spread_ff']:.4g} fF)",
            "-" if verdict["worst_ff"] is None else f"{verdict['worst_ff']:.4g}",
            "-" if worst is None else f"{_short(worst['cell'])} {worst['vector']} {worst['voltage']:.3g} V",
            "-" if verdict["ratio"] is None else f"{verdict['ratio']:.3f}",
            verdict["state"],
        ))
    lines = _columns(rows)
    rows = [("cell", "class", "worst fF", "at", "ratio")]
    for group, verdict in report["classes"].items():
        for cell, worst in verdict["by_cell"].items():
            rows.append((cell, group, f"{worst['worst_ff']:.4g}", f"{worst['vector']} {worst['voltage']:.3g} V",
                         "-" if worst["ratio"] is None else f"{worst['ratio']:.3f}"))
    lines += [""] + _columns(rows) + [""]
    for group, verdict in report["classes"].items():
        if verdict["failing_cells"]:
            lines.append(f"{group}: outside the bound: {', '.join(verdict['failing_cells'])}")
        for item in verdict["missing"]:
            lines.append(f"{group}: missing {item}")
    for name, summary in report["kits"].items():
        for cell in summary["skipped"]:
            lines.append(f"{name}: {cell} skipped, left out at {summary['corner']} by the pending list")
        for cell in summary["absent"]:
            lines.append(f"{name}: {cell} has no model at {summary['corner']}")
        if summary["error"]:
            lines.append(f"{name}: {summary['error']}")
    return "\n".join(lines)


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
