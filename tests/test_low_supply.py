import numpy as np
import pytest

from conftest import arc_bound, characterise_cells, listed
from flatnetdrive import arcs, budget, transient

POINTS = budget.read_points()


def point_key(point):
    edge = "rise" if point.input_rising else "fall"
    return f"{point.cell.split('__')[-1]}-{point.corner}-{point.related}-{edge}-{point.quantity}"


@pytest.fixture(scope="module")
def bound():
    return arc_bound("sky130hd")


@pytest.fixture(scope="module")
def corner_models(sky130_kit, sky130_netlists):
    found = {}

    def models(corner_name):
        # every cell in one session, as the build runs them, so that its runs are reused
        if corner_name not in found:
            found[corner_name] = characterise_cells(sky130_kit, sky130_kit.corner(corner_name), sky130_netlists)
        return found[corner_name]

    return models


@pytest.fixture(scope="module")
def solved(corner_models, sky130_kit, sky130_thresholds, sky130_netlists):
    found = {}
    for point in POINTS:
        corner = sky130_kit.corner(point.corner)
        model = corner_models(point.corner)[point.cell]
        arc = budget.point_arc(model, point)
        truth = transient.arc_edges(sky130_kit, corner, str(sky130_netlists[point.cell]), point.cell, arc,
                                    sky130_thresholds, [(point.slew, point.load, point.input_rising)])[0]
        edge = arcs.solve_edge(model, arc, sky130_thresholds, np.array([point.slew]), np.array([point.load]),
                               point.input_rising)
        from_level = arcs.solve_edge(model, arc, sky130_thresholds, np.array([point.slew]),
                                     np.array([point.load]), point.input_rising,
                                     initial=budget.level_start(model, arc, point.input_rising))
        found[point_key(point)] = (float(getattr(edge, point.quantity)[0]),
                                   float(getattr(from_level, point.quantity)[0]), float(truth[point.quantity]))
    return found


@pytest.mark.parametrize("key", [listed(point_key(point), point_key(point)) for point in POINTS])
def test_worst_low_supply_point_within_bound(solved, bound, key):
    model, _, truth = solved[key]
    assert abs(model - truth) <= bound(truth), \
        f"model {model * 1e12:.2f} ps, ngspice {truth * 1e12:.2f} ps, bound {bound(truth) * 1e12:.2f} ps"


def test_start_from_the_output_level_misses_a1(solved, bound):
    # the pull-up stack node started at the output's level instead of its operating point
    model, from_level, truth = solved["a21oi_2-tt_n40C_1v40-A1-fall-delay"]
    assert abs(from_level - truth) > bound(truth)
    assert abs(model - truth) <= bound(truth)


def test_a1_rise_truth_follows_the_project_gmin(solved, bound):
    # a_27_297 rests at 0.410 V at gmin 1e-20 and 0.598 V at ngspice's default 1e-12, where the
    # same ngspice edge took 164.7 ps; the model starts from the operating point of the same gmin
    model, _, truth = solved["a21oi_2-tt_n40C_1v40-A1-fall-delay"]
    assert abs(truth - 172.0e-12) < 0.5e-12, f"ngspice {truth * 1e12:.2f} ps"
    assert abs(model - truth) <= 0.2 * bound(truth), f"model {model * 1e12:.2f} ps, ngspice {truth * 1e12:.2f} ps"
