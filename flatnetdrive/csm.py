import itertools
import json
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

from . import ngspice
from .netlist import (POSITIVE, SUPPLIES, NetlistError, find_stages, instance_nets, merged_fingers,
                      parse_cell, stage_cone, stage_segments)
from .solver import ArcModel, output_current
from .tables import Table

# the solver's grid, vdd / 40 or the kit's current step where that is finer; the charges are
# sampled onto it, so a coarser current sweep leaves them as they are
GRID_DIVISIONS = 40
CURRENT_SPAN = (-0.2, 1.2)
CHARGE_HELD = 7              # held values per channel axis of the charge ramps
CHARGE_SPAN = (-0.1, 1.1)
# held gate values fall on both rails, where inputs rest
GATE_HELD = 8
GATE_SPAN = (-0.2, 1.2)
SWEEP_DIVISIONS = 80         # dc line under the ramps and charge-axis step, vdd / 80
RAMP_SPAN = (-0.2, 1.2)      # ramps start and end outside the tables
RAMP_ROUNDING = 40e-12       # parabolic corners, so that gear steps do not collapse
RAMP_TIME = 1e-9
RAMP_START = 0.1e-9
RAMP_STEP = 5e-12
RAMP_TRTOL = 1e9
HIGH_Z_SHARE = 0.01
# a floating stack node at a gmin far below its devices' leakage is resolved only to a few
# millivolts in double precision, so the operating points take vntol 1e-3 V and resolve
# currents to 1e-16 A
OPERATING_POINT = dict(abstol="1e-16", vntol="1e-3", method="gear", itl1=500, itl2=200)
# transients, the stage summary and the ac run
FINE = dict(abstol="1e-12", vntol="1e-9", method="gear", itl1=500, itl2=200)
# forced outputs carry microamperes: at abstol 1e-16 an IHP inverter with its output held at 0.7
# of the supply failed every stepping at slow_1p08V_125C
FORCED_TOLERANCES = dict(OPERATING_POINT, abstol="1e-12")
FORCED = {"l": 0.3, "h": 0.7, "m": 0.5}    # output forced to these shares of the supply
LEAKAGE_SHARE = 0.01         # largest move of a vector's leakage from its check gmin
# The stage summary is a view that no table, Liberty entry or check reads, and the one run off
# the project's gmin: its sweep crosses regions where a stack node floats, and at gmin 1e-20
# a sky130 sweep at tt_n40C_1v40 fell back to gmin stepping 628 times and took 175 s against 27 s
SUMMARY_GMIN = 1e-12
# a transient operating point leaves floating stack nodes where the ramp left them
NOT_SETTLED = (r"transient op",)
# every stepping first, then a transient operating point of 2 ns in 100 ps steps with the
# supplies switched on at once; ngspice's own choice ran an IHP inverter for over 15 minutes
TRANSIENT_OP = "optran 1 1 1 100p 2n 0"
ROWS = ("gate", "outer", "inner", "rail")
CHANNEL = ("outer", "inner")
# small-signal capacitances where drain and source cross
CROSSING_FREQUENCY = 1e6


class ModelError(RuntimeError):
    pass


def grid(vdd, divisions, span):
    count = int(round((span[1] - span[0]) * divisions)) + 1
    return np.linspace(span[0] * vdd, span[1] * vdd, count)


def current_axis(vdd, divisions=GRID_DIVISIONS):
    return grid(vdd, divisions, CURRENT_SPAN)


def axis_divisions(count):
    """Divisions of the supply of a current axis that holds `count` points."""
    divisions = (count - 1) / (CURRENT_SPAN[1] - CURRENT_SPAN[0])
    if count < 4 or abs(divisions - round(divisions)) > 1e-9:
        raise ValueError(f"a current axis of {count} points is no whole division of the supply")
    return int(round(divisions))


def solver_divisions(divisions):
    return max(divisions, GRID_DIVISIONS)


def charge_axis(vdd):
    return grid(vdd, SWEEP_DIVISIONS, CHARGE_SPAN)


def held_axis(vdd, count=CHARGE_HELD):
    return np.linspace(CHARGE_SPAN[0] * vdd, CHARGE_SPAN[1] * vdd, count)


def gate_axis(vdd):
    return np.linspace(GATE_SPAN[0] * vdd, GATE_SPAN[1] * vdd, GATE_HELD)


def held_values(vdd, role, count=CHARGE_HELD):
    """Held values of a role in the charge ramps."""
    return gate_axis(vdd) if role == "gate" else held_axis(vdd, count)


@dataclass
class BranchTables:
    """Current and charge tables of one branch in its network's rail-referenced coordinates.

    Axes are the branch roles (gate, outer and, for a floating branch, inner). A pull-up
    coordinate is vdd - V. `current` is the channel current from the outer to the inner
    node in that frame. `charges[role]` holds dQ_row / dV_role for every row of ROWS that the
    branch has, with the ramped role on the fine charge axis and the others held.
    """
    key: str
    network: str
    roles: tuple
    vdd: float
    current: np.ndarray
    charges: dict

    def __post_init__(self):
        self.roles = tuple(self.roles)
        self.rows = self.roles + ("rail",)
        self.current = np.asarray(self.current, float)
        if len(set(self.current.shape)) != 1 or self.current.ndim != len(self.roles):
            raise ValueError(f"{self.key}: current table of shape {self.current.shape} is not one axis "
                             f"per role of {self.roles}")
        self.divisions = axis_divisions(self.current.shape[0])
        axis = current_axis(self.vdd, self.divisions)
        self.current_table = Table([axis] * len(self.roles), self.current)
        self.charge_tables = {}
        missing = [role for role in self.roles if role not in self.charges]
        if missing:
            raise ValueError(f"{self.key}: no charge table of {', '.join(missing)}")
        counts = {size for role in self.roles for r, size in zip(self.roles, self.charges[role].shape)
                  if r not in (role, "gate")}
        if len(counts) > 1:
            raise ValueError(f"{self.key}: charge tables hold the channel at {sorted(counts)} values")
        held = held_axis(self.vdd, counts.pop() if counts else CHARGE_HELD)
        for role in self.roles:
            values = self.charges[role]
            axes = [charge_axis(self.vdd) if r == role else gate_axis(self.vdd) if r == "gate" else held
                    for r in self.roles]
            if values.shape[:-1] != tuple(len(axis) for axis in axes):
                raise ValueError(f"{self.key}: charge table of {role} has shape {values.shape[:-1]}, not "
                                 f"{tuple(len(axis) for axis in axes)}")
            if values.shape[-1] != len(self.rows):
                raise ValueError(f"{self.key}: charge table of {role} has {values.shape[-1]} rows, "
                                 f"not {len(self.rows)}")
            if len(self.roles) == 3 and role in CHANNEL:
                self.charge_tables[role] = SkewedCharges(role, self.vdd, held, values)
            else:
                self.charge_tables[role] = Table(axes, values)

        # current and every capacitance on the solver's grid, so that the solver reads a
        # branch with one evaluation: quantity 0 is the current, 1 + column * rows + row a charge
        divisions = solver_divisions(self.divisions)
        solver_axis = current_axis(self.vdd, divisions)
        grid_axes = [solver_axis] * len(self.roles)
        if divisions == self.divisions:
            combined = [self.current[..., None]]
        else:
            combined = [self.current_table.on_grid(grid_axes)]
        # past the ramps' span the capacitances hold their edge values; carried on linearly,
        # a21oi_2's C(Y, Y) turned negative at 1.23 vdd, where a 10 ps B1 edge into 0.5 fF
        # drives Y, and the solver stalled
        held = [np.clip(solver_axis, CHARGE_SPAN[0] * self.vdd, CHARGE_SPAN[1] * self.vdd)] * len(self.roles)
        for role in self.roles:
            combined.append(self.charge_tables[role].on_grid(held))
        self.combined = Table(grid_axes, np.concatenate(combined, axis=-1))

    def arrays(self, prefix):
        out = {f"{prefix}current": self.current}
        for role, values in self.charges.items():
            out[f"{prefix}charge_{role}"] = values
        return out

    @classmethod
    def from_arrays(cls, data, prefix, key, network, roles, vdd):
        charges = {role: data[f"{prefix}charge_{role}"] for role in roles}
        return cls(key, network, roles, vdd, data[f"{prefix}current"], charges)


