from dataclasses import dataclass

import numpy as np

from .csm import sensitising_states, three_state_states
from .solver import ArcModel, CrossingError, Ramp, SolverError, crossing, initial_state, rates, simulate

SETTLE_SHARE = 0.005
DISABLED_SHARE = 0.1         # driver current left at the end of a disable edge
DISABLE_WINDOW = 1e-9        # time solved after a disable ramp ends
COMBINATIONAL = "combinational"
ENABLE = "three_state_enable"
DISABLE = "three_state_disable"


@dataclass(frozen=True)
class Arc:
    related: str
    output: str
    side: tuple           # ((pin, level), ...)
    sense: str            # positive_unate or negative_unate
    kind: str = COMBINATIONAL

    @property
    def when(self):
        return " & ".join(pin if level else f"!{pin}" for pin, level in self.side)

    @property
    def three_state(self):
        return self.kind != COMBINATIONAL

    @property
    def input_rising(self):
        """The one input edge of a three-state arc."""
        return self.sense == "positive_unate"

    def vector(self, model, related_level):
        state = dict(self.side)
        state[self.related] = related_level
        return tuple(state[p] for p in model.inputs)

    def driven_level(self, model):
        """Output level of a three-state arc's state with the driver enabled."""
        enabling = self.input_rising if self.kind == ENABLE else not self.input_rising
        return model.output_level(self.vector(model, int(enabling)), self.output)

    def edge_word(self, model):
        """Liberty's edge of a three-state arc: an enable edge by the level it drives, a
        disable edge by the level it leaves (0 to Z is a rise)."""
        high = self.driven_level(model) == 1
        if self.kind == ENABLE:
            return "rise" if high else "fall"
        return "fall" if high else "rise"


def find_arcs(model):
    arcs = []
    for output, pin, state, positive in sensitising_states(model.inputs, model.outputs, model.truth):
        sense = "positive_unate" if positive else "negative_unate"
        arcs.append(Arc(pin, output, tuple(sorted(state.items())), sense))
    for output, pin, state, _, enable_rising in three_state_states(model.inputs, model.outputs, model.truth):
        side = tuple(sorted(state.items()))
        arcs.append(Arc(pin, output, side, "positive_unate" if enable_rising else "negative_unate", ENABLE))
        arcs.append(Arc(pin, output, side, "negative_unate" if enable_rising else "positive_unate", DISABLE))
    return arcs


@dataclass
class EdgeResult:
    delay: np.ndarray
    transition: np.ndarray
    energy: np.ndarray
    input_charge: np.ndarray
    waves: object = None
    network: object = None


def start_state(model, network, vector, enable=None):
    """State voltages of an arc's path in the ngspice operating point of the cell state or, for
    an edge of the `enable` pin, where the disabled output was left at the opposite rail.

    A stack node between two off devices is set by leakage that the current tables cannot
    resolve, so every state starts where ngspice puts it at the gmin of the timing runs.
    """
    voltages = model.start_voltages(vector, enable)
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
    enable = None
    if arc.kind == ENABLE:
        if np.any(input_rising != arc.input_rising):
            raise SolverError(f"{model.cell}: an enable arc of {arc.related} has one input edge")
        # the output starts at the rail opposite to the one it is driven to
        output_rising = np.full(slews.shape, arc.driven_level(model) == 1)
        enable = arc.related
    elif arc.kind != COMBINATIONAL:
        raise SolverError(f"{model.cell}: a {arc.kind} arc is solved by solve_disable")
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
            states[chosen] = start_state(model, network, arc.vector(model, 0 if rising else 1), enable)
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


def disable_time(time, current, share=DISABLED_SHARE):
    """Time at which a driver's current falls for the last time through `share` of its value
    at the first point, where the driver is enabled."""
    current = np.asarray(current, float)
    enabled = current[0] if current.size else 0.0
    if not np.isfinite(enabled) or enabled == 0:
        raise SolverError(f"the enabled current is {enabled} A, so no disable time can be measured")
    ratio = current / enabled
    if not np.all(np.isfinite(ratio)):
        raise SolverError("the driver current is not finite")
    try:
        found = crossing(time, ratio, share, rising=False, last=True)
    except CrossingError:
        raise SolverError(f"the driver current never falls to {share:.0%} of its enabled "
                          f"{enabled * 1e6:.4g} uA (it ends at {ratio[-1]:.1%})") from None
    if ratio[-1] > share:
        raise SolverError(f"the driver current rises again to {ratio[-1]:.1%} of its enabled value")
    return found


def held_output_current(network, waveform, case, time, voltage):
    """Current that a path delivers into its output held by a source: the channel current into
    the output less the charge that the moving nodes draw through their coupling to it."""
    count = len(time)
    index = np.full(count, case)
    point = network.evaluate(voltage, np.zeros(count), want_jacobian=False, time=time)
    moving = rates(network, point, waveform.slope(time, index))
    out = network.output
    return point.current[:, out] - np.einsum("bj,bj->b", point.cap[:, out, :], moving)


def solve_disable(model, arc, thresholds, slews, window=DISABLE_WINDOW, tolerance=None):
    """Disable delay of a three-state arc over input slews, the output held at half the supply.

    The delay runs from the input's threshold to the instant the current into the held output
    falls for the last time to DISABLED_SHARE of its enabled value. A held output draws no
    load, so the delay does not depend on it.
    """
    if arc.kind != DISABLE:
        raise SolverError(f"{model.cell}: {arc.kind} is not a disable arc")
    vdd = model.vdd
    slews = np.asarray(slews, float)
    rising = arc.input_rising
    network = ArcModel(model, arc.related, arc.output, dict(arc.side), held_output=0.5 * vdd)
    enabled_vector = arc.vector(model, 0 if rising else 1)
    guess = start_state(model, network, enabled_vector)
    v_before = 0.0 if rising else vdd
    states = initial_state(network, v_before, guess)

    lower, upper = thresholds.slew_levels(rising)
    duration = slews * thresholds.slew_derate_from_library / (upper - lower)
    start = np.full_like(slews, 5e-12)
    ramp = Ramp(np.full_like(slews, v_before), np.full_like(slews, vdd - v_before), start, duration)
    until = start + duration + window
    waves = simulate(network, ramp, np.zeros_like(slews), np.tile(states, (len(slews), 1)),
                     SETTLE_SHARE * vdd, 0.0, tolerance=tolerance, until=until)

    delay = np.empty(len(slews))
    charge = np.empty(len(slews))
    level = thresholds.input_level(rising)
    for case in range(len(slews)):
        time = waves.time[case]
        current = held_output_current(network, ramp, case, time, waves.voltage[case])
        input_time = start[case] + duration[case] * (level if rising else 1 - level)
        delay[case] = disable_time(time, current) - input_time
        charge[case] = waves.input_charge[case][-1]
    return EdgeResult(delay, np.zeros(len(slews)), np.zeros(len(slews)), charge, waves, network)
