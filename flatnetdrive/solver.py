from dataclasses import dataclass

import numpy as np

from . import netlist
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

    def breakpoints(self):
        return [self.start, self.start + self.duration]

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
        # branches that share a table are read in one evaluation
        self.groups = {}
        for number, (tables, _, _, _) in enumerate(self.branches):
            self.groups.setdefault(id(tables), (tables, []))[1].append(number)

        size = len(self.nodes)
        self.wire = np.zeros((size, size))
        self.wire_vdd = np.zeros(size)
        # a current source per node, as a function of time and the node voltages, which the
        # error budget uses to substitute measured currents for the tables' own
        self.added_current = None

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

    def _frame(self, tables, voltages, nodes):
        x = voltages[:, nodes]
        return x if tables.network == "pull_down" else self.vdd - x

    def evaluate(self, voltages, load, want_jacobian=True, time=None):
        """Channel currents into each node, their jacobian, the capacitance matrix with wiring and
        load, the supply row of the capacitances and the channel current out of the supply."""
        batch = voltages.shape[0]
        size = self.size
        current = np.zeros((batch, size))
        jacobian = np.zeros((batch, size, size)) if want_jacobian else None
        cap = np.broadcast_to(self.wire, (batch, size, size)).copy()
        cap[:, self.output, self.output] += load
        supply = np.broadcast_to(self.wire_vdd, (batch, size)).copy()
        pull_up = np.zeros(batch)
        for tables, members in self.groups.values():
            frames = [self._frame(tables, voltages, self.branches[number][1]) for number in members]
            values, grads = tables.combined.evaluate(np.concatenate(frames), 1 if want_jacobian else False)
            for part, number in enumerate(members):
                _, nodes, inner, (rows, columns, quantities, supply_columns, supply_quantities) = \
                    self.branches[number]
                value = values[part * batch:(part + 1) * batch]
                flow = tables.sign * value[:, 0]
                outer = nodes[1]
                current[:, outer] -= flow
                if inner is not None:
                    current[:, inner] += flow
                elif tables.network == "pull_up":
                    pull_up += value[:, 0]
                if want_jacobian:
                    # the frame's sign and the flow's sign cancel
                    grad = grads[part * batch:(part + 1) * batch, :, 0]
                    jacobian[:, outer, nodes] -= grad
                    if inner is not None:
                        jacobian[:, inner, nodes] += grad
                cap[:, rows, columns] += value[:, quantities]
                if supply_columns:
                    supply[:, supply_columns] += value[:, supply_quantities]
        if self.added_current is not None:
            if time is None:
                raise SolverError("an added current needs the time of each case")
            current += self.added_current(np.broadcast_to(time, (batch,)), voltages)
        return Evaluation(current, jacobian, cap, supply, pull_up)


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


