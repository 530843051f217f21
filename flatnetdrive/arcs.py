from dataclasses import dataclass

import numpy as np

from .csm import sensitising_states
from .solver import ArcModel, Ramp, SolverError, crossing, simulate

SETTLE_SHARE = 0.005


@dataclass(frozen=True)
class Arc:
    related: str
    output: str
    side: tuple           # ((pin, level), ...)
    sense: str            # positive_unate or negative_unate

    @property
    def when(self):
        return " & ".join(pin if level else f"!{pin}" for pin, level in self.side)

    def vector(self, model, related_level):
        state = dict(self.side)
        state[self.related] = related_level
        return tuple(state[p] for p in model.inputs)


def find_arcs(model):
    arcs = []
    for output, pin, state, positive in sensitising_states(model.inputs, model.outputs, model.truth):
        sense = "positive_unate" if positive else "negative_unate"
        arcs.append(Arc(pin, output, tuple(sorted(state.items())), sense))
    return arcs


@dataclass
class EdgeResult:
    delay: np.ndarray
    transition: np.ndarray
    energy: np.ndarray
    input_charge: np.ndarray
    waves: object = None
    network: object = None


def start_state(model, network, vector):
    """State voltages of an arc's path in the ngspice operating point of the cell state.

    A stack node between two off devices is set by leakage that the current tables cannot
    resolve, so every state starts where ngspice puts it at the gmin of the timing runs.
    """
    voltages = model.node_voltages.get(tuple(vector))
    if voltages is None:
        raise SolverError(f"{model.cell} has no operating point of {dict(zip(model.inputs, vector))}")
    states = network.nodes[network.driven:]
    missing = [net for net in states if net not in voltages]
    if missing:
        raise SolverError(f"{model.cell}: the operating point of {dict(zip(model.inputs, vector))} "
                          f"lacks {', '.join(missing)}")
    return np.array([voltages[net] for net in states], float)


def solve_edge(model, arc, thresholds, slews, loads, input_rising, initial=None, tolerance=None,
               added_current=None):
    """Delay, output transition and internal energy of one edge over (slew, load) cases.

    `input_rising` is one flag for every case or an array of flags, so that both edges of
    an arc solve in one batch. `initial`, `tolerance` and `added_current` replace the start
    state of every case, the solver's error tolerance and the added node currents.
    """
    vdd = model.vdd
    slews = np.asarray(slews, float)
    loads = np.asarray(loads, float)
    input_rising = np.broadcast_to(np.asarray(input_rising, bool), slews.shape)
    output_rising = input_rising == (arc.sense == "positive_unate")
    network = ArcModel(model, arc.related, arc.output, dict(arc.side))
    network.added_current = added_current

    duration = np.empty(len(slews))
    states = np.empty((len(slews), network.size - network.driven))
    for rising in (True, False):
        chosen = input_rising == rising
        if not chosen.any():
            continue
        lower, upper = thresholds.slew_levels(rising)
        duration[chosen] = slews[chosen] * thresholds.slew_derate_from_library / (upper - lower)
        if initial is None:
            states[chosen] = start_state(model, network, arc.vector(model, 0 if rising else 1))
    if initial is not None:
        states[:] = initial
    start = np.full_like(slews, 5e-12)
    v0 = np.where(input_rising, 0.0, vdd)
    ramp = Ramp(v0, vdd - v0, start, duration)
    final = vdd * output_rising.astype(float)
    waves = simulate(network, ramp, loads, states, SETTLE_SHARE * vdd, final, tolerance=tolerance)

    delay = np.empty(len(slews))
    transition = np.empty(len(slews))
    energy = np.empty(len(slews))
    charge = np.empty(len(slews))
    for case in range(len(slews)):
        rising, out_rising = bool(input_rising[case]), bool(output_rising[case])
        input_level = thresholds.input_level(rising)
        input_time = start[case] + duration[case] * (input_level if rising else 1 - input_level)
        low, high = thresholds.slew_levels(out_rising)
        time = waves.time[case]
        out = waves.voltage[case][:, -1]
        delay[case] = crossing(time, out, thresholds.output_level(out_rising) * vdd, out_rising) - input_time
        t_low = crossing(time, out, low * vdd, out_rising)
        t_high = crossing(time, out, high * vdd, out_rising)
        transition[case] = abs(t_high - t_low) / thresholds.slew_derate_from_library
        drawn = (waves.supply_charge[case][-1] - waves.leakage[case] * time[-1]) * vdd
        if out_rising:
            drawn -= loads[case] * vdd * (out[-1] - out[0])
        energy[case] = drawn
        charge[case] = waves.input_charge[case][-1]
    return EdgeResult(delay, transition, energy, charge, waves, network)