class SkewedCharges:
    """Charges of a floating branch ramped at one channel terminal, read over the gate, the
    drain-source voltage and the other channel terminal.

    The capacitances of a conducting device change sharply where its drain and source swap
    (the outer node of a21oi_2's hvt B1 pfet by 0.7 fF within about 25 mV), and that edge
    runs diagonally through the outer and inner axes. Across the coarse held axis a cubic
    read mixes both sides of it, so the entries are moved onto a fine axis of the difference,
    along which the edge lies, and the held axis is read at a fixed difference.
    """

    def __init__(self, role, vdd, held, values):
        self.role = role
        fine = charge_axis(vdd)
        step = fine[1] - fine[0]
        shift = (held[1] - held[0]) / step
        if abs(shift - round(shift)) > 1e-6:
            raise ValueError(f"held step of {held[1] - held[0]:.4g} V is not a whole number of charge steps")
        shift = int(round(shift))
        count = len(fine)
        self.difference = step * np.arange(-(count - 1), count)
        # outer ramp: (gate, outer, inner) -> (gate, outer - inner, inner);
        # inner ramp: (gate, outer, inner) -> (gate, outer, outer - inner)
        moved = np.empty((values.shape[0], len(self.difference), len(held), values.shape[-1]))
        for number in range(len(held)):
            offset = number * shift
            if role == "outer":
                index = np.clip(np.arange(len(self.difference)) - (count - 1) + offset, 0, count - 1)
                moved[:, :, number] = values[:, index, number]
            else:
                index = np.clip(offset + (count - 1) - np.arange(len(self.difference)), 0, count - 1)
                moved[:, :, number] = values[:, number, index]
        self.table = Table([gate_axis(vdd), self.difference, held], moved)

    def on_grid(self, axes):
        gate, outer, inner = (np.asarray(axis, float) for axis in axes)
        difference = outer[:, None] - inner[None, :]
        values, where = np.unique(np.round(difference, 12), return_inverse=True)
        where = where.reshape(difference.shape)
        held = inner if self.role == "outer" else outer
        grid = self.table.on_grid([gate, values, held])
        if self.role == "outer":
            return grid[:, where, np.arange(len(inner))[None, :]]
        return grid[:, where, np.arange(len(outer))[:, None]]

    def __call__(self, gate, outer, inner):
        gate, outer, inner = np.broadcast_arrays(*(np.asarray(c, float) for c in (gate, outer, inner)))
        held = inner if self.role == "outer" else outer
        return self.table(gate, outer - inner, held)


@dataclass
class CellModel:
    """Everything measured of one cell at one corner."""
    cell: str
    corner: str
    vdd: float
    temp: float
    ports: list
    inputs: list
    outputs: list
    truth: dict               # input vector -> output levels (0, 1 or "z")
    leakage_w: dict           # input vector -> static power
    stages: list              # per stage: inputs, output, internal, segments
    wiring: list              # (net, net, farad)
    tables: dict = field(default_factory=dict)     # branch key -> BranchTables
    summary: dict = field(default_factory=dict)    # arc key -> (pull_down, pull_up) over (vin, vout)
    op_check: dict = field(default_factory=dict)
    node_voltages: dict = field(default_factory=dict)   # input vector -> net -> volts, output free
    gmin: float = None                                  # gmin of every run
    enable_voltages: dict = field(default_factory=dict)  # (disabled vector, enable pin) -> net -> volts
    disabled_cap: dict = field(default_factory=dict)    # output -> input vector -> (rise, fall) farad

    def save(self, path):
        meta = dict(cell=self.cell, corner=self.corner, vdd=self.vdd, temp=self.temp,
                    ports=self.ports, inputs=self.inputs, outputs=self.outputs,
                    truth=[[list(k), list(v)] for k, v in self.truth.items()],
                    leakage_w=[[list(k), v] for k, v in self.leakage_w.items()],
                    stages=self.stages, wiring=self.wiring,
                    tables=[[key, t.network, list(t.roles)] for key, t in self.tables.items()],
                    summary=list(self.summary), op_check=self.op_check,
                    node_voltages=[[list(k), v] for k, v in self.node_voltages.items()],
                    gmin=self.gmin,
                    enable_voltages=[[list(vector), pin, v] for (vector, pin), v in self.enable_voltages.items()],
                    disabled_cap={out: [[list(k), list(v)] for k, v in caps.items()]
                                  for out, caps in self.disabled_cap.items()})
        arrays = {"meta": np.array(json.dumps(meta))}
        for number, tables in enumerate(self.tables.values()):
            arrays.update(tables.arrays(f"t{number}_"))
        for number, (pull_down, pull_up) in enumerate(self.summary.values()):
            arrays[f"s{number}_pull_down"] = pull_down
            arrays[f"s{number}_pull_up"] = pull_up
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        temporary = path.with_suffix(".tmp.npz")
        np.savez_compressed(temporary, **arrays)
        temporary.replace(path)

    @classmethod
    def load(cls, path):
        data = dict(np.load(path))
        meta = json.loads(str(data["meta"]))
        model = cls(meta["cell"], meta["corner"], meta["vdd"], meta["temp"], meta["ports"],
                    meta["inputs"], meta["outputs"],
                    {tuple(k): tuple(v) for k, v in meta["truth"]},
                    {tuple(k): v for k, v in meta["leakage_w"]},
                    meta["stages"], [tuple(w) for w in meta["wiring"]], {}, {}, meta["op_check"],
                    {tuple(k): v for k, v in meta["node_voltages"]}, meta["gmin"],
                    {(tuple(vector), pin): v for vector, pin, v in meta.get("enable_voltages", [])},
                    {out: {tuple(k): tuple(v) for k, v in caps}
                     for out, caps in meta.get("disabled_cap", {}).items()})
        for number, (key, network, roles) in enumerate(meta["tables"]):
            model.tables[key] = BranchTables.from_arrays(data, f"t{number}_", key, network, roles,
                                                         model.vdd)
        for number, key in enumerate(meta["summary"]):
            model.summary[key] = (data[f"s{number}_pull_down"], data[f"s{number}_pull_up"])
        return model

    def output_level(self, vector, output):
        return self.truth[tuple(vector)][self.outputs.index(output)]

    def start_voltages(self, vector, enable=None):
        """Node voltages of a cell state with the outputs free or, with an enable pin, where
        a disabled output was left at the opposite rail."""
        if enable is None:
            return self.node_voltages.get(tuple(vector))
        return self.enable_voltages.get((tuple(vector), enable))


def internal_nets(cell):
    """Nets of the extracted cell that are neither a port nor a supply."""
    nets = {n for t in cell.transistors for n in (t.drain, t.gate, t.source)}
    return sorted(n for n in nets if n not in SUPPLIES and n not in cell.ports)


def stage_record(stage):
    segments = []
    for segment in stage_segments(stage):
        branches = [dict(gate=b.gate, outer=b.outer, inner=b.inner, key=b.key) for b in segment.branches]
        segments.append(dict(network=segment.network, outer=segment.outer, inner=segment.inner,
                             rail=segment.rail, branches=branches))
    return dict(inputs=stage.inputs, output=stage.output, internal=stage.internal, segments=segments)


def _input_pairs(inputs, outputs, truth):
    """Every (output, input, side state, output with the input low, output with it high)."""
    for output in outputs:
        column = outputs.index(output)
        for pin in inputs:
            others = [p for p in inputs if p != pin]
            for side in itertools.product((0, 1), repeat=len(others)):
                state = dict(zip(others, side))
                low = truth[tuple(state.get(p, 0) for p in inputs)][column]
                high = truth[tuple(state.get(p, 1) for p in inputs)][column]
                yield output, pin, state, low, high


