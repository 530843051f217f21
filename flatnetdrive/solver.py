from dataclasses import dataclass

import numpy as np

from .netlist import POSITIVE

MAX_STEPS = 20000
NEWTON_ITERATIONS = 12
NEWTON_TOLERANCE = 1e-6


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
    """Node equations of one arc: a driven input, stage outputs as states, wiring and load."""

    def __init__(self, model, bias_keys, related, output):
        self.vdd = model.vdd
        self.stages = []
        nodes = [related]
        for key in bias_keys:
            tables = model.biases[key]
            _, stage_number, switching, _ = key.split("/", 3)
            inputs, stage_output, _ = model.stages[int(stage_number)]
            if switching not in nodes:
                raise SolverError(f"{key}: input {switching} is not a node of the arc")
            nodes.append(stage_output)
            self.stages.append((nodes.index(switching), len(nodes) - 1, tables))
        if nodes[-1] != output:
            raise SolverError(f"the arc ends at {nodes[-1]}, not {output}")
        self.nodes = nodes
        size = len(nodes)
        self.wire = np.zeros((size, size))
        self.wire_vdd = np.zeros(size)
        for first, second, farad in model.wiring:
            for near, far in ((first, second), (second, first)):
                if near not in nodes:
                    continue
                i = nodes.index(near)
                self.wire[i, i] += farad
                if far in nodes:
                    self.wire[i, nodes.index(far)] -= farad
            for supply, other in ((first, second), (second, first)):
                if supply in POSITIVE and other in nodes:
                    self.wire_vdd[nodes.index(other)] -= farad

    @property
    def size(self):
        return len(self.nodes)

    def currents(self, voltages, want_jacobian=True):
        """Stage currents into each node and, if asked, their jacobian."""
        batch = voltages.shape[0]
        size = self.size
        current = np.zeros((batch, size))
        jacobian = np.zeros((batch, size, size)) if want_jacobian else None
        for a, b, tables in self.stages:
            out, d_in, d_out = tables.current(voltages[:, a], voltages[:, b])
            current[:, b] += out
            if want_jacobian:
                jacobian[:, b, a] += d_in
                jacobian[:, b, b] += d_out
        return current, jacobian

    def capacitance(self, voltages, load):
        """Capacitance matrix of the nodes: stage tables, wiring and the load."""
        batch = voltages.shape[0]
        size = self.size
        cap = np.broadcast_to(self.wire, (batch, size, size)).copy()
        for a, b, tables in self.stages:
            vin = voltages[:, a]
            vout = voltages[:, b]
            cap[:, a, a] += tables.cap("in_in", vin, vout)
            cap[:, a, b] += tables.cap("in_out", vin, vout)
            cap[:, b, a] += tables.cap("out_in", vin, vout)
            cap[:, b, b] += tables.cap("out_out", vin, vout)
        cap[:, -1, -1] += load
        return cap

    def pull_up(self, voltages):
        total = np.zeros(voltages.shape[0])
        for a, b, tables in self.stages:
            total = total + tables.pull_up_current(voltages[:, a], voltages[:, b])
        return total

    def supply_charge(self, middle, change):
        """Charge into the supply terminals over a step, from the midpoint capacitances."""
        supply = change @ self.wire_vdd
        for a, b, tables in self.stages:
            vin = middle[:, a]
            vout = middle[:, b]
            supply = supply + tables.cap("vdd_in", vin, vout) * change[:, a]
            supply = supply + tables.cap("vdd_out", vin, vout) * change[:, b]
        return supply


@dataclass
class Waveforms:
    time: list            # per case, array of time points
    voltage: list         # per case, array (points, nodes)
    supply_charge: list   # per case, charge drawn from the supply up to each point
    input_charge: list    # per case, charge into the driven input up to each point
    leakage: np.ndarray   # per case, static supply current at the start