def simulate(arc, waveform, load, initial, settle_level, final_level, tolerance=None, max_steps=MAX_STEPS,
             until=None):
    """Integrate a batch of cases with the trapezoidal rule and Newton iteration.

    `initial` holds the state voltages at t = 0, `final_level` the output's final rail, one
    for every case or one per case. A case ends once the input has settled and its output
    lies within `settle_level` of `final_level`, or, with `until`, at that time.
    """
    vdd = arc.vdd
    load = np.asarray(load, float)
    batch = load.shape[0]
    size = arc.size
    driven = arc.driven
    tolerance = tolerance or 2e-4 * vdd
    breaks = np.stack(waveform.breakpoints(), axis=1)

    t = np.zeros(batch)
    voltage = np.zeros((batch, size))
    voltage[:, 0] = waveform.value(t)
    voltage[:, 1:driven] = arc.levels
    voltage[:, driven:] = initial
    point = arc.evaluate(voltage, load, want_jacobian=False, time=t)
    rate = _rates(point.cap, point.current, waveform.slope(t), driven)
    step = np.clip(waveform.duration / 50, 1e-14, 1e-12)
    previous_rate = rate.copy()
    previous_step = step.copy()
    fresh = np.ones(batch, bool)
    active = np.ones(batch, bool)

    times = [[0.0] for _ in range(batch)]
    volts = [[voltage[i].copy()] for i in range(batch)]
    leakage = point.pull_up.copy()
    supply_total = np.zeros(batch)
    input_total = np.zeros(batch)
    supplies = [[0.0] for _ in range(batch)]
    inputs = [[0.0] for _ in range(batch)]

    for _ in range(max_steps):
        if not np.any(active):
            break
        index = np.flatnonzero(active)
        t0 = t[index]
        v0 = voltage[index]
        r0 = rate[index]
        h = step[index]
        # land exactly on the input's breakpoints
        upcoming = np.where(breaks[index] > t0[:, None] + 1e-18, breaks[index], np.inf).min(axis=1)
        if until is not None:
            upcoming = np.minimum(upcoming, np.where(until[index] > t0 + 1e-18, until[index], np.inf))
        h = np.where(t0 + h > upcoming, upcoming - t0, h)
        t1 = t0 + h
        u1 = waveform.value(t1, index)
        du = u1 - v0[:, 0]
        start = point.take(index)
        case_load = load[index]

        # second-order predictor, which also serves the truncation error
        predicted = np.where(fresh[index][:, None],
                             v0 + h[:, None] * r0,
                             v0 + h[:, None] * r0 + 0.5 * h[:, None] ** 2
                             * (r0 - previous_rate[index]) / previous_step[index][:, None])
        v1 = predicted.copy()
        v1[:, 0] = u1
        converged = np.zeros(len(index), bool)
        # each case leaves the iteration once it has converged, with its last evaluation, so
        # that its steps never depend on the other cases of the batch
        pending = np.arange(len(index))
        end = None
        for _ in range(NEWTON_ITERATIONS):
            part = arc.evaluate(v1[pending], case_load[pending], time=t1[pending])
            if end is None:
                end = part
            else:
                end.put(pending, part)
            first = start.take(pending)
            # charge by the mean of the capacitances at both ends of the step
            cap = 0.5 * (first.cap + part.cap)
            states = cap[:, driven:, driven:]
            residual = (np.einsum("bij,bj->bi", states, v1[pending, driven:] - v0[pending, driven:])
                        + cap[:, driven:, 0] * du[pending, None]
                        - 0.5 * h[pending, None] * (first.current[:, driven:] + part.current[:, driven:]))
            matrix = states - 0.5 * h[pending, None, None] * part.jacobian[:, driven:, driven:]
            delta = np.linalg.solve(matrix, -residual[..., None])[..., 0]
            delta = np.clip(delta, -0.2 * vdd, 0.2 * vdd)
            v1[pending, driven:] += delta
            settled = np.max(np.abs(delta), axis=1) < NEWTON_TOLERANCE
            converged[pending[settled]] = True
            pending = pending[~settled]
            if pending.size == 0:
                break

        # the last evaluation lies within the newton tolerance of v1 and stands for it
        slope1 = waveform.slope(t1, index)
        r1 = _rates(end.cap, end.current, slope1, driven)

        # local truncation error against the predictor
        factor = np.where(fresh[index], 0.5, 1.0 / 6.0)
        error = factor * np.max(np.abs(v1[:, driven:] - predicted[:, driven:]), axis=1)
        accept = converged & (error <= tolerance)
        grow = np.clip(0.9 * (tolerance / np.maximum(error, 1e-30)) ** (1 / 3), 0.25, 2.0)
        grow = np.where(converged, grow, 0.25)

        taken = index[accept]
        previous_rate[taken] = rate[taken]
        previous_step[taken] = h[accept]
        t[taken] = t1[accept]
        voltage[taken] = v1[accept]
        rate[taken] = r1[accept]
        at_break = np.isclose(t1, upcoming, rtol=0, atol=1e-18)
        fresh[taken] = at_break[accept]
        step[index] = np.maximum(h * grow, 1e-16)
        if np.any(at_break & accept):
            # keep the step that was cut short by the breakpoint
            step[index[at_break & accept]] = np.maximum(step[index[at_break & accept]],
                                                        waveform.duration[index[at_break & accept]] / 50)
        if np.any(accept):
            # charges by the step's own rule, so that the sums hold across ramp corners
            change = v1[accept] - v0[accept]
            first, last = start.take(accept), end.take(accept)
            supply_total[taken] += (np.einsum("bj,bj->b", 0.5 * (first.supply + last.supply), change)
                                    + 0.5 * h[accept] * (first.pull_up + last.pull_up))
            input_total[taken] += np.einsum("bj,bj->b", 0.5 * (first.cap[:, 0, :] + last.cap[:, 0, :]), change)
            point.put(taken, last)
            for position, case in enumerate(taken):
                times[case].append(t1[accept][position])
                volts[case].append(v1[accept][position].copy())
                supplies[case].append(supply_total[case])
                inputs[case].append(input_total[case])
        if until is None:
            done = (t >= waveform.end) & (np.abs(voltage[:, arc.output] - final_level) <= settle_level)
        else:
            done = t >= until
        active &= ~done
    else:
        raise SolverError(f"{int(active.sum())} cases did not settle within {max_steps} steps")

    return Waveforms([np.array(x) for x in times], [np.array(x) for x in volts],
                     [np.array(x) for x in supplies], [np.array(x) for x in inputs], leakage)


def _rates(cap, current, input_slope, driven):
    rhs = current[:, driven:] - cap[:, driven:, 0] * input_slope[:, None]
    rates = np.zeros_like(current)
    rates[:, 0] = input_slope
    rates[:, driven:] = np.linalg.solve(cap[:, driven:, driven:], rhs[..., None])[..., 0]
    return rates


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