def sensitising_states(inputs, outputs, truth):
    """Every (output, input, side state, positive) for which the output follows the input."""
    for output, pin, state, low, high in _input_pairs(inputs, outputs, truth):
        if low != high and "z" not in (low, high):
            yield output, pin, state, high == 1


def three_state_states(inputs, outputs, truth):
    """Every (output, input, side state, driven level, enabling edge rising) for which the input
    switches the output between a level and high impedance."""
    for output, pin, state, low, high in _input_pairs(inputs, outputs, truth):
        if (low == "z") != (high == "z"):
            yield output, pin, state, high if low == "z" else low, low == "z"


def has_three_state(truth):
    return any(level in ("z", "x") for levels in truth.values() for level in levels)


def summary_key(pin, output, side):
    held = ",".join(f"{net}={level}" for net, level in sorted(side.items()))
    return f"{pin}/{output}/{held}"


def arc_plan(cell_name, stages, inputs, outputs, truth):
    """(stages that the related pin reaches on the way to the output, related pin, side state)
    of every arc."""
    plan = []
    for output, pin, state, _ in sensitising_states(inputs, outputs, truth):
        try:
            found = stage_cone([(stage.inputs, stage.output) for stage in stages], pin, output)
        except NetlistError as error:
            raise ModelError(f"{cell_name}: {error}") from None
        plan.append(([stages[number] for number in found], pin, state))
    return plan


def path_summaries(path, pin, side, stages):
    """(stage, swept input, held cell inputs, feeding stages) of every stage that an arc reaches.

    A stage's summary copy carries the stages that feed it as well, with the copy's own nets:
    where the arc reaches the stage through more than one input, every stage of the arc
    before it, swept from the related pin, and for each held net that another stage drives,
    that stage and its own feeding stages, held by the side state.
    """
    by_output = {stage.output: stage for stage in stages}
    on_path = {stage.output for stage in path}

    def feeding(nets, within):
        found = []
        pending = [by_output[net] for net in nets if net in by_output]
        while pending:
            stage = pending.pop()
            if stage not in found and stage.output in within:
                found.append(stage)
                pending += [by_output[net] for net in stage.inputs if net in by_output]
        return found

    found = []
    for stage in path:
        moving = [net for net in stage.inputs if net == pin or net in on_path]
        if len(moving) == 1 and moving[0] in on_path:
            swept, feeders = moving[0], []
        else:
            swept, feeders = pin, feeding([net for net in moving if net != pin], on_path)
        held_nets = [net for net in stage.inputs if net not in moving]
        feeders += feeding(held_nets, set(by_output) - on_path)
        reached = set(stage.inputs).union(*(feeder.inputs for feeder in feeders))
        held = {net: side[net] for net in sorted(reached) if net in side}
        found.append((stage, swept, held, [s for s in stages if s in feeders]))
    return found


def _ramp_points(vdd):
    low, high = RAMP_SPAN[0] * vdd, RAMP_SPAN[1] * vdd
    slope = (high - low) / RAMP_TIME
    r = RAMP_ROUNDING
    points = [(0.0, low)]
    for share in np.linspace(0, 1, 9):
        t = RAMP_START - r + 2 * r * share
        points.append((t, low + slope * (t - RAMP_START + r) ** 2 / (4 * r)))
    for share in np.linspace(0, 1, 9):
        t = RAMP_START + RAMP_TIME - r + 2 * r * share
        points.append((t, high - slope * (RAMP_START + RAMP_TIME + r - t) ** 2 / (4 * r)))
    points.append((RAMP_START + RAMP_TIME + 1e-9, high))
    return "pwl(" + " ".join(f"{t:.9g} {v:.9g}" for t, v in points) + ")"


def _raw_write(stem):
    # the binary raw file holds every vector of the plot; wrdata looks each name up
    # through the whole plot, which took seconds per call on large decks
    return f"write {stem}.raw"


class _Deck:
    def __init__(self, kit, corner):
        self.kit = kit
        self.corner = corner
        self.vdd = corner.vdd
        self.lines = []
        self.vectors = []

    def cell_text(self, title, cell_paths, template, tolerances=OPERATING_POINT, **values):
        """A deck of whole-cell instances, with the cells' netlists and the shared high level."""
        netlist = [f".include {path}" for path in cell_paths]
        netlist += [f"VHI vhi 0 {self.vdd}"]
        netlist += self.lines
        models, osdi = self.kit.model_files()
        header = ngspice.deck_header(f"flatnetdrive {title} {self.kit.name} {self.corner.name}",
                                     list(models) + list(osdi) + list(cell_paths))
        return ngspice.render(template, header=header, options=self.kit.options(reltol=self.kit.reltol, **tolerances),
                              models="\n".join(self.kit.model_lines(self.corner)),
                              temp=f"{self.corner.temp:g}", netlist="\n".join(netlist), **values)


def cell_vectors(cell):
    return list(itertools.product((0, 1), repeat=len(cell.inputs)))


class ForcedDeck(_Deck):
    """Whole-cell instances of a group of cells at every input vector, each output held by a
    source that steps through the forced shares of the supply, one operating point each."""

    def __init__(self, kit, corner):
        super().__init__(kit, corner)
        self.lines.append(f"VFORCE vforce 0 {FORCED['l'] * self.vdd:.9g}")

    def add_cell(self, number, cell, vectors=None):
        for index, vector in enumerate(cell_vectors(cell)):
            if vectors is not None and vector not in vectors:
                continue
            tag = f"c{number}v{index}"
            nets = instance_nets(cell, tag, dict(zip(cell.inputs, vector)))
            self.lines.append(f"X{tag} {' '.join(nets)} {cell.name}")
            self.lines.append(f"V{tag}DD {tag}_vdd 0 {self.vdd}")
            for output in cell.outputs:
                self.lines.append(f"V{tag}{output} {tag}_{output} vforce 0")
                self.vectors.append(f"i(V{tag}{output})")

    def text(self, cell_paths):
        control = []
        for mode, share in FORCED.items():
            control += [f"alter VFORCE dc = {share * self.vdd:.9g}", "op", _raw_write(f"forced_{mode}")]
        control.insert(0, TRANSIENT_OP)
        return self.cell_text("forced outputs", cell_paths, "cell_states.sp", tolerances=FORCED_TOLERANCES, analysis="",
                              control="\n".join(control))

    def outputs(self):
        return [f"forced_{mode}.raw" for mode in FORCED]

    def keep(self):
        return {name: [v.lower() for v in self.vectors] for name in self.outputs()}


DISABLED_RAMP = (0.2e-9, 1.0e-9, 0.4e-9)     # hold, ramp, hold between the ramps
# disable at, pull from, pull for, rest: the history that leaves a disabled output at the
# opposite rail before an enable edge, as signoff's own runs give it (a pull of some kOhm
# for 1.5 ns); the stack node behind the output's on devices is stranded where it ends
ENABLE_HISTORY = (0.3e-9, 0.6e-9, 1.5e-9, 0.1e-9)
ENABLE_PULL = 4e-4                           # siemens


