import numpy as np
import pytest

from conftest import arc_with_side
from flatnetdrive import budget, csm
from flatnetdrive.solver import ArcModel

A21OI = "sky130_fd_sc_hd__a21oi_2"


@pytest.fixture(scope="module")
def a21oi(sky130_models):
    return sky130_models[A21OI]


def on_grid(vdd, share):
    axis = csm.current_axis(vdd)
    value = axis[np.argmin(np.abs(axis - share * vdd))]
    assert abs(value - share * vdd) < 1e-12
    return value


def test_operating_currents_match_the_tables_on_a_grid_point(a21oi, sky130_kit, sky130_corner, sky130_netlists):
    arc = arc_with_side(a21oi, "A1", {"A2": 1, "B1": 0})
    network = ArcModel(a21oi, arc.related, arc.output, dict(arc.side))
    vdd = a21oi.vdd
    # every node away from its rest, so that each carries a large current
    shares = {"A1": 0.5, "A2": 1.0, "B1": 0.0, "a_27_297": 0.8, "Y": 0.5}
    voltages = np.array([[on_grid(vdd, shares.get(net, 0.3 if "0_57" in net else 0.6)) for net in network.nodes]])
    tables = network.evaluate(voltages, np.zeros(1), want_jacobian=False).current[0]
    measured = budget.operating_currents(sky130_kit, sky130_corner, str(sky130_netlists[A21OI]), a21oi,
                                         network, voltages)[0]
    for number in range(network.driven, network.size):
        assert abs(tables[number]) > 1e-6, network.nodes[number]
        assert measured[number] == pytest.approx(tables[number], rel=1e-6), network.nodes[number]


def test_operating_currents_refuse_garbled_voltages(a21oi, sky130_kit, sky130_corner, sky130_netlists):
    arc = arc_with_side(a21oi, "A1", {"A2": 1, "B1": 0})
    network = ArcModel(a21oi, arc.related, arc.output, dict(arc.side))
    path = str(sky130_netlists[A21OI])
    with pytest.raises(budget.BudgetError):
        budget.operating_currents(sky130_kit, sky130_corner, path, a21oi, network, np.zeros((3, network.size - 1)))
    garbled = np.zeros((3, network.size))
    garbled[1, 2] = np.nan
    with pytest.raises(budget.BudgetError):
        budget.operating_currents(sky130_kit, sky130_corner, path, a21oi, network, garbled)


def test_substitution_that_never_settles_fails(a21oi, sky130_kit, sky130_corner, sky130_netlists, sky130_thresholds,
                                               monkeypatch):
    point = budget.Point("sky130hd", "tt_025C_1v80", A21OI, "A1", {"A2": 1, "B1": 0}, False, "delay",
                         50e-12, 2e-15)
    arc = budget.point_arc(a21oi, point)
    rounds = []

    def swinging(kit, corner, path, model, network, voltages):
        # a measured current that alternates between two values on every round, while the
        # output moves
        rounds.append(1)
        tables = network.evaluate(voltages, np.zeros(len(voltages)), want_jacobian=False).current
        moving = (voltages[:, -1] > 0.1 * model.vdd) & (voltages[:, -1] < 0.9 * model.vdd)
        return tables + (-1) ** len(rounds) * 2e-6 * moving[:, None]

    monkeypatch.setattr(budget, "operating_currents", swinging)
    start = budget.operating_point_start(a21oi, arc, False)
    with pytest.raises(budget.BudgetError, match="did not settle"):
        budget.measured_currents(sky130_kit, sky130_corner, str(sky130_netlists[A21OI]), a21oi, arc,
                                 sky130_thresholds, point, start)
    assert len(rounds) == budget.SUBSTITUTION_ROUNDS


def make_budget(values, truth=100e-12):
    point = budget.Point("sky130hd", "tt_n40C_1v40", A21OI, "A1", {}, False, "delay", 1e-11, 1e-15)
    return budget.Budget(point, truth, dict(zip(budget.STEPS, values)))


@pytest.mark.parametrize("values", [(110e-12, 101e-12, 100.5e-12, 100.2e-12, 100.1e-12),
                                    (90e-12, 99e-12, 99.5e-12, 99.8e-12, 99.9e-12)])
def test_shares_add_up_to_the_error_removed(values):
    found = make_budget(values)
    shares = found.shares()
    assert list(shares) == list(budget.STEPS[1:])
    assert sum(shares.values()) == pytest.approx(found.error("model") - found.error("step"))
    # a slow model that the start state speeds up carries a positive share, a fast one a negative
    assert shares["start"] == pytest.approx((values[0] - values[1]) / 100e-12)


def test_budget_table_lists_every_step():
    text = budget.budget_table([make_budget((110e-12, 101e-12, 100.5e-12, 100.2e-12, 100.1e-12))])
    assert "110.0 (+10.0%)" in text and "+9.0%" in text


def test_points_file_reads_and_garbled_points_fail(tmp_path):
    points = budget.read_points()
    assert {p.cell for p in points} >= {A21OI}
    assert all(p.slew > 0 and p.load > 0 for p in points)
    good = ('[[point]]\nkit = "sky130hd"\ncell = "c"\ncorner = "k"\nrelated = "A"\nside = {}\n'
            'input = "rise"\nquantity = "delay"\nslew = 1e-11\nload = 1e-15\n')
    path = tmp_path / "points.toml"
    path.write_text(good)
    assert budget.read_points(path)[0].input_rising
    for garbled in (good.replace('"rise"', '"up"'), good.replace('"delay"', '"energy"'),
                    good.replace("load = 1e-15\n", ""), good.replace("1e-11", '"fast"'), ""):
        path.write_text(garbled)
        with pytest.raises(budget.BudgetError):
            budget.read_points(path)
    with pytest.raises(OSError):
        budget.read_points(tmp_path / "missing.toml")
