import copy
import tomllib
from dataclasses import dataclass, field

import numpy as np

from . import csm, kits, netlist, ngspice, transient
from .arcs import find_arcs, solve_edge, start_state
from .netlist import GROUNDS, POSITIVE
from .solver import ArcModel, initial_state

STEPS = ("model", "start", "currents", "charges", "step")
FINE_HELD = 13               # held values per axis of the finer charge ramps, 0.1 vdd apart
STEP_SHARE = 1 / 8           # truncation error of the trapezoidal rule goes with the step cubed
SUBSTITUTION_ROUNDS = 8
SUBSTITUTION_SETTLED = 0.01e-12
POINTS = kits.ROOT / "tests" / "cases" / "low_supply_points.toml"


class BudgetError(RuntimeError):
    pass


@dataclass
class Point:
    kit: str
    corner: str
    cell: str
    related: str
    side: dict
    input_rising: bool
    quantity: str
    slew: float
    load: float
    note: str = ""

    @property
    def name(self):
        edge = "rise" if self.input_rising else "fall"
        return (f"{self.cell.split('__')[-1]} {self.corner} {self.related} {edge} {self.quantity} "
                f"{self.slew * 1e12:g} ps {self.load * 1e15:g} fF")


@dataclass
class Budget:
    point: Point
    ngspice: float
    values: dict = field(default_factory=dict)     # step -> model figure
    steps: dict = field(default_factory=dict)      # step -> solver steps taken
    rounds: int = 0

    def error(self, step):
        return (self.values[step] - self.ngspice) / self.ngspice

    def shares(self):
        """How much of the model's error each substitution removes, as parts of the truth."""
        found = {}
        for before, after in zip(STEPS, STEPS[1:]):
            found[after] = self.error(before) - self.error(after)
        return found


def read_points(path=POINTS):
    with open(path, "rb") as handle:
        rows = tomllib.load(handle).get("point", [])
    if not rows:
        raise BudgetError(f"{path} lists no point")
    points = []
    for number, row in enumerate(rows, start=1):
        try:
            edge = row["input"]
            if edge not in ("rise", "fall") or row["quantity"] not in ("delay", "transition"):
                raise ValueError(f"input {edge!r}, quantity {row['quantity']!r}")
            points.append(Point(row["kit"], row["corner"], row["cell"], row["related"],
                                {pin: int(level) for pin, level in row["side"].items()},
                                edge == "rise", row["quantity"], float(row["slew"]), float(row["load"]),
                                row.get("note", "")))
        except (KeyError, ValueError, TypeError) as error:
            raise BudgetError(f"{path}: point {number} is unreadable: {error}") from error
    return points


def point_arc(model, point):
    found = [arc for arc in find_arcs(model) if arc.related == point.related and dict(arc.side) == point.side]
    if len(found) != 1:
        raise BudgetError(f"{model.cell} has no single arc from {point.related} with {point.side}")
    return found[0]


def level_start(model, arc, input_rising):
    """State voltages solved by the model from its output's logic level, as at b040166."""
    network = ArcModel(model, arc.related, arc.output, dict(arc.side))
    begin = model.output_level(arc.vector(model, 0 if input_rising else 1), arc.output)
    return initial_state(network, 0.0 if input_rising else model.vdd, network.guess(begin))


def operating_point_start(model, arc, input_rising):
    """State voltages of the ngspice operating point of the cell state that the edge starts from."""
    network = ArcModel(model, arc.related, arc.output, dict(arc.side))
    return start_state(model, network, arc.vector(model, 0 if input_rising else 1))


def path_transistors(cell_path, model, network):
    cell = netlist.parse_cell(cell_path, model.cell)
    outputs = {stage["output"] for stage in model.stages if stage["output"] in network.nodes}
    return [t for stage in netlist.find_stages(cell) if stage.output in outputs for t in stage.transistors]