class DisabledDeck(_Deck):
    """Outputs of a three-state cell ramped rail to rail by a source, at every input vector
    that leaves them high impedance."""

    def add_cell(self, number, cell, truth):
        hold, ramp, top = DISABLED_RAMP
        points = [(0, 0), (hold, 0), (hold + ramp, 1), (hold + ramp + top, 1),
                  (hold + 2 * ramp + top, 0), (2 * hold + 2 * ramp + top, 0)]
        wave = "pwl(" + " ".join(f"{t:.6g} {level * self.vdd:.6g}" for t, level in points) + ")"
        vectors = list(itertools.product((0, 1), repeat=len(cell.inputs)))
        for index, vector in enumerate(vectors):
            if "z" not in truth[vector]:
                continue
            tag = f"c{number}v{index}z"
            levels = dict(zip(cell.inputs, vector))
            self.lines.append(f"X{tag} {' '.join(instance_nets(cell, tag, levels))} {cell.name}")
            self.lines.append(f"V{tag}DD {tag}_vdd 0 {self.vdd}")
            for output, level in zip(cell.outputs, truth[vector]):
                if level == "z":
                    self.lines.append(f"V{tag}{output} {tag}_{output} 0 {wave}")
                    self.vectors.append(f"i(V{tag}{output})")

    def add_history(self, number, cell, truth):
        """Every enable pin of a three-state cell driving its output, then disabling it while a
        pull takes the output to the opposite rail, as the enable edge expects it."""
        disable_at, pull_from, pull_for, _ = ENABLE_HISTORY
        vectors = list(itertools.product((0, 1), repeat=len(cell.inputs)))
        for output, pin, state, level, enable_rising in three_state_states(cell.inputs, cell.outputs, truth):
            vector = tuple(state[p] if p != pin else int(not enable_rising) for p in cell.inputs)
            tag = f"c{number}h{vectors.index(vector)}{pin.lower()}"
            on, off = (self.vdd, 0.0) if enable_rising else (0.0, self.vdd)
            nets = instance_nets(cell, tag, state, {pin: f"{tag}_en"})
            self.lines.append(f"X{tag} {' '.join(nets)} {cell.name}")
            self.lines.append(f"V{tag}DD {tag}_vdd 0 {self.vdd}")
            self.lines.append(f"V{tag}EN {tag}_en 0 pwl(0 {on} {disable_at:.6g} {on} "
                              f"{disable_at + 20e-12:.6g} {off})")
            # a conductance that ramps on and off, so that no step stalls the transient
            ramp = 20e-12
            self.lines.append(f"V{tag}G {tag}_g 0 pwl(0 0 {pull_from:.6g} 0 {pull_from + ramp:.6g} "
                              f"{ENABLE_PULL:.6g} {pull_from + pull_for - ramp:.6g} {ENABLE_PULL:.6g} "
                              f"{pull_from + pull_for:.6g} 0)")
            rail = 0.0 if level == 1 else self.vdd
            self.lines.append(f"B{tag} {tag}_{output} 0 i=v({tag}_g)*(v({tag}_{output})-{rail:.6g})")
            self.vectors += [f"v(x{tag}.{net})" for net in internal_nets(cell)]
            self.vectors += [f"v({tag}_{port})" for port in cell.outputs]

    def text(self, cell_paths):
        hold, ramp, top = DISABLED_RAMP
        return self.cell_text("disabled outputs", cell_paths, "cell_states.sp", tolerances=FINE,
                              analysis=f"tran 2p {2 * hold + 2 * ramp + top:.6g} 0 2p",
                              control=_raw_write("disabled"))

    def outputs(self):
        return ["disabled.raw"]

    def keep(self):
        return {"disabled.raw": ["time"] + [v.lower() for v in self.vectors]}


def _read_history(table, number, cell, truth):
    """Node voltages at the end of every enable pin's history, by disabled vector and pin."""
    time = table["time"]
    end = sum(ENABLE_HISTORY)
    if time[-1] < end:
        raise ModelError(f"{cell.name}: the disabled-output run ends at {time[-1] * 1e9:.3g} ns, "
                         f"before the enable history at {end * 1e9:.3g} ns")
    vectors = list(itertools.product((0, 1), repeat=len(cell.inputs)))
    found = {}
    for _, pin, state, _, enable_rising in three_state_states(cell.inputs, cell.outputs, truth):
        vector = tuple(state[p] if p != pin else int(not enable_rising) for p in cell.inputs)
        tag = f"c{number}h{vectors.index(vector)}{pin.lower()}"
        names = {net: f"v(x{tag}.{net.lower()})" for net in internal_nets(cell)}
        names.update({port: f"v({tag}_{port.lower()})" for port in cell.outputs})
        missing = [name for name in names.values() if name not in table]
        if missing:
            raise ModelError(f"{cell.name}: the enable history lacks {', '.join(missing)}")
        found[vector, pin] = {net: float(np.interp(end, time, table[name])) for net, name in names.items()}
    return found


def _read_disabled(table, number, cell, truth, vdd):
    """Charge over the swing of every high-impedance output, rising and falling, in farad.

    The plateau currents are leakage and are taken off before the charge is summed.
    """
    hold, ramp, top = DISABLED_RAMP
    time = table["time"]
    edges = {"rise": (hold, hold + ramp), "fall": (hold + ramp + top, hold + 2 * ramp + top)}
    plateaus = [(0.5 * hold, hold), (hold + ramp + 0.5 * top, hold + ramp + top)]
    found = {}
    vectors = list(itertools.product((0, 1), repeat=len(cell.inputs)))
    for index, vector in enumerate(vectors):
        for output, level in zip(cell.outputs, truth[vector]):
            if level != "z":
                continue
            name = f"i(vc{number}v{index}z{output.lower()})"
            if name not in table:
                raise ModelError(f"{cell.name}: the disabled-output run lacks {name}")
            current = -np.asarray(table[name], float)
            if not np.all(np.isfinite(current)):
                raise ModelError(f"{cell.name}: the disabled-output run of {output} is not finite")
            leak = np.mean([np.mean(current[(time >= a) & (time <= b)]) for a, b in plateaus])
            caps = []
            for word, (begin, end) in edges.items():
                window = (time >= begin - 0.25 * hold) & (time <= end + 0.25 * top)
                charge = np.trapezoid(current[window] - leak, time[window])
                caps.append((charge if word == "rise" else -charge) / vdd)
            if min(caps) <= 0:
                raise ModelError(f"{cell.name}: {output} takes no charge over the swing at "
                                 f"{dict(zip(cell.inputs, vector))}")
            found.setdefault(output, {})[vector] = tuple(caps)
    return found


class FreeDeck(_Deck):
    """Free-output instances of a group of cells, every port but the outputs on a source of its
    own: node voltages and leakage at the project's gmin, and leakage again at a tenth of it."""

    def add_cell(self, number, cell, vectors=None):
        for index, vector in enumerate(cell_vectors(cell)):
            if vectors is not None and vector not in vectors:
                continue
            levels = dict(zip(cell.inputs, vector))
            tag = f"c{number}v{index}f"
            for port in cell.ports:
                if port in cell.outputs:
                    continue
                high = port in POSITIVE or levels.get(port) == 1
                self.lines.append(f"V{tag}P{port} {tag}_{port} 0 {self.vdd if high else 0}")
                if not high:
                    self.vectors.append(f"i(V{tag}P{port})")
            self.lines.append(f"X{tag} {' '.join(f'{tag}_{port}' for port in cell.ports)} {cell.name}")
            self.vectors += [f"v(x{tag}.{net})" for net in internal_nets(cell)]
            self.vectors += [f"v({tag}_{output})" for output in cell.outputs]

    def text(self, cell_paths):
        netlist = [f".include {path}" for path in cell_paths] + self.lines
        control = [TRANSIENT_OP, "op", _raw_write("free"), f"option gmin={self.kit.gmin / ngspice.GMIN_CHECK:g}", "op",
                   _raw_write("check")]
        models, osdi = self.kit.model_files()
        header = ngspice.deck_header(f"flatnetdrive free outputs {self.kit.name} {self.corner.name}",
                                     list(models) + list(osdi) + list(cell_paths))
        return ngspice.render("operating_points.sp", header=header,
                              options=self.kit.options(reltol=self.kit.reltol, **OPERATING_POINT),
                              models="\n".join(self.kit.model_lines(self.corner)),
                              temp=f"{self.corner.temp:g}", netlist="\n".join(netlist),
                              control="\n".join(control))

    def outputs(self):
        return ["free.raw", "check.raw"]

    def keep(self):
        return {name: [v.lower() for v in self.vectors] for name in self.outputs()}