def simulate(arc, waveform, load, initial, settle_level, final_level, tolerance=None, max_steps=MAX_STEPS):
    """Integrate a batch of cases with the trapezoidal rule and Newton iteration.

    `initial` holds the state voltages at t = 0, `final_level` the output's final rail.
    A case ends once the input has settled and its output lies within `settle_level`
    of `final_level`.
    """
    vdd = arc.vdd
    load = np.asarray(load, float)
    batch = load.shape[0]
    size = arc.size
    tolerance = tolerance or 2e-4 * vdd
    breaks = np.stack(waveform.breakpoints(), axis=1)

    t = np.zeros(batch)
    voltage = np.zeros((batch, size))
    voltage[:, 0] = waveform.value(t)
    voltage[:, 1:] = initial
    current, _ = arc.currents(voltage, want_jacobian=False)
    rate = _rates(arc.capacitance(voltage, load), current, waveform.slope(t))
    step = np.clip(waveform.duration / 50, 1e-14, 1e-12)
    previous_rate = rate.copy()
    previous_step = step.copy()
    fresh = np.ones(batch, bool)
    active = np.ones(batch, bool)

    times = [[0.0] for _ in range(batch)]
    volts = [[voltage[i].copy()] for i in range(batch)]
    pull_up = arc.pull_up(voltage)
    leakage = pull_up.copy()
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
        h = np.where(t0 + h > upcoming, upcoming - t0, h)
        t1 = t0 + h
        u1 = waveform.value(t1, index)
        du = u1 - v0[:, 0]
        current0 = current[index]
        case_load = load[index]

        v1 = v0 + h[:, None] * r0
        v1[:, 0] = u1
        converged = np.zeros(len(index), bool)
        for _ in range(NEWTON_ITERATIONS):
            cap_mid = arc.capacitance(0.5 * (v0 + v1), case_load)
            current1, jacobian1 = arc.currents(v1)
            residual = (np.einsum("bij,bj->bi", cap_mid[:, 1:, 1:], v1[:, 1:] - v0[:, 1:])
                        + cap_mid[:, 1:, 0] * du[:, None]
                        - 0.5 * h[:, None] * (current0[:, 1:] + current1[:, 1:]))
            matrix = cap_mid[:, 1:, 1:] - 0.5 * h[:, None, None] * jacobian1[:, 1:, 1:]
            delta = np.linalg.solve(matrix, -residual[..., None])[..., 0]
            delta = np.clip(delta, -0.2 * vdd, 0.2 * vdd)
            v1[:, 1:] += delta
            converged = np.max(np.abs(delta), axis=1) < NEWTON_TOLERANCE
            if np.all(converged):
                break

        slope1 = waveform.slope(t1, index)
        current1, _ = arc.currents(v1, want_jacobian=False)
        r1 = _rates(arc.capacitance(v1, case_load), current1, slope1)

        # local truncation error against an explicit predictor
        predicted = np.where(fresh[index][:, None],
                             v0 + h[:, None] * r0,
                             v0 + h[:, None] * r0 + 0.5 * h[:, None] ** 2
                             * (r0 - previous_rate[index]) / previous_step[index][:, None])
        factor = np.where(fresh[index], 0.5, 1.0 / 6.0)
        error = factor * np.max(np.abs(v1[:, 1:] - predicted[:, 1:]), axis=1)
        accept = converged & (error <= tolerance)
        grow = np.clip(0.9 * (tolerance / np.maximum(error, 1e-30)) ** (1 / 3), 0.25, 2.0)
        grow = np.where(converged, grow, 0.25)

        taken = index[accept]
        current[taken] = current1[accept]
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
            middle = 0.5 * (v0[accept] + v1[accept])
            pull_up1 = arc.pull_up(v1[accept])
            supply_total[taken] += (arc.supply_charge(middle, change)
                                    + 0.5 * h[accept] * (pull_up[taken] + pull_up1))
            input_total[taken] += np.einsum("bj,bj->b", cap_mid[accept, 0, :], change)
            pull_up[taken] = pull_up1
            for position, case in enumerate(taken):
                times[case].append(t1[accept][position])
                volts[case].append(v1[accept][position].copy())
                supplies[case].append(supply_total[case])
                inputs[case].append(input_total[case])
        done = (t >= waveform.end) & (np.abs(voltage[:, -1] - final_level) <= settle_level)
        active &= ~done
    else:
        raise SolverError(f"{int(active.sum())} cases did not settle within {max_steps} steps")

    return Waveforms([np.array(x) for x in times], [np.array(x) for x in volts],
                     [np.array(x) for x in supplies], [np.array(x) for x in inputs], leakage)


def _rates(cap, current, input_slope):
    rhs = current[:, 1:] - cap[:, 1:, 0] * input_slope[:, None]
    rates = np.empty_like(current)
    rates[:, 0] = input_slope
    rates[:, 1:] = np.linalg.solve(cap[:, 1:, 1:], rhs[..., None])[..., 0]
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