def operating_currents(kit, corner, cell_path, model, network, voltages, cache=True):
    """Channel current into every node of an arc's path from ngspice operating points, one per
    row of `voltages`, at the options of the transistor-level edges.

    Every node is forced by a behavioural source that follows the rows as a dc sweep steps
    through their numbers, so one sweep gives every point.
    """
    voltages = np.atleast_2d(np.asarray(voltages, float))
    if voltages.shape[1] != network.size or not np.all(np.isfinite(voltages)):
        raise BudgetError(f"{len(voltages[0])} node voltages per point, not {network.size} finite ones")
    rename = {net: f"n{number}" for number, net in enumerate(network.nodes)}
    lines = [f"VHI vdd 0 {corner.vdd}"]
    for transistor in path_transistors(cell_path, model, network):
        nets = {}
        for net in (transistor.drain, transistor.gate, transistor.source, transistor.bulk):
            if net in POSITIVE:
                nets[net] = "vdd"
            elif net in GROUNDS:
                nets[net] = "0"
            elif net in rename:
                nets[net] = rename[net]
            else:
                raise BudgetError(f"{model.cell}: {transistor.name} reaches {net}, which is not on the path")
        lines.append(transistor.line(nets))
    # the last row twice, because a pwl needs two points
    rows = np.vstack([voltages, voltages[-1:]])
    for number in range(network.size):
        pairs = " ".join(f"{k} {v:.12g}" for k, v in enumerate(rows[:, number]))
        lines.append(f"BF{number} n{number}f 0 V = pwl(v(sweep), {pairs.replace(' ', ', ')})")
        lines.append(f"VM{number} n{number} n{number}f 0")
    lines.append("VSWEEP sweep 0 0")
    models, osdi = kit.model_files()
    header = ngspice.deck_header(f"flatnetdrive budget currents {model.cell} {corner.name}",
                                 list(models) + list(osdi) + [cell_path])
    vectors = [f"i(vm{number})" for number in range(network.size)]
    text = "\n".join([header, *kit.model_lines(corner), f".temp {corner.temp:g}",
                      kit.options(reltol="1e-5", abstol="1e-14", method="gear"),
                      *_folded(lines), ".control", "set num_threads=1", "set filetype=binary",
                      f"dc VSWEEP 0 {len(voltages)} 1", "write currents.raw", "quit", ".endc", ".end"])
    table = ngspice.run(text, kit.name, ["currents.raw"], cache=cache, init=kit.spice_init,
                        keep={"currents.raw": ["v(sweep)"] + vectors})["currents.raw"]
    if len(table["v(sweep)"]) != len(rows):
        raise BudgetError(f"the sweep gave {len(table['v(sweep)'])} points, not {len(rows)}")
    # a source's current runs from the node into the source, which is what the devices deliver
    return np.stack([table[vector][:-1] for vector in vectors], axis=1)


def _folded(lines, width=200):
    out = []
    for line in lines:
        while len(line) > width:
            cut = line.rfind(" ", 0, width)
            out.append(line[:cut])
            line = "+ " + line[cut + 1:]
        out.append(line)
    return out


def finer_charges(kit, corner, cell_path, model, held=FINE_HELD, cache=True):
    """A copy of the model whose charge tables come from ramps with `held` values per held axis."""
    cell = netlist.parse_cell(cell_path, model.cell)
    branches = {b.key: b for stage in netlist.find_stages(cell)
                for segment in netlist.stage_segments(stage) for b in segment.branches}
    found = {}
    for kind, reader in (("charges", csm._charge_tables), ("crossings", csm._crossing_charges)):
        deck = csm.BranchDeck(kit, corner, kind, held)
        for number, key in enumerate(model.tables):
            getattr(deck, f"add_{kind}")(number, branches[key])
        result = ngspice.run(deck.text(), kit.name, deck.outputs(), cache=cache, init=kit.spice_init,
                             keep=deck.keep())
        found[kind] = reader(deck, result)
    charges = {key: csm.with_crossings(values, found["crossings"][key], model.vdd)
               for key, values in found["charges"].items()}
    finer = copy.copy(model)
    finer.tables = {key: csm.BranchTables(key, t.network, t.roles, t.vdd, t.current, charges[key])
                    for key, t in model.tables.items()}
    return finer


def _figure(edge, quantity):
    return float(getattr(edge, quantity)[0])