class SummaryDeck(_Deck):
    """Stage output currents with the stack nodes free, one copy per arc, by a nested dc sweep."""

    def __init__(self, kit, corner):
        super().__init__(kit, corner)
        self.axis = current_axis(self.vdd, kit.current_divisions)

    def add_summary(self, number, stage, pin, side, feeders=()):
        tag = f"s{number}"
        rename = {}
        transistors = [t for s in [*feeders, stage] for t in s.transistors]
        for net in {n for t in transistors for n in (t.drain, t.source, t.gate, t.bulk)}:
            if net in POSITIVE:
                rename[net] = f"{tag}_vdd"
            elif net in SUPPLIES:
                rename[net] = f"{tag}_vss"
            elif net == pin:
                rename[net] = "sweepin"
            elif net == stage.output:
                rename[net] = "sweepout"
            elif net in side:
                rename[net] = "vhi" if side[net] else "0"
            else:
                rename[net] = f"{tag}_{net}"
        for transistor in merged_fingers(transistors):
            name, rest = transistor.line(rename).split(" ", 1)
            self.lines.append(f"{name}_{tag} {rest}")
        self.lines += [f"V{tag}DD {tag}_vdd 0 {self.vdd}", f"V{tag}SS {tag}_vss 0 0"]
        self.vectors += [f"i(V{tag}DD)", f"i(V{tag}SS)"]

    def text(self):
        netlist = [f"VHI vhi 0 {self.vdd}", "VSWEEPOUT sweepout 0 0", "VSWEEPIN sweepin 0 0"]
        netlist += self.lines
        models, osdi = self.kit.model_files()
        header = ngspice.deck_header(f"flatnetdrive stage summary {self.kit.name} {self.corner.name}",
                                     list(models) + list(osdi))
        step = self.vdd / self.kit.current_divisions
        sweep = f"{self.axis[0]:.9g} {self.axis[-1]:.9g} {step:.9g}"
        options = (f".options reltol={self.kit.reltol} abstol=1e-12 vntol=1e-9 method=gear itl1=500 itl2=200 "
                   f"gmin={SUMMARY_GMIN:g}")
        return ngspice.render("cell_states.sp", header=header, options=options,
                              models="\n".join(self.kit.model_lines(self.corner)),
                              temp=f"{self.corner.temp:g}", netlist="\n".join(netlist),
                              analysis=f"dc VSWEEPOUT {sweep} VSWEEPIN {sweep}",
                              control=_raw_write("summary"))

    def outputs(self):
        return ["summary.raw"]

    def run(self, cache=True):
        return ngspice.run(self.text(), self.kit.name, self.outputs(), cache=cache, init=self.kit.spice_init,
                           keep=self.keep(), gmin=SUMMARY_GMIN)

    def keep(self):
        return {"summary.raw": ["v(sweepout)", "v(sweepin)"] + [v.lower() for v in self.vectors]}


class BranchDeck:
    """Current sweeps or charge ramps of distinct branches, each tied to its network's frame."""

    def __init__(self, kit, corner, kind, held=CHARGE_HELD):
        self.kit = kit
        self.corner = corner
        self.kind = kind
        self.held = held
        self.vdd = corner.vdd
        self.axis = current_axis(self.vdd, kit.current_divisions)
        self.lines = []
        self.vectors = []
        self.copies = {}          # branch key -> list of (tag, drives)

    def _drive(self, branch, node):
        # pull-up terminals see vdd - v of the shared sources
        return f"{node}m" if branch.network == "pull_up" else node

    def _level(self, branch, value):
        return self.vdd - value if branch.network == "pull_up" else value

    def _copy(self, branch, tag, drives, measured):
        rail_node = "vhi" if branch.network == "pull_up" else "0"
        nodes = {}
        for role in ROWS:
            if role == "inner" and not branch.floating:
                continue
            drive = drives.get(role, rail_node)
            if role in measured:
                self.lines.append(f"VM{tag}{role[0]} {drive} {tag}_{role[0]} 0")
                self.vectors.append(f"i(vm{tag}{role[0]})")
                nodes[role] = f"{tag}_{role[0]}"
            else:
                nodes[role] = drive
        if not branch.floating:
            nodes["inner"] = nodes["rail"]
        for number, finger in enumerate(merged_fingers(branch.fingers)):
            ends = [nodes["outer"] if net == branch.outer else nodes["inner"]
                    for net in (finger.drain, finger.source)]
            self.lines.append(f"X{tag}f{number} {ends[0]} {nodes['gate']} {ends[1]} {nodes['rail']} "
                              f"{finger.model} {finger.params}")

    def add_currents(self, number, branch):
        copies = []
        if branch.floating:
            for k, held in enumerate(self.axis):
                tag = f"b{number}c{k}"
                self.lines.append(f"V{tag}G {tag}_gh 0 {self._level(branch, held):.9g}")
                drives = {"gate": f"{tag}_gh", "outer": self._drive(branch, "sweepa"),
                          "inner": self._drive(branch, "sweepb")}
                self._copy(branch, tag, drives, ("outer",))
                copies.append(tag)
        else:
            tag = f"b{number}c0"
            drives = {"gate": self._drive(branch, "sweepb"), "outer": self._drive(branch, "sweepa")}
            self._copy(branch, tag, drives, ("outer",))
            copies.append(tag)
        self.copies[branch.key] = (branch, copies)

    def add_charges(self, number, branch):
        roles = branch.roles
        rows = roles + ("rail",)
        copies = []
        for ramped in roles:
            others = [r for r in roles if r != ramped]
            held = {role: held_values(self.vdd, role, self.held) for role in others}
            for levels in itertools.product(*(range(len(held[role])) for role in others)):
                tag = f"b{number}r{ramped[0]}{'_'.join(map(str, levels))}"
                drives = {ramped: self._drive(branch, "ramp")}
                for role, level in zip(others, levels):
                    self.lines.append(f"V{tag}{role[0]} {tag}_{role[0]}h 0 "
                                      f"{self._level(branch, held[role][level]):.9g}")
                    drives[role] = f"{tag}_{role[0]}h"
                self._copy(branch, tag, drives, rows)
                copies.append((tag, ramped, dict(zip(others, levels))))
        self.copies[branch.key] = (branch, copies)

    def add_crossings(self, number, branch):
        """Copies with every terminal on a dc source, the outer and inner nodes at one held
        value (the outer node at its rail off a stack), and the ac drive on one of them."""
        held = held_axis(self.vdd, self.held)
        gates = gate_axis(self.vdd)
        copies = []
        columns = CHANNEL if branch.floating else ("outer",)
        for column in columns:
            for gate in range(len(gates)):
                for level in range(self.held if branch.floating else 1):
                    tag = f"b{number}x{column[0]}{gate}_{level}"
                    channel = held[level] if branch.floating else 0.0
                    values = {"gate": gates[gate], "outer": channel, "inner": channel}
                    drives = {}
                    for role in branch.roles:
                        ac = " ac 1" if role == column else ""
                        self.lines.append(f"V{tag}{role[0]}s {tag}_{role[0]}s 0 dc "
                                          f"{self._level(branch, values[role]):.9g}{ac}")
                        drives[role] = f"{tag}_{role[0]}s"
                    self._copy(branch, tag, drives, branch.roles + ("rail",))
                    copies.append((tag, column, gate, level))
        self.copies[branch.key] = (branch, copies)

    def text(self):
        sources = [f"VHI vhi 0 {self.vdd}"]
        if self.kind == "currents":
            sources += ["VSWEEPA sweepa 0 0", "VSWEEPB sweepb 0 0",
                        "ESWEEPAM sweepam 0 vhi sweepa 1", "ESWEEPBM sweepbm 0 vhi sweepb 1"]
            step = self.vdd / self.kit.current_divisions
            sweep = f"{self.axis[0]:.9g} {self.axis[-1]:.9g} {step:.9g}"
            control = [f"dc VSWEEPA {sweep} VSWEEPB {sweep}", _raw_write("currents")]
        elif self.kind == "crossings":
            control = [f"ac lin 1 {CROSSING_FREQUENCY:g} {CROSSING_FREQUENCY:g}", _raw_write("crossings")]
        else:
            sources += [f"VRAMP ramp 0 dc 0 {_ramp_points(self.vdd)}", "ERAMPM rampm 0 vhi ramp 1"]
            low, high = RAMP_SPAN[0] * self.vdd, RAMP_SPAN[1] * self.vdd
            # with the truncation error out of the step control, the step is the ramp's 5 ps
            # whatever else the deck holds (the order of one session's deck moved a charge
            # by 7.2% of its table's largest value under ngspice's own steps)
            control = [f"dc VRAMP {low:.9g} {high:.9g} {self.vdd / SWEEP_DIVISIONS:.9g}",
                       _raw_write("lines"), f"option reltol=1e-5 trtol={RAMP_TRTOL:g}",
                       f"tran {RAMP_STEP:g} {RAMP_START + RAMP_TIME + 2 * RAMP_ROUNDING:.6g} 0 {RAMP_STEP:g}",
                       _raw_write("ramps")]
        models, osdi = self.kit.model_files()
        header = ngspice.deck_header(f"flatnetdrive segment {self.kind} {self.kit.name} {self.corner.name}",
                                     list(models) + list(osdi))
        options = self.kit.options(reltol=self.kit.reltol, abstol="1e-12", vntol="1e-9", chgtol="1e-16",
                                   method="gear", maxord=2, itl1=500, itl2=200)
        return ngspice.render("segments.sp", header=header, kind=self.kind, options=options,
                              models="\n".join(self.kit.model_lines(self.corner)),
                              temp=f"{self.corner.temp:g}", netlist="\n".join(sources + self.lines),
                              control="\n".join(control))

    def outputs(self):
        if self.kind == "currents":
            return ["currents.raw"]
        if self.kind == "crossings":
            return ["crossings.raw"]
        return ["lines.raw", "ramps.raw"]

    def keep(self):
        names = [v.lower() for v in self.vectors]
        if self.kind == "currents":
            return {"currents.raw": ["v(sweepa)", "v(sweepb)"] + names}
        if self.kind == "crossings":
            return {"crossings.raw": ["frequency"] + names}
        return {"lines.raw": ["v(ramp)"] + names, "ramps.raw": ["time", "v(ramp)"] + names}


