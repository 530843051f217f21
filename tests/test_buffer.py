import copy
import re
from types import SimpleNamespace

import numpy as np
import pytest

from conftest import arc_bound
from flatnetdrive import arcs, build, liberty, solver, transient

BUF8 = "sky130_fd_sc_hd__buf_8"
INTERNAL = "a_27_47"
EDGES = [True, False]
EDGE_IDS = ["a_rise", "a_fall"]

# R13: light load and a slow input, where the internal node sets the output slew
SLOW_SLEW = 1.5e-9
LIGHT_LOAD = 1e-15

# internal node on a fast edge; a doubled capacitance moved it by 24% of the supply
FAST_SLEW = 10e-12
INTERNAL_SHARE = 0.02
START = 20e-12


@pytest.fixture(scope="module")
def buffer(sky130_models):
    return sky130_models[BUF8]


@pytest.fixture(scope="module")
def arc(buffer):
    (found,) = arcs.find_arcs(buffer)
    return found


@pytest.fixture(scope="module")
def bound():
    return arc_bound("sky130hd")


def own_tables(network, change):
    """Give every branch of a network its own copy of its combined table, with the coefficient
    columns of its quantities passed through `change(number, nodes, coefficients)`."""
    for number, (tables, nodes, inner, scatter) in enumerate(network.branches):
        table = copy.copy(tables.combined)
        table.coefficients = change(number, scatter, table.coefficients.copy())
        network.branches[number] = (SimpleNamespace(combined=table, network=tables.network), nodes, inner, scatter)
    network._packed = None


class ConstantCapacitance(solver.ArcModel):
    """The same current tables with every capacitance held at its value in the edge's
    starting state, as a constant-capacitance model measured at rest would hold them."""

    def __init__(self, model, related, output, side, rising):
        super().__init__(model, related, output, side)
        start = 0.0 if rising else self.vdd
        states = solver.initial_state(self, start, self.guess(0 if rising else 1))
        voltage = self.start(start, states)[0]

        # a spline whose coefficients are all equal is that constant everywhere
        def constant(number, _, coefficients):
            tables, nodes = self.branches[number][0], self.branches[number][1]
            frame = voltage[nodes] if tables.network == "pull_down" else self.vdd - voltage[nodes]
            value, _ = tables.combined.evaluate(frame[None], gradient=False)
            coefficients[:, 1:] = value[0, 1:]
            return coefficients

        own_tables(self, constant)


class DoubledInternal(solver.ArcModel):
    def __init__(self, model, related, output, side):
        super().__init__(model, related, output, side)
        index = self.nodes.index(INTERNAL)
        self.wire[index, index] *= 2.0

        def doubled(_, scatter, coefficients):
            rows, columns, quantities = scatter[:3]
            coefficients[:, quantities[(rows == index) & (columns == index)]] *= 2.0
            return coefficients

        own_tables(self, doubled)


@pytest.fixture(scope="module")
def slow_edges(sky130_kit, sky130_corner, sky130_thresholds, sky130_netlists, arc):
    cases = [(SLOW_SLEW, LIGHT_LOAD, rising) for rising in EDGES]
    return transient.arc_edges(sky130_kit, sky130_corner, str(sky130_netlists[BUF8]), BUF8, arc,
                               sky130_thresholds, cases)


def solve(model, arc, thresholds, rising, network_class=None, monkeypatch=None):
    if network_class is not None:
        monkeypatch.setattr(arcs, "ArcModel", network_class)
    edge = arcs.solve_edge(model, arc, thresholds, np.array([SLOW_SLEW]), np.array([LIGHT_LOAD]), rising)
    return float(edge.transition[0])


@pytest.mark.parametrize("rising", EDGES, ids=EDGE_IDS)
def test_table_capacitances_meet_the_output_slew(buffer, arc, sky130_thresholds, slow_edges, bound, rising):
    truth = slow_edges[EDGES.index(rising)]["transition"]
    model = solve(buffer, arc, sky130_thresholds, rising)
    assert abs(model - truth) <= bound(truth), \
        f"output slew {model * 1e12:.2f} ps, ngspice {truth * 1e12:.2f} ps, bound {bound(truth) * 1e12:.2f} ps"


@pytest.mark.parametrize("rising", EDGES, ids=EDGE_IDS)
def test_constant_capacitances_miss_the_output_slew(buffer, arc, sky130_thresholds, slow_edges, bound, rising,
                                                    monkeypatch):
    def constant(model, related, output, side):
        return ConstantCapacitance(model, related, output, side, rising)

    truth = slow_edges[EDGES.index(rising)]["transition"]
    model = solve(buffer, arc, sky130_thresholds, rising, constant, monkeypatch)
    assert abs(model - truth) > bound(truth), \
        f"constant capacitances gave {model * 1e12:.2f} ps against ngspice {truth * 1e12:.2f} ps"


@pytest.fixture(scope="module")
def fast_edges(sky130_kit, sky130_corner, sky130_thresholds, sky130_netlists, arc):
    cases = [(FAST_SLEW, LIGHT_LOAD, rising) for rising in EDGES]
    return transient.arc_edges(sky130_kit, sky130_corner, str(sky130_netlists[BUF8]), BUF8, arc,
                               sky130_thresholds, cases, nodes=(INTERNAL,))


