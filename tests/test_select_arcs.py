import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from conftest import arc_bound, characterise_cells
from flatnetdrive import arcs, liberty, netlist, transient

MUX = "sg13g2_mux2_1"
with open(Path(__file__).parent / "cases" / "select_edges.toml", "rb") as handle:
    CORNERS = {entry["name"]: [tuple(point) for point in entry["points"]]
               for entry in tomllib.load(handle)["corner"]}
EDGES = [True, False]
STATES = [(("A0", 0), ("A1", 1)), (("A0", 1), ("A1", 0))]
POINTS = [(corner, side, rising, slew, load) for corner, points in CORNERS.items()
          for side in STATES for rising in EDGES for slew, load in points]


def label(point):
    corner, side, rising, slew, load = point
    state = "".join(f"{pin}{level}" for pin, level in side)
    return f"{corner}_{state}_{'rise' if rising else 'fall'}_{slew * 1e12:g}ps_{load * 1e15:g}fF"


@pytest.fixture(scope="module")
def mux_netlist(kit):
    return netlist.extract(kit, [MUX])[MUX]


@pytest.fixture(scope="module")
def mux_models(kit, mux_netlist):
    return {name: characterise_cells(kit, kit.corner(name), {MUX: mux_netlist})[MUX] for name in CORNERS}


def select_arc(model, side):
    found = [arc for arc in arcs.find_arcs(model) if arc.related == "S" and arc.side == side]
    assert len(found) == 1, f"{MUX} should have one S arc with {side}, found {found}"
    return found[0]


@pytest.fixture(scope="module")
def truth(kit, thresholds, mux_models, mux_netlist):
    found = {}
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = {}
        for corner, points in CORNERS.items():
            for side in STATES:
                arc = select_arc(mux_models[corner], side)
                cases = [(slew, load, rising) for rising in EDGES for slew, load in points]
                run = pool.submit(transient.arc_edges, kit, kit.corner(corner), str(mux_netlist), MUX, arc,
                                  thresholds, cases)
                runs[corner, side] = cases, run
        for (corner, side), (cases, run) in runs.items():
            for (slew, load, rising), result in zip(cases, run.result()):
                found[corner, side, rising, slew, load] = result
    return found


@pytest.fixture(scope="module")
def solved(thresholds, mux_models):
    found = {}
    for corner, points in CORNERS.items():
        model = mux_models[corner]
        slews = np.array([slew for slew, _ in points])
        loads = np.array([load for _, load in points])
        for side in STATES:
            for rising in EDGES:
                edge = arcs.solve_edge(model, select_arc(model, side), thresholds, slews, loads, rising)
                for number, (slew, load) in enumerate(points):
                    found[corner, side, rising, slew, load] = dict(delay=edge.delay[number],
                                                                   transition=edge.transition[number])
    return found


def test_select_has_one_arc_per_data_state(mux_models):
    for model in mux_models.values():
        found = {arc.side: (arc.sense, arc.when) for arc in arcs.find_arcs(model) if arc.related == "S"}
        assert found == {STATES[0]: ("positive_unate", "!A0 & A1"), STATES[1]: ("negative_unate", "A0 & !A1")}


@pytest.mark.parametrize("point", POINTS, ids=[label(p) for p in POINTS])
@pytest.mark.parametrize("quantity", ["delay", "transition"])
def test_select_arc_within_bound(solved, truth, point, quantity):
    bound = arc_bound("ihp-sg13g2")
    model = float(solved[point][quantity])
    reference = float(truth[point][quantity])
    assert abs(model - reference) <= bound(reference), \
        f"{label(point)} {quantity}: model {model * 1e12:.3f} ps, ngspice {reference * 1e12:.3f} ps"


@pytest.mark.parametrize("rising", EDGES)
def test_exchanged_data_states_break_the_bound(solved, truth, rising):
    bound = arc_bound("ihp-sg13g2")
    corner = "typ_1p20V_25C"
    slew, load = CORNERS[corner][0]
    model = float(solved[corner, STATES[0], rising, slew, load]["delay"])
    other = float(truth[corner, STATES[1], rising, slew, load]["delay"])
    assert abs(model - other) > bound(other), f"{model * 1e12:.2f} ps against {other * 1e12:.2f} ps"


def test_select_default_arc_is_non_unate(mux_models):
    _, defaults = liberty.liberty_arcs(mux_models["typ_1p20V_25C"])
    senses = {arc.related: arc.sense for arc, _ in defaults}
    assert senses == {"A0": "positive_unate", "A1": "positive_unate", "S": "non_unate"}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_select_default_takes_the_slowest_data_state(mux_models, thresholds, order):
    model = mux_models["typ_1p20V_25C"]
    solvers = [liberty.ArcSolver(model, select_arc(model, side), thresholds) for side in STATES]
    slews, loads = [1e-11, 2.6e-9], [5e-16, 3.2e-13]
    chosen = liberty.slowest_states([solvers[k] for k in order], slews, loads)
    grid_s, grid_l = np.meshgrid(np.geomspace(*slews, 3), np.geomspace(*loads, 3), indexing="ij")
    states = [solver(grid_s, grid_l) for solver in solvers]
    for word in ("rise", "fall"):
        totals = [float(np.sum(state[f"cell_{word}"])) for state in states]
        # the data states must differ for the choice to mean anything
        assert abs(totals[0] / totals[1] - 1) > 0.02, f"cell_{word}: {totals}"
        assert order[chosen[word]] == int(np.argmax(totals)), f"cell_{word} in order {order}: {totals}"