def _current_tables(deck, tables):
    data = tables["currents.raw"]
    axis = deck.axis
    count = len(axis)
    inner = data["v(sweepa)"]
    outer = data["v(sweepb)"]
    if len(inner) != count * count or not (np.allclose(inner.reshape(count, count), axis[None, :], atol=1e-6)
                                          and np.allclose(outer.reshape(count, count), axis[:, None], atol=1e-6)):
        raise ModelError(f"the nested sweep gave {len(inner)} points, not the {count} x {count} grid")
    found = {}
    for key, (branch, copies) in deck.copies.items():
        # current from outer to inner in the branch's own frame
        sign = 1.0 if branch.network == "pull_down" else -1.0
        sheets = [sign * data[f"i(vm{tag}o)"].reshape(count, count) for tag in copies]
        if branch.floating:
            # (gate copy, inner sweep b, outer sweep a) -> (gate, outer, inner)
            found[key] = np.stack(sheets).transpose(0, 2, 1)
        else:
            (sheet,) = sheets
            found[key] = sheet     # (gate sweep b, outer sweep a)
    return found


def _charge_tables(deck, tables):
    lines = tables["lines.raw"]
    ramps = tables["ramps.raw"]
    vdd = deck.vdd
    low, high = RAMP_SPAN[0] * vdd, RAMP_SPAN[1] * vdd
    slope = (high - low) / RAMP_TIME
    time = ramps["time"]
    margin = 1.5 * RAMP_ROUNDING
    inside = (time > RAMP_START + margin) & (time < RAMP_START + RAMP_TIME - margin)
    steps = np.diff(time[inside])
    if not np.allclose(steps, RAMP_STEP, rtol=1e-6, atol=0):
        raise ModelError(f"the ramps took steps of {steps.min():.4g} to {steps.max():.4g} s, "
                         f"not {RAMP_STEP:g} s throughout")
    voltage = ramps["v(ramp)"][inside]
    axis = charge_axis(vdd)
    half_width = 0.5 * (axis[1] - axis[0])
    window = np.abs(voltage[None, :] - axis[:, None]) <= half_width
    counts = window.sum(axis=1)
    if np.any(counts == 0):
        missing = axis[counts == 0][0]
        raise ModelError(f"no ramp sample within {half_width * 1e3:.1f} mV of {missing:.3f} V")
    average = window / counts[:, None]

    swept = lines["v(ramp)"]
    found = {}
    for key, (branch, copies) in deck.copies.items():
        roles = branch.roles
        rows = roles + ("rail",)
        names = [f"i(vm{tag}{row[0]})" for tag, _, _ in copies for row in rows]
        transient = np.stack([ramps[name][inside] for name in names])
        static = CubicSpline(swept, np.stack([lines[name] for name in names], axis=1))(voltage).T
        # pull-up terminals move as vdd - ramp
        physical_slope = slope if branch.network == "pull_down" else -slope
        caps = ((transient - static) / physical_slope) @ average.T
        caps = caps.reshape(len(copies), len(rows), len(axis))
        charges = {}
        for role in roles:
            shape = [len(axis) if r == role else len(held_values(vdd, r, deck.held)) for r in roles]
            charges[role] = np.empty(shape + [len(rows)])
        for number, (_, ramped, levels) in enumerate(copies):
            index = tuple(slice(None) if r == ramped else levels[r] for r in roles)
            charges[ramped][index] = caps[number].T
        found[key] = charges
    return found


def _crossing_charges(deck, tables):
    """Capacitance columns at every crossing, per branch key and (column, gate, level)."""
    data = tables["crossings.raw"]
    frequency = np.asarray(data["frequency"])
    if frequency.shape != (1,) or abs(frequency[0].real - CROSSING_FREQUENCY) > 1e-6 * CROSSING_FREQUENCY:
        raise ModelError(f"the crossing run gives frequency {frequency!r}, not {CROSSING_FREQUENCY:g} Hz")
    omega = 2 * np.pi * CROSSING_FREQUENCY
    found = {}
    for key, (branch, copies) in deck.copies.items():
        rows = branch.roles + ("rail",)
        columns = {}
        for tag, column, gate, level in copies:
            values = np.array([np.asarray(data[f"i(vm{tag}{row[0]})"])[0] for row in rows])
            if not np.all(np.isfinite(values)):
                raise ModelError(f"{key}: the crossing run gives {values!r}")
            # current into each terminal per volt at the driven one
            columns[column, gate, level] = values.imag / omega
        found[key] = columns
    return found


def with_crossings(charges, crossings, vdd):
    """Ramp tables with their entries where drain and source cross replaced by ac values.

    The capacitances of a conducting device change within about 25 mV of zero drain-source
    voltage, which the ramp's 12 mV samples do not resolve. Averaged over a window there, a
    stack node that follows the output through an on device read up to 0.7 fF off in the
    output capacitance of sky130_fd_sc_hd__a21oi_2.
    """
    fine = charge_axis(vdd)
    step = fine[1] - fine[0]
    merged = {role: values.copy() for role, values in charges.items()}
    for (column, gate, level), values in crossings.items():
        table = merged[column]
        if table.ndim == 3:
            # outer node at its rail
            table[gate, int(round(-fine[0] / step))] = values
            continue
        held = held_axis(vdd, table.shape[2] if column == "outer" else table.shape[1])
        crossing = int(round((held[level] - fine[0]) / step))
        if column == "outer":
            table[gate, crossing, level] = values
        else:
            table[gate, level, crossing] = values
    return merged