def internal_at_crossing(model, thresholds, reference, rising, network_class):
    """Model voltage of the internal node when ngspice's crosses half the supply, on the same ramp."""
    network = network_class(model, "A", "X", {})
    vdd = model.vdd
    lower, upper = thresholds.slew_levels(rising)
    duration = FAST_SLEW * thresholds.slew_derate_from_library / (upper - lower)
    first = 0.0 if rising else vdd
    initial = solver.initial_state(network, first, network.guess(0 if rising else 1))
    ramp = solver.Ramp(np.array([first]), np.array([vdd - first]), np.array([START]), np.array([duration]))
    waves = solver.simulate(network, ramp, np.array([LIGHT_LOAD]), initial[None], 0.005 * vdd,
                            np.array([vdd if rising else 0.0]))
    time = reference["time"]
    assert np.isclose(np.interp(START + duration / 2, time, reference["input"]), vdd / 2, atol=0.01 * vdd), \
        "the ngspice ramp does not start where the model's does"
    when = solver.crossing(time, reference[INTERNAL], vdd / 2, not rising)
    return float(np.interp(when, waves.time[0], waves.voltage[0][:, network.nodes.index(INTERNAL)])), vdd


@pytest.mark.parametrize("rising", EDGES, ids=EDGE_IDS)
def test_internal_node_follows_ngspice(buffer, sky130_thresholds, fast_edges, rising):
    reference = fast_edges[EDGES.index(rising)]["waves"]
    voltage, vdd = internal_at_crossing(buffer, sky130_thresholds, reference, rising, solver.ArcModel)
    assert abs(voltage - vdd / 2) <= INTERNAL_SHARE * vdd, \
        f"{INTERNAL} at {voltage:.4f} V when ngspice's crosses {vdd / 2:.3f} V"


@pytest.mark.parametrize("rising", EDGES, ids=EDGE_IDS)
def test_doubled_internal_capacitance_is_caught(buffer, sky130_thresholds, fast_edges, rising):
    reference = fast_edges[EDGES.index(rising)]["waves"]
    voltage, vdd = internal_at_crossing(buffer, sky130_thresholds, reference, rising, DoubledInternal)
    assert abs(voltage - vdd / 2) > INTERNAL_SHARE * vdd, \
        f"a doubled {INTERNAL} capacitance still gave {voltage:.4f} V"


def liberty_table(path, cell, table):
    """Index and values of the first `table` group of a cell in a written Liberty file."""
    text = path.read_text()
    start = text.index(f"cell ({cell})")
    group = text[text.index(f"{table} (", start):]
    group = group[:group.index("}")]

    def index(number, scale):
        text = re.search(rf'index_{number} \("([^"]+)"', group).group(1)
        return np.array([float(x) for x in text.split(",")]) * scale

    axes = [index(1, 1e-9), index(2, 1e-12)]
    rows = re.findall(r'^\s*"([^"]+)"', group[group.index("values"):], re.M)
    values = np.array([[float(x) for x in row.split(",")] for row in rows]) * 1e-9
    assert values.shape == (len(axes[0]), len(axes[1])), f"{table} of {cell} is {values.shape}"
    return axes[0], axes[1], values


@pytest.fixture(scope="module")
def slowest_cells(sky130_kit, sky130_corner, buffer, arc, sky130_thresholds):
    """Written cell_rise, its bilinear value and the solved delay at the centres of the last slew interval."""
    path = build.liberty_path(sky130_kit, sky130_corner.name)
    assert path.exists(), f"{path} was not built"
    slews, loads, values = liberty_table(path, BUF8, "cell_rise")
    assert slews[-1] == pytest.approx(sky130_kit.slew_range(BUF8)[1])
    centres_s = np.full(LIGHT_CELLS, 0.5 * (slews[-2] + slews[-1]))
    centres_l = 0.5 * (loads[:LIGHT_CELLS] + loads[1:LIGHT_CELLS + 1])
    bilinear = 0.25 * (values[-2, :LIGHT_CELLS] + values[-1, :LIGHT_CELLS]
                       + values[-2, 1:LIGHT_CELLS + 1] + values[-1, 1:LIGHT_CELLS + 1])
    solved = liberty.ArcSolver(buffer, arc, sky130_thresholds)(centres_s, centres_l)["cell_rise"]
    return centres_s, centres_l, bilinear, solved


# the lightest load cells of the last slew interval, where cell_rise is smallest
LIGHT_CELLS = 3


def test_slowest_slew_cells_hold_the_refinement_bound(slowest_cells):
    _, loads, bilinear, solved = slowest_cells
    allowed = liberty.half_bound(solved)
    for load, table, model, limit in zip(loads, bilinear, solved, allowed):
        assert abs(table - model) <= limit, \
            (f"{load * 1e15:.2f} fF: table {table * 1e12:.2f} ps, solved {model * 1e12:.2f} ps, "
             f"allowed {limit * 1e12:.2f} ps")


def test_slowest_slew_cell_against_ngspice(slowest_cells, sky130_kit, sky130_corner, sky130_thresholds,
                                           sky130_netlists, arc, bound):
    slews, loads, bilinear, _ = slowest_cells
    (truth,) = transient.arc_edges(sky130_kit, sky130_corner, str(sky130_netlists[BUF8]), BUF8, arc,
                                   sky130_thresholds, [(slews[0], loads[0], True)])
    assert abs(bilinear[0] - truth["delay"]) <= bound(truth["delay"]), \
        f"table {bilinear[0] * 1e12:.2f} ps, ngspice {truth['delay'] * 1e12:.2f} ps at {slews[0] * 1e9:.2f} ns"
