from dataclasses import dataclass

import numpy as np

from .csm import sensitising_states
from .solver import ArcModel, Ramp, crossing, simulate

SETTLE_SHARE = 0.005


@dataclass(frozen=True)
class Arc:
    related: str
    output: str
    side: tuple           # ((pin, level), ...)
    sense: str            # positive_unate or negative_unate
    bias_keys: tuple

    @property
    def when(self):
        return " & ".join(pin if level else f"!{pin}" for pin, level in self.side)

    def vector(self, model, related_level):
        state = dict(self.side)
        state[self.related] = related_level
        return tuple(state[p] for p in model.inputs)


def find_arcs(model):
    arcs = []
    keys = list(model.biases)
    for output, pin, state, positive in sensitising_states(model.inputs, model.outputs, model.truth):
        chain = []
        for key in keys:
            _, _, switching, held = key.split("/", 3)
            held_levels = dict(item.split("=") for item in held.split(",") if item)
            if switching == pin and all(int(v) == state[n] for n, v in held_levels.items() if n in state):
                chain.append(key)
        sense = "positive_unate" if positive else "negative_unate"
        arcs.append(Arc(pin, output, tuple(sorted(state.items())), sense, tuple(chain)))
    return arcs


@dataclass
class EdgeResult:
    delay: np.ndarray
    transition: np.ndarray
    energy: np.ndarray
    input_charge: np.ndarray


def solve_edge(model, arc, thresholds, slews, loads, input_rising):
    """Delay, output transition and internal energy of one edge over (slew, load) cases."""
    vdd = model.vdd
    slews = np.asarray(slews, float)
    loads = np.asarray(loads, float)
    output_rising = input_rising == (arc.sense == "positive_unate")
    lower, upper = thresholds.slew_levels(input_rising)
    duration = slews * thresholds.slew_derate_from_library / (upper - lower)
    start = np.full_like(slews, 5e-12)
    v0 = 0.0 if input_rising else vdd
    ramp = Ramp(np.full_like(slews, v0), np.full_like(slews, vdd - v0), start, duration)
    begin = model.output_level(arc.vector(model, 0 if input_rising else 1), arc.output)
    final = vdd * float(output_rising)
    network = ArcModel(model, arc.bias_keys, arc.related, arc.output)
    initial = np.full((len(slews), network.size - 1), vdd * begin)
    waves = simulate(network, ramp, loads, initial, SETTLE_SHARE * vdd, final)

    input_level = thresholds.input_level(input_rising)
    input_time = start + duration * (input_level if input_rising else 1 - input_level)
    out_level = thresholds.output_level(output_rising) * vdd
    low, high = thresholds.slew_levels(output_rising)
    delay = np.empty(len(slews))
    transition = np.empty(len(slews))
    energy = np.empty(len(slews))
    charge = np.empty(len(slews))
    for case in range(len(slews)):
        time = waves.time[case]
        out = waves.voltage[case][:, -1]
        delay[case] = crossing(time, out, out_level, output_rising) - input_time[case]
        t_low = crossing(time, out, low * vdd, output_rising)
        t_high = crossing(time, out, high * vdd, output_rising)
        transition[case] = abs(t_high - t_low) / thresholds.slew_derate_from_library
        drawn = (waves.supply_charge[case][-1] - waves.leakage[case] * time[-1]) * vdd
        if output_rising:
            drawn -= loads[case] * vdd * (out[-1] - out[0])
        energy[case] = drawn
        charge[case] = waves.input_charge[case][-1]
    return EdgeResult(delay, transition, energy, charge)
