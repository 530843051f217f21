from dataclasses import dataclass

import numpy as np

from . import kernel, netlist
from .netlist import POSITIVE

MAX_STEPS = 20000
NEWTON_ITERATIONS = 12
NEWTON_TOLERANCE = 1e-6
SETTLED_CURRENT = 1e-13


class SolverError(RuntimeError):
    pass


class CrossingError(SolverError):
    pass


@dataclass
class Ramp:
    """Straight ramps from v0 to v1, one per case, starting at `start` and lasting `duration`."""
    v0: np.ndarray
    v1: np.ndarray
    start: np.ndarray
    duration: np.ndarray

    def _select(self, index):
        if index is None:
            return self.v0, self.v1, self.start, self.duration
        return self.v0[index], self.v1[index], self.start[index], self.duration[index]

    def value(self, t, index=None):
        v0, v1, start, duration = self._select(index)
        return v0 + (v1 - v0) * np.clip((t - start) / duration, 0.0, 1.0)

    def slope(self, t, index=None):
        """Slope after t, so that a step starting on a corner sees the new segment."""
        v0, v1, start, duration = self._select(index)
        moving = (t >= start) & (t < start + duration)
        return np.where(moving, (v1 - v0) / duration, 0.0)

    def pieces(self):
        """Corner times and voltages per case, (cases, 2) each, held before and after."""
        return np.stack([self.start, self.start + self.duration], 1), np.stack([self.v0, self.v1], 1)

    @property
    def restart(self):
        """Per case, fifty times the step taken after a corner."""
        return self.duration

    @property
    def end(self):
        return self.start + self.duration