def current_key(key):
    """A branch key without the diffusion of the inner node.

    The current tables are read at the outer node, and the inner node's junction returns its
    current to the bulk, so branches that differ only there share one sweep (the A0 and A1
    devices of sg13g2_mux2_1's data stage).
    """
    return " ".join(word for word in key.split() if not word.startswith("inner="))


def session_groups(kit, names):
    # sky130's cells share one session per corner, five ngspice runs instead of five per cell
    if kit.name == "ihp-sg13g2":
        return [[name] for name in names]
    return [list(names)]


def characterise(kit, corner, cell_paths, verilog_truths, cache=True, stats=None):
    """Characterise the cells at a corner, one session per group of cells, and return their models."""
    cells = {}
    for name, path in cell_paths.items():
        cell = parse_cell(path, name)
        stages = find_stages(cell)
        truth = verilog_truths.get(name)
        if truth is None:
            raise ModelError(f"no reference truth table for {name}")
        plan = arc_plan(name, stages, cell.inputs, cell.outputs, truth)
        branches = [b for stage in stages for segment in stage_segments(stage) for b in segment.branches]
        cells[name] = (cell, stages, plan, branches)

    measured = {}
    states = {}
    disabled = {}
    enabling = {}
    leakages = {}
    summaries = {}
    times = {}
    owner = {}
    for group in session_groups(kit, list(cell_paths)):
        start = time.perf_counter()
        numbers = {name: number for number, name in enumerate(group)}
        tristate = [name for name in group if has_three_state(verilog_truths[name])]
        found = cell_states(kit, corner, {name: cells[name][0] for name in group},
                            {name: cell_paths[name] for name in group}, cache)
        for name in group:
            truth, op_currents, voltages, leakage = found[name]
            states[name] = truth, op_currents, voltages
            leakages[name] = leakage

        if tristate:
            disabled_deck = DisabledDeck(kit, corner)
            for name in tristate:
                disabled_deck.add_cell(numbers[name], cells[name][0], states[name][0])
                disabled_deck.add_history(numbers[name], cells[name][0], states[name][0])
            result = ngspice.run(disabled_deck.text([cell_paths[n] for n in tristate]), kit.name,
                                 disabled_deck.outputs(), cache=cache, init=kit.spice_init,
                                 keep=disabled_deck.keep())
            for name in tristate:
                disabled[name] = _read_disabled(result["disabled.raw"], numbers[name], cells[name][0],
                                                states[name][0], corner.vdd)
                enabling[name] = _read_history(result["disabled.raw"], numbers[name], cells[name][0],
                                               states[name][0])

        summary = SummaryDeck(kit, corner)
        summary_plan = []
        for name in group:
            for path, pin, side in cells[name][2]:
                for stage, swept, held, feeders in path_summaries(path, pin, side, cells[name][1]):
                    key = summary_key(swept, stage.output, held)
                    if (name, key) not in summary_plan:
                        summary.add_summary(len(summary_plan), stage, swept, held, feeders)
                        summary_plan.append((name, key))
        result = summary.run(cache)
        for number, (name, key) in enumerate(summary_plan):
            summaries[name, key] = _summary_tables(result["summary.raw"], number, summary.axis)

        fresh = []
        for name in group:
            for branch in cells[name][3]:
                if branch.key not in owner:
                    owner[branch.key] = name
                    fresh.append(branch)
        if fresh:
            for kind, reader in (("currents", _current_tables), ("charges", _charge_tables),
                                 ("crossings", _crossing_charges)):
                branch_deck = BranchDeck(kit, corner, kind)
                first = {}
                for number, branch in enumerate(fresh):
                    # branches that differ only at their inner node carry the same current
                    twin = first.setdefault(current_key(branch.key), branch.key)
                    if kind == "currents" and twin != branch.key:
                        branch_deck.copies[branch.key] = (branch, branch_deck.copies[twin][1])
                        continue
                    getattr(branch_deck, f"add_{kind}")(number, branch)
                result = ngspice.run(branch_deck.text(), kit.name, branch_deck.outputs(), cache=cache,
                                     init=kit.spice_init, keep=branch_deck.keep())
                for key, values in reader(branch_deck, result).items():
                    measured.setdefault(key, {})[kind] = values
        times[",".join(group)] = time.perf_counter() - start

    tables = {}
    network_of = {b.key: (b.network, b.roles) for _, _, _, branches in cells.values() for b in branches}
    for key, parts in measured.items():
        network, roles = network_of[key]
        charges = with_crossings(parts["charges"], parts["crossings"], corner.vdd)
        tables[key] = BranchTables(key, network, roles, corner.vdd, parts["currents"], charges)

    models = {}
    for name, (cell, stages, plan, branches) in cells.items():
        truth, op_currents, voltages = states[name]
        expected = verilog_truths[name]
        for vector, levels in truth.items():
            want = tuple("z" if v in ("z", "x") else v for v in expected[vector])
            if levels != want:
                raise ModelError(f"{name} at {corner.name}: transistors give {levels} for "
                                 f"{dict(zip(cell.inputs, vector))}, the Verilog model {want}")
        model = CellModel(name, corner.name, corner.vdd, corner.temp, cell.ports, cell.inputs,
                          cell.outputs, truth, leakages[name], [stage_record(s) for s in stages],
                          cell.capacitors, node_voltages=voltages, gmin=kit.gmin,
                          enable_voltages=enabling.get(name, {}), disabled_cap=disabled.get(name, {}))
        model.tables = {b.key: tables[b.key] for b in branches}
        for path, pin, side in plan:
            for stage, swept, held, _ in path_summaries(path, pin, side, stages):
                key = summary_key(swept, stage.output, held)
                model.summary[key] = summaries[name, key]
        for path, pin, side in plan:
            output = path[-1].output
            vector = tuple(1 if p == pin else side[p] for p in cell.inputs)
            model.op_check[summary_key(pin, output, side)] = dict(
                vector=list(vector), related=pin, output=output, side=side,
                ngspice_a=op_currents[vector][cell.outputs.index(output)])
        recheck_operating_point(model)
        models[name] = model
    if stats is not None:
        stats.update(sessions_s=times, branch_tables=len(tables),
                     segments=sum(len(stage["segments"]) for model in models.values() for stage in model.stages))
    return models


def excepted_vectors(kit, cell):
    """Input vectors of a cell whose free-output operating point may be ngspice's transient one."""
    found = []
    for state in kit.transient_op_states.get(cell.name, ()):
        if set(state) != set(cell.inputs):
            raise ModelError(f"{kit.name}: the named exception {state} of {cell.name} does not set "
                             f"its inputs {cell.inputs}")
        found.append(tuple(int(state[pin]) for pin in cell.inputs))
    return found


def _run_states(kit, corner, make, number, cell, vectors, path, cache, refuse):
    deck = make(kit, corner)
    deck.add_cell(number, cell, vectors)
    return ngspice.run(deck.text([path]), kit.name, deck.outputs(), cache=cache, init=kit.spice_init,
                       keep=deck.keep(), refuse=refuse)


def _solve_states(kit, corner, make, numbers, cells, vectors, paths, cache, refuse=NOT_SETTLED):
    """Tables of the given vectors of every cell, one deck to a cell, or one to a state where the
    cell's fails, and an error that names every state whose operating point fails alone.

    The copies of a deck are independent circuits, so a state solved alone is the same state.
    At gmin 1e-20 and -40 C the joint operating point of sky130 copies that each converge alone
    failed in Newton, gmin and source stepping, because every floating stack node must meet the
    tolerance at one iteration.
    """
    tables = {}
    failed = []
    for name, cell in cells.items():
        if not vectors[name]:
            continue
        try:
            pieces = [_run_states(kit, corner, make, numbers[name], cell, vectors[name], paths[name], cache, refuse)]
        except ngspice.SpiceError:
            pieces = []
            for vector in vectors[name]:
                try:
                    pieces.append(_run_states(kit, corner, make, numbers[name], cell, [vector], paths[name],
                                              cache, refuse))
                except ngspice.SpiceError as error:
                    failed.append(f"{name} with {dict(zip(cell.inputs, vector))} "
                                  f"({str(error).splitlines()[0]})")
        for piece in pieces:
            for output, columns in piece.items():
                tables.setdefault(output, {}).update(columns)
    if failed:
        kind = "free-output" if make is FreeDeck else "forced-output"
        raise ModelError(f"at {corner.name} and gmin {kit.gmin:g} the {kind} operating point fails for "
                         f"{'; '.join(failed)}; only the states that {kit.name} names may take a transient "
                         f"operating point")
    return tables


