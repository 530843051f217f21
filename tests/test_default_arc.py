import numpy as np
import pytest

from flatnetdrive import liberty
from flatnetdrive.liberty import ArcTables, LibertyError, slowest, slowest_states


@pytest.mark.parametrize("delays, expected", [
    ([[1.0, 3.0], [2.0, 1.0]], [1, 0]),
    ([[2.0, 1.0], [1.0, 3.0]], [0, 1]),
    ([[5.0], [5.0]], [0]),
])
def test_slowest_picks_the_longest_delay(delays, expected):
    assert slowest(delays).tolist() == expected


@pytest.mark.parametrize("delays", [[], [[1.0, np.nan]]])
def test_slowest_refuses_missing_delays(delays):
    with pytest.raises(LibertyError):
        slowest(delays)


class Fixed:
    def __init__(self, rise, fall, tag):
        self.rise, self.fall, self.tag = rise, fall, tag

    def __call__(self, slews, loads):
        shape = np.shape(slews)
        values = {"cell_rise": self.rise, "rise_transition": self.tag + 0.1, "rise_power": self.tag + 0.2,
                  "cell_fall": self.fall, "fall_transition": self.tag + 0.3, "fall_power": self.tag + 0.4,
                  "charge_rise": self.tag + 0.5, "charge_fall": self.tag + 0.6}
        return {name: np.full(shape, value) for name, value in values.items()}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_default_arc_takes_each_edge_from_its_slowest_state(order):
    # state 10 is slower rising, state 20 slower falling
    states = [Fixed(rise=40e-12, fall=10e-12, tag=10), Fixed(rise=30e-12, fall=25e-12, tag=20)]
    chosen = slowest_states([states[k] for k in order], [1e-11, 1e-9], [1e-15, 1e-13])
    assert states[order[chosen["rise"]]].tag == 10
    assert states[order[chosen["fall"]]].tag == 20


def test_default_arc_writes_each_edge_with_its_state_index():
    rise = ArcTables("A", np.array([1.0, 2.0]), np.array([3.0, 4.0, 5.0]),
                     {name: np.full((2, 3), k) for k, name in enumerate(liberty.TIMING + liberty.POWER)})
    fall = ArcTables("A", np.array([1.0, 2.0, 6.0]), np.array([3.0, 7.0]),
                     {name: np.full((3, 2), 10 + k) for k, name in enumerate(liberty.TIMING + liberty.POWER)})
    default = ArcTables("A", None, None, {}, 0.0, {}, {"rise": rise, "fall": fall})
    assert default.default and not rise.default
    for name in liberty.TIMING + liberty.POWER:
        slews, loads, values = default.table(name)
        state = rise if "rise" in name else fall
        assert slews is state.slews and loads is state.loads and values is state.values[name]
    assert len(default.grids()) == 2


class Crossing:
    """Delays given at 1, 10 and 100 fF, interpolated on a log scale."""

    def __init__(self, delays, tag):
        self.delays, self.tag = delays, tag

    def __call__(self, slews, loads):
        delay = np.interp(np.log10(loads), [-15, -14, -13], self.delays)
        flat = np.full(np.shape(loads), self.tag)
        return {"cell_rise": delay, "rise_transition": flat, "rise_power": delay, "cell_fall": delay,
                "fall_transition": flat, "fall_power": delay, "charge_rise": delay, "charge_fall": delay}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_default_arc_keeps_one_state_where_delays_cross(order):
    # the first is 1 ps slower at 1 fF and 3 ps faster at 100 fF, so the second is slower overall
    states = [Crossing([101e-12, 100e-12, 97e-12], 1.0), Crossing([100e-12, 100e-12, 100e-12], 2.0)]
    chosen = slowest_states([states[k] for k in order], [1e-11, 1e-9], [1e-15, 1e-13])
    assert states[order[chosen["rise"]]].tag == 2.0
    assert states[order[chosen["fall"]]].tag == 2.0


def test_a21oi_has_one_default_arc_over_the_three_b1_states(sky130_models):
    model = sky130_models["sky130_fd_sc_hd__a21oi_2"]
    arcs, defaults = liberty.liberty_arcs(model)
    assert len(arcs) == 5
    assert [(arc.related, arc.side, arc.sense) for arc, _ in defaults] == [("B1", (), "negative_unate")]
    (_, states), = defaults
    assert sorted(dict(state.side)["A1"] * 2 + dict(state.side)["A2"] for state in states) == [0, 1, 2]