class ArcModel:
    """Node equations of the stages that a related input reaches on the way to an output.

    The related input is node 0 and follows the waveform. The other cell inputs of those
    stages are held at the side state's levels, and stages that the related input does not
    reach but that feed the path are solved with them from the cell state. The stack
    nodes and stage outputs are states, the cell output last. Each stage's output is loaded
    by the gate charges of the stages it drives, because every branch places its charges at
    its own nodes.
    """

    def __init__(self, model, related, output, side, held_output=None):
        self.vdd = model.vdd
        cone = with_feeders(model.stages, stage_cone(model.stages, related, output))
        driven_here = [stage["output"] for stage in cone]
        others = []
        for stage in cone:
            for net in stage["inputs"]:
                if net != related and net not in others and net not in driven_here:
                    others.append(net)
        # a held output is a source like a side input, and the stack nodes stay states
        held_here = [] if held_output is None else [output]
        missing = [net for net in others if net not in side]
        if missing:
            raise SolverError(f"no level for side input {', '.join(missing)} on the path to {output}")
        levels = [self.vdd * float(side[net]) for net in others]
        states = []
        for stage in cone:
            states += stage["internal"]
            if stage["output"] not in held_here:
                states.append(stage["output"])
        self.nodes = [related, *others, *held_here, *states]
        self.driven = 1 + len(others) + len(held_here)
        self.levels = np.array(levels + ([] if held_output is None else [float(held_output)]), float)
        self.output = self.nodes.index(output)
        # stages from the cell output back, per state node, so that a guess alternates
        distance = {output: 0}
        for stage in reversed(cone):
            readers = [distance[s["output"]] + 1 for s in cone if stage["output"] in s["inputs"]]
            distance.setdefault(stage["output"], min(readers, default=0))
        self.parity = np.array([distance[stage["output"]] for stage in cone
                                for net in [*stage["internal"], stage["output"]] if net not in held_here])
        self.branches = []
        for stage in cone:
            for segment in stage["segments"]:
                for branch in segment["branches"]:
                    tables = model.tables[branch["key"]]
                    nodes = [self.nodes.index(branch[role]) for role in tables.roles]
                    inner = self.nodes.index(branch["inner"]) if branch["inner"] in self.nodes else None
                    self.branches.append((tables, nodes, inner, _scatter(tables, nodes)))

        size = len(self.nodes)
        self.wire = np.zeros((size, size))
        self.wire_vdd = np.zeros(size)
        # a current per node over time, (times, values of shape (times, nodes)), which the
        # error budget uses to substitute measured currents for the tables' own
        self.added_current = None
        self._model = model
        self._packed = None

        for first, second, farad in model.wiring:
            for near, far in ((first, second), (second, first)):
                if near not in self.nodes:
                    continue
                i = self.nodes.index(near)
                self.wire[i, i] += farad
                if far in self.nodes:
                    self.wire[i, self.nodes.index(far)] -= farad
            for supply, other in ((first, second), (second, first)):
                if supply in POSITIVE and other in self.nodes:
                    self.wire_vdd[self.nodes.index(other)] -= farad

    def guess(self, output_level):
        """Starting voltages of the states for an output at `output_level` (0 to 1): each
        stage's nodes at its output's level, which alternates back along the path."""
        output_level = float(output_level)
        return self.vdd * np.where(self.parity % 2 == 0, output_level, 1.0 - output_level)

    @property
    def size(self):
        return len(self.nodes)

    def start(self, vin, states):
        """One case with the related input at vin, the side inputs at their levels and every state at `states`."""
        voltage = np.empty((1, self.size))
        voltage[0, 0] = vin
        voltage[0, 1:self.driven] = self.levels
        voltage[0, self.driven:] = states
        return voltage

    @property
    def packed(self):
        if self._packed is None:
            self._packed = kernel.Packed(self, self._model)
        return self._packed

    def _added(self):
        if self.added_current is None:
            return np.zeros(0), np.zeros((0, self.size))
        time, values = self.added_current
        time = _writable(time, np.shape(time))
        values = _writable(values, np.shape(values))
        if values.shape != (len(time), self.size) or len(time) == 0 or np.any(np.diff(time) < 0):
            raise SolverError(f"an added current needs rising times and one column per node, not "
                              f"{len(time)} times and values of shape {values.shape}")
        return time, values

    def evaluate(self, voltages, load, want_jacobian=True, time=None):
        """Channel currents into each node, their jacobian, the capacitance matrix with wiring and
        load, the supply row of the capacitances and the channel current out of the supply."""
        voltages = _writable(voltages, np.shape(voltages))
        batch = voltages.shape[0]
        added = self._added()
        if time is None:
            if added[0].size:
                raise SolverError("an added current needs the time of each case")
            time = np.zeros(batch)
        packed = self.packed
        current, jacobian, cap, supply, pull_up = kernel.evaluate_cases(
            *packed.arrays(), packed.quantities, voltages, _writable(load, (batch,)), bool(want_jacobian),
            _writable(time, (batch,)), *added)
        return Evaluation(current, jacobian if want_jacobian else None, cap, supply, pull_up)


def stage_cone(stages, related, output):
    """Stage records that `related` reaches on the way to `output`, in signal order."""
    try:
        found = netlist.stage_cone([(stage["inputs"], stage["output"]) for stage in stages], related, output)
    except netlist.NetlistError as error:
        raise SolverError(str(error)) from None
    return [stages[number] for number in found]


def with_feeders(stages, cone):
    """A cone with the stages that drive its other inputs, in signal order.

    Such a stage's inputs are side inputs, so its output rests at its operating point, but
    the edge couples into it through the stages it drives (ebufn_4's a_27_47 dips by 6% of
    the supply on a TE_B enable into 46 fF), so it stays a state of the solve.
    """
    by_output = {stage["output"]: stage for stage in stages}
    chosen = {stage["output"] for stage in cone}
    pending = [net for stage in cone for net in stage["inputs"]]
    while pending:
        net = pending.pop()
        if net in by_output and net not in chosen:
            chosen.add(net)
            pending += by_output[net]["inputs"]
    return [stage for stage in stages if stage["output"] in chosen]