def cell_states(kit, corner, cells, paths, cache=True):
    """Truth table, forced-output currents, node voltages and leakage of every state of each cell.

    The states that the kit names as exceptions run in a deck of their own that accepts a
    transient operating point.
    """
    numbers = {name: number for number, name in enumerate(cells)}
    vectors = {name: cell_vectors(cell) for name, cell in cells.items()}
    excepted = {name: excepted_vectors(kit, cell) for name, cell in cells.items()}
    regular = {name: [v for v in vectors[name] if v not in excepted[name]] for name in cells}
    free = _solve_states(kit, corner, FreeDeck, numbers, cells, regular, paths, cache)
    special = _solve_states(kit, corner, FreeDeck, numbers, cells, excepted, paths, cache, refuse=())
    for output, columns in special.items():
        free[output] = {**free.get(output, {}), **columns}
    forced = _solve_states(kit, corner, ForcedDeck, numbers, cells, vectors, paths, cache)

    found = {}
    for name, cell in cells.items():
        truth, op_currents, voltages = _read_states(free["free.raw"], forced, numbers[name], cell, corner.vdd)
        runs = [_read_leakage(free[output], numbers[name], cell, corner.vdd) for output in ("free.raw", "check.raw")]
        leakage = check_leakage(name, corner.name, (kit.gmin, kit.gmin / ngspice.GMIN_CHECK), runs)
        found[name] = truth, op_currents, voltages, leakage
    return found


def _summary_tables(data, number, axis):
    count = len(axis)
    out = data["v(sweepout)"]
    held = data["v(sweepin)"]
    if len(out) != count * count or not (np.allclose(out.reshape(count, count), axis[None, :], atol=1e-6)
                                         and np.allclose(held.reshape(count, count), axis[:, None], atol=1e-6)):
        raise ModelError(f"the summary sweep gave {len(out)} points, not the {count} x {count} grid")
    tag = f"s{number}"
    pull_down = data[f"i(v{tag}ss)"].reshape(count, count)
    pull_up = -data[f"i(v{tag}dd)"].reshape(count, count)
    # pull-up in its own rail-referenced coordinates (vdd - vin, vdd - vout)
    return pull_down, pull_up[::-1, ::-1]


def _read_states(free, forced, number, cell, vdd):
    """Truth table, mid-supply output currents and node voltages of every input vector, from the
    free-output table and the forced-output tables by mode."""
    free_out = {}
    currents = {}
    voltages = {}
    for index, vector in enumerate(cell_vectors(cell)):
        tag = f"c{number}v{index}f"
        names = {net: f"v(x{tag}.{net.lower()})" for net in internal_nets(cell)}
        names.update({output: f"v({tag}_{output.lower()})" for output in cell.outputs})
        forced_names = {mode: [f"i(vc{number}v{index}{o.lower()})" for o in cell.outputs] for mode in FORCED}
        missing = [name for name in names.values() if name not in free]
        missing += [name for mode, listed in forced_names.items() for name in listed
                    if name not in forced.get(f"forced_{mode}.raw", {})]
        if missing:
            raise ModelError(f"{cell.name}: the cell-state runs lack {', '.join(missing)}")
        voltages[vector] = {net: float(free[name][0]) for net, name in names.items()}
        free_out[vector] = [voltages[vector][output] for output in cell.outputs]
        # a source's current runs from the node into the source, the cell delivers its negative
        currents[vector] = {mode: [-float(forced[f"forced_{mode}.raw"][name][0]) for name in listed]
                            for mode, listed in forced_names.items()}
    drive = max(abs(c) for f in currents.values() for mode in ("l", "h") for c in f[mode])
    truth = {}
    for vector in voltages:
        levels = []
        for column, voltage in enumerate(free_out[vector]):
            low_current = abs(currents[vector]["l"][column])
            high_current = abs(currents[vector]["h"][column])
            if max(low_current, high_current) < HIGH_Z_SHARE * drive:
                levels.append("z")
            elif voltage >= 0.9 * vdd:
                levels.append(1)
            elif voltage <= 0.1 * vdd:
                levels.append(0)
            else:
                raise ModelError(f"{cell.name}: output settles at {voltage:.3f} V for "
                                 f"{dict(zip(cell.inputs, vector))}, neither a level nor high impedance")
        truth[vector] = tuple(levels)
    op_currents = {vector: currents[vector]["m"] for vector in voltages}
    return truth, op_currents, voltages


def _read_leakage(table, number, cell, vdd):
    """Static power of every input vector of one leakage run.

    The power is read as the current returned to the 0 V sources, because at the supply
    a double resolves only about 1e-17 A through the devices' body resistors, which is
    1% of a sky130 vector at -40 C.
    """
    vectors = list(itertools.product((0, 1), repeat=len(cell.inputs)))
    found = {}
    for index, vector in enumerate(vectors):
        tag = f"c{number}v{index}f"
        levels = dict(zip(cell.inputs, vector))
        names = [f"i(v{tag}p{port.lower()})" for port in cell.ports
                 if port not in cell.outputs and port not in POSITIVE and levels.get(port) != 1]
        missing = [name for name in names if name not in table]
        if missing:
            raise ModelError(f"{cell.name}: the leakage run lacks {', '.join(missing)}")
        current = sum(float(table[name][0]) for name in names)
        if not np.isfinite(current):
            raise ModelError(f"{cell.name}: the leakage run gives {current} A for "
                             f"{dict(zip(cell.inputs, vector))}")
        found[vector] = current * vdd
    return found


def check_leakage(cell_name, corner_name, gmins, runs):
    """Leakage of the first gmin, once every vector moves by less than LEAKAGE_SHARE at the second."""
    reported, check = runs
    if set(reported) != set(check) or not reported:
        raise ModelError(f"{cell_name} at {corner_name}: the leakage runs at gmin {float(gmins[0]):g} and "
                         f"{float(gmins[1]):g} hold different input vectors")
    for vector, power in reported.items():
        other = check[vector]
        finite = np.isfinite(power) and np.isfinite(other)
        if not finite or power <= 0 or not abs(power - other) < LEAKAGE_SHARE * power:
            raise ModelError(f"{cell_name} at {corner_name}: leakage of {vector} is {power * 1e12:.6g} pW "
                             f"at gmin {float(gmins[0]):g} and {other * 1e12:.6g} pW at gmin {float(gmins[1]):g}, not within "
                             f"{LEAKAGE_SHARE:.0%}")
    return dict(reported)


def recheck_operating_point(model):
    """Model currents of the operating-point check, stack nodes solved from the segment tables."""
    for entry in model.op_check.values():
        side = {pin: int(level) for pin, level in entry["side"].items()}
        arc = ArcModel(model, entry["related"], entry["output"], side)
        level = model.output_level(entry["vector"], entry["output"])
        entry["model_a"] = -output_current(arc, model.vdd, model.vdd / 2, level)
    return model


def op_check_error(model):
    """Worst relative difference of the operating-point check."""
    worst = 0.0
    for entry in model.op_check.values():
        reference = entry["ngspice_a"]
        if reference == 0:
            raise ModelError(f"{model.cell}: the operating point carries no current")
        worst = max(worst, abs(entry["model_a"] - reference) / abs(reference))
    if not model.op_check:
        raise ModelError(f"{model.cell}: no operating-point check was made")
    return worst
