import tomllib
from pathlib import Path

import numpy as np
import pytest

from conftest import arc_bound, find_arc
from flatnetdrive import arcs, solver, transient

with open(Path(__file__).parent / "cases" / "stack_edges.toml", "rb") as handle:
    CASES = tomllib.load(handle)["arc"]
EDGES = [True, False]
POINTS = [(case["cell"], case["related"], rising, slew, load)
          for case in CASES for rising in EDGES for slew, load in case["points"]]


def label(point):
    cell, related, rising, slew, load = point
    return f"{cell.split('_')[1]}_{related}_{'rise' if rising else 'fall'}_{slew * 1e12:g}ps_{load * 1e15:g}fF"


@pytest.fixture(scope="module")
def bound():
    return arc_bound("ihp-sg13g2")


@pytest.fixture(scope="module")
def truth(kit, corner, thresholds, stacked_models, stacked_netlists):
    found = {}
    for case in CASES:
        arc = find_arc(stacked_models[case["cell"]], case["related"])
        cases = [(slew, load, rising) for rising in EDGES for slew, load in case["points"]]
        results = transient.arc_edges(kit, corner, str(stacked_netlists[case["cell"]]), case["cell"], arc,
                                      thresholds, cases)
        for (slew, load, rising), result in zip(cases, results):
            found[case["cell"], case["related"], rising, slew, load] = result
    return found


@pytest.fixture(scope="module")
def solved(thresholds, stacked_models):
    found = {}
    for case in CASES:
        model = stacked_models[case["cell"]]
        arc = find_arc(model, case["related"])
        slews = np.array([slew for slew, _ in case["points"]])
        loads = np.array([load for _, load in case["points"]])
        for rising in EDGES:
            edge = arcs.solve_edge(model, arc, thresholds, slews, loads, rising)
            for number, (slew, load) in enumerate(case["points"]):
                found[case["cell"], case["related"], rising, slew, load] = dict(
                    delay=edge.delay[number], transition=edge.transition[number])
    return found


@pytest.mark.parametrize("point", POINTS, ids=[label(p) for p in POINTS])
@pytest.mark.parametrize("quantity", ["delay", "transition"])
def test_stack_arc_within_bound(solved, truth, bound, point, quantity):
    model = float(solved[point][quantity])
    reference = float(truth[point][quantity])
    limit = bound(reference)
    assert abs(model - reference) <= limit, \
        (f"{label(point)} {quantity}: model {model * 1e12:.3f} ps, ngspice {reference * 1e12:.3f} ps, "
         f"bound {limit * 1e12:.3f} ps")


@pytest.mark.parametrize("case", CASES, ids=[f"{c['cell']}_{c['related']}" for c in CASES])
def test_stack_node_is_a_state(stacked_models, thresholds, case):
    # a moving node ends at the other rail; a held one is kicked by the edge and returns
    model = stacked_models[case["cell"]]
    arc = find_arc(model, case["related"])
    network = solver.ArcModel(model, arc.related, arc.output, dict(arc.side))
    node = network.nodes.index(case["node"])
    assert node >= network.driven, f"{case['node']} is not a state of {network.nodes}"
    shifts = []
    for rising in EDGES:
        vdd = model.vdd
        start = 0.0 if rising else vdd
        begin = vdd * model.output_level(arc.vector(model, 0 if rising else 1), arc.output)
        initial = solver.initial_state(network, start, begin)
        ramp = solver.Ramp(np.array([start]), np.array([vdd - start]), np.array([5e-12]), np.array([20e-12]))
        final = vdd * float(rising == (arc.sense == "positive_unate"))
        waves = solver.simulate(network, ramp, np.array([1e-15]), initial[None, :], 0.005 * vdd, final)
        trace = waves.voltage[0][:, node]
        shifts.append(abs(trace[-1] - trace[0]) / vdd)
    if case["moves"]:
        assert min(shifts) > 0.5, f"{case['node']} ends {shifts} of the supply from its start"
    else:
        assert max(shifts) < 0.02, f"{case['node']} ends {shifts} of the supply from its start"