def _scatter(tables, nodes):
    """Index arrays that place a branch's capacitances in the node matrix and the supply row."""
    count = len(tables.rows)
    rows, columns, quantities = [], [], []
    supply_columns, supply_quantities = [], []
    for column_number, column in enumerate(nodes):
        base = 1 + column_number * count
        for row, node in enumerate(nodes):
            rows.append(node)
            columns.append(column)
            quantities.append(base + row)
        if tables.network == "pull_up":
            supply_columns.append(column)
            supply_quantities.append(base + count - 1)
    return (np.array(rows), np.array(columns), np.array(quantities), supply_columns,
            np.array(supply_quantities, int))


@dataclass
class Evaluation:
    current: np.ndarray       # (batch, nodes) channel current into each node
    jacobian: np.ndarray      # (batch, nodes, nodes) or None
    cap: np.ndarray           # (batch, nodes, nodes) dQ_row / dV_column
    supply: np.ndarray        # (batch, nodes) dQ_supply / dV_column
    pull_up: np.ndarray       # (batch,) channel current out of the supply

    def take(self, index):
        return Evaluation(self.current[index], None if self.jacobian is None else self.jacobian[index],
                          self.cap[index], self.supply[index], self.pull_up[index])

    def put(self, index, other):
        self.current[index] = other.current
        self.cap[index] = other.cap
        self.supply[index] = other.supply
        self.pull_up[index] = other.pull_up


def settle(arc, voltages, free, max_iterations=200):
    """Stable DC state of the free nodes from a starting guess, by pseudo-transient continuation."""
    voltage = np.array(voltages, float)
    free = np.asarray(free)
    load = np.zeros(voltage.shape[0])
    step = 1e-12
    for _ in range(max_iterations):
        point = arc.evaluate(voltage, load)
        # a stack node between two off devices carries only leakage, which the current
        # tables cannot resolve, and Newton can swing it between two points for good;
        # below this current a femtofarad node moves by less than 0.1 mV per microsecond
        if step >= 1e-3 and np.max(np.abs(point.current[:, free])) < SETTLED_CURRENT:
            return voltage
        matrix = point.cap[:, free][:, :, free] / step - point.jacobian[:, free][:, :, free]
        delta = np.linalg.solve(matrix, point.current[:, free][..., None])[..., 0]
        delta = np.clip(delta, -0.1 * arc.vdd, 0.1 * arc.vdd)
        voltage[:, free] += delta
        if step >= 1e-3 and np.max(np.abs(delta)) < 1e-9:
            return voltage
        step = min(3 * step, 1.0)
    raise SolverError(f"the dc state did not settle within {max_iterations} iterations")


def output_current(arc, vin, vout, level=None):
    """Current into the output from the path at fixed input and output, the other states
    solved from a start at the output's logic `level` (by default the output voltage)."""
    voltage = arc.start(vin, vout if level is None else arc.guess(level))
    voltage[0, -1] = vout
    free = np.arange(arc.driven, arc.size - 1)
    if free.size:
        voltage = settle(arc, voltage, free)
    return float(arc.evaluate(voltage, np.zeros(1), want_jacobian=False).current[0, -1])


def initial_state(arc, vin, guess):
    """DC state of every state node with the related input at vin, from a start at `guess`
    (one voltage for every state, or one per state)."""
    voltage = arc.start(vin, guess)
    return settle(arc, voltage, np.arange(arc.driven, arc.size))[0, arc.driven:]


@dataclass
class Waveforms:
    time: list            # per case, array of time points
    voltage: list         # per case, array (points, nodes)
    supply_charge: list   # per case, charge drawn from the supply up to each point
    input_charge: list    # per case, charge into the driven input up to each point
    leakage: np.ndarray   # per case, static supply current at the start
    attempts: np.ndarray = None      # per case, steps attempted, rejected ones included
    evaluations: np.ndarray = None   # per case, evaluations of every branch table