def measured_currents(kit, corner, cell_path, model, arc, thresholds, point, initial, tolerance=None):
    """The edge solved with every state's channel current taken from ngspice operating points
    along its own trajectory, by repeated substitution until the figure settles."""
    solve = dict(slews=np.array([point.slew]), loads=np.array([point.load]), input_rising=point.input_rising,
                 initial=initial, tolerance=tolerance)
    edge = solve_edge(model, arc, thresholds, **solve)
    previous = _figure(edge, point.quantity)
    for rounds in range(1, SUBSTITUTION_ROUNDS + 1):
        network = edge.network
        time = edge.waves.time[0]
        voltage = edge.waves.voltage[0]
        network.added_current = None
        tables = network.evaluate(voltage, np.full(len(time), point.load), want_jacobian=False).current
        correction = operating_currents(kit, corner, cell_path, model, network, voltage) - tables
        correction[:, :network.driven] = 0.0
        edge = solve_edge(model, arc, thresholds, added_current=(time, correction), **solve)
        figure = _figure(edge, point.quantity)
        if abs(figure - previous) < SUBSTITUTION_SETTLED:
            return edge, rounds
        previous = figure
    raise BudgetError(f"{point.name}: the measured currents did not settle within {SUBSTITUTION_ROUNDS} "
                      f"rounds (last change {abs(figure - previous) * 1e12:.3f} ps)")


def error_budget(point, models=None, cache=True):
    """The model's error at one point, split by substituting start state, currents, charges and step."""
    kit = kits.load_kit(point.kit)
    corner = kit.corner(point.corner)
    thresholds = kits.liberty_header(kit.shipped_liberty())
    cell_path = str(netlist.extract(kit, [point.cell])[point.cell])
    model = (models or {}).get(point.cell)
    if model is None:
        model = _characterise(kit, corner, point.cell, cell_path, cache)
    arc = point_arc(model, point)

    truth = transient.arc_edges(kit, corner, cell_path, point.cell, arc, thresholds,
                                [(point.slew, point.load, point.input_rising)])[0]
    budget = Budget(point, float(truth[point.quantity]))
    solve = dict(slews=np.array([point.slew]), loads=np.array([point.load]), input_rising=point.input_rising)

    def record(step, edge):
        budget.values[step] = _figure(edge, point.quantity)
        budget.steps[step] = len(edge.waves.time[0]) - 1

    record("model", solve_edge(model, arc, thresholds, initial=level_start(model, arc, point.input_rising), **solve))
    start = operating_point_start(model, arc, point.input_rising)
    record("start", solve_edge(model, arc, thresholds, initial=start, **solve))
    edge, budget.rounds = measured_currents(kit, corner, cell_path, model, arc, thresholds, point, start)
    record("currents", edge)
    finer = finer_charges(kit, corner, cell_path, model, cache=cache)
    edge, _ = measured_currents(kit, corner, cell_path, finer, arc, thresholds, point, start)
    record("charges", edge)
    tolerance = STEP_SHARE * 2e-4 * corner.vdd
    edge, _ = measured_currents(kit, corner, cell_path, finer, arc, thresholds, point, start, tolerance)
    record("step", edge)
    return budget


def _characterise(kit, corner, cell, cell_path, cache):
    parsed = netlist.parse_cell(cell_path, cell)
    truth = {cell: netlist.verilog_truth(kit, cell, parsed.inputs, parsed.outputs)}
    return csm.characterise(kit, corner, {cell: cell_path}, truth, cache=cache)[cell]


def budget_table(budgets):
    """The error budget as reStructuredText rows: figures in ps, errors and shares in percent."""
    head = ["point", "ngspice", *STEPS, *[f"{step} part" for step in STEPS[1:]]]
    rows = []
    for budget in budgets:
        shares = budget.shares()
        rows.append([budget.point.name, f"{budget.ngspice * 1e12:.1f}",
                     *[f"{budget.values[s] * 1e12:.1f} ({budget.error(s):+.1%})" for s in STEPS],
                     *[f"{shares[s]:+.1%}" for s in STEPS[1:]]])
    widths = [max(len(row[k]) for row in [head, *rows]) for k in range(len(head))]
    rule = "  ".join("=" * w for w in widths)
    lines = [rule, "  ".join(h.ljust(w) for h, w in zip(head, widths)), rule]
    lines += ["  ".join(c.ljust(w) for c, w in zip(row, widths)) for row in rows]
    lines.append(rule)
    return "\n".join(lines)