def simulate(arc, waveform, load, initial, settle_level, final_level, tolerance=None, max_steps=MAX_STEPS,
             until=None):
    """Integrate a batch of cases with the trapezoidal rule and Newton iteration.

    `initial` holds the state voltages at t = 0, `final_level` the output's final rail, one
    for every case or one per case. A case ends once the input has settled and its output
    lies within `settle_level` of `final_level`, or, with `until`, at that time. Each case
    takes its own steps, so its waveform never depends on the other cases of the batch.
    """
    load = _writable(load, np.shape(load))
    batch = load.shape[0]
    tolerance = tolerance or 2e-4 * arc.vdd
    times, values = waveform.pieces()
    initial = _writable(initial, (batch, arc.size - arc.driven))
    final_level = _writable(final_level, (batch,))
    until = np.full(batch, np.nan) if until is None else _writable(until, (batch,))
    packed = arc.packed
    offsets, time, voltage, supply, charge, leakage, status, attempts, evaluations = kernel.simulate_cases(
        *packed.arrays(), packed.quantities, arc.driven, _writable(arc.levels, np.shape(arc.levels)),
        _writable(times, times.shape), _writable(values, values.shape),
        _writable(waveform.restart, (batch,)), load, initial, float(settle_level), final_level,
        float(tolerance), int(max_steps), until, *arc._added(), NEWTON_ITERATIONS, NEWTON_TOLERANCE)

    failed = np.flatnonzero(status != kernel.OK)
    if failed.size:
        def named(case):
            reason = (f"did not settle within {max_steps} steps" if status[case] == kernel.STEPS_EXHAUSTED
                      else "met a singular capacitance or newton matrix")
            return (f"case {case} (load {load[case] * 1e15:.4g} fF, input {values[case][0]:.4g} to "
                    f"{values[case][-1]:.4g} V from {times[case][0] * 1e12:.4g} to {times[case][-1] * 1e12:.4g} "
                    f"ps) {reason}")
        raise SolverError("; ".join(named(case) for case in failed))
    parts = [slice(offsets[case], offsets[case + 1]) for case in range(batch)]
    return Waveforms([time[part] for part in parts], [voltage[part] for part in parts],
                     [supply[part] for part in parts], [charge[part] for part in parts], leakage, attempts,
                     evaluations)


def _writable(values, shape):
    """A fresh C-ordered float copy, so that the kernel always sees one array type (a
    broadcast view is read-only, and numba compiles it as another type)."""
    return np.array(np.broadcast_to(np.asarray(values, float), shape), float, order="C")


def rates(arc, point, input_slope):
    """Time derivative of every node voltage, the related input moving at `input_slope`."""
    driven = arc.driven
    rhs = point.current[:, driven:] - point.cap[:, driven:, 0] * input_slope[:, None]
    found = np.zeros_like(point.current)
    found[:, 0] = input_slope
    found[:, driven:] = np.linalg.solve(point.cap[:, driven:, driven:], rhs[..., None])[..., 0]
    return found


def crossing(time, values, level, rising, last=False):
    """Time at which `values` crosses `level` in the given direction, linearly interpolated."""
    time = np.asarray(time, float)
    values = np.asarray(values, float)
    if time.shape != values.shape or time.size < 2:
        raise CrossingError("a waveform needs matching time and value arrays of two points or more")
    before = values[:-1]
    after = values[1:]
    if rising:
        hits = np.flatnonzero((before < level) & (after >= level))
    else:
        hits = np.flatnonzero((before > level) & (after <= level))
    if hits.size == 0:
        raise CrossingError(f"the waveform never {'rises' if rising else 'falls'} through {level:.4g}")
    k = hits[-1] if last else hits[0]
    share = (level - before[k]) / (after[k] - before[k])
    return time[k] + share * (time[k + 1] - time[k])
