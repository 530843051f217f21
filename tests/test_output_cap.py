import math

import numpy as np
import pytest

from flatnetdrive import csm, kits, ngspice, outcap

from conftest import listed

VDD = 1.0
FF = 1e-15


def rail_branch(key, network, conductance, cap):
    axis = csm.current_axis(VDD)
    current = conductance * np.broadcast_to(axis[None, :], (len(axis), len(axis)))
    fine, held = csm.charge_axis(VDD), csm.held_axis(VDD)
    charges = {"gate": np.zeros((len(fine), len(held), 3)), "outer": np.zeros((len(held), len(fine), 3))}
    charges["outer"][..., 1] = cap
    return csm.BranchTables(key, network, ("gate", "outer"), VDD, current, charges)


def floating_branch(key, conductance, cap_outer, cap_inner):
    axis = csm.current_axis(VDD)
    current = conductance * (axis[None, :, None] - axis[None, None, :]) * np.ones((len(axis), 1, 1))
    fine, held = len(csm.charge_axis(VDD)), len(csm.held_axis(VDD))
    charges = {"gate": np.zeros((fine, held, held, 4)), "outer": np.zeros((held, fine, held, 4)),
               "inner": np.zeros((held, held, fine, 4))}
    charges["outer"][..., 1] = cap_outer
    charges["inner"][..., 2] = cap_inner
    return csm.BranchTables(key, "pull_down", ("gate", "outer", "inner"), VDD, current, charges)


def stack_model(through, to_ground):
    """A two-input cell whose output Y reaches the stack node n1 through a conductance `through`,
    with n1 on `to_ground` to the rail. Every capacitance is 1 fF."""
    tables = {"float": floating_branch("float", through, FF, FF),
              "bottom": rail_branch("bottom", "pull_down", to_ground, FF),
              "top": rail_branch("top", "pull_up", 1e-4, FF)}
    segments = [
        dict(network="pull_down", outer="Y", inner="n1", rail="VSS",
             branches=[dict(gate="A", outer="Y", inner="n1", key="float")]),
        dict(network="pull_down", outer="n1", inner="VSS", rail="VSS",
             branches=[dict(gate="B", outer="n1", inner="VSS", key="bottom")]),
        dict(network="pull_up", outer="Y", inner="VDD", rail="VDD",
             branches=[dict(gate="A", outer="Y", inner="VDD", key="top")]),
    ]
    stage = dict(inputs=["A", "B"], output="Y", internal=["n1"], segments=segments)
    truth = {(0, 0): (1,), (0, 1): (1,), (1, 0): (1,), (1, 1): (0,)}
    voltages = {vector: {"n1": 0.0, "Y": 0.0} for vector in truth}
    return csm.CellModel("stack", "hand", VDD, 25.0, ["A", "B", "Y", "VDD", "VSS"], ["A", "B"], ["Y"],
                         truth, {}, [stage], [("Y", "n1", FF), ("Y", "VSS", FF)], tables,
                         node_voltages=voltages)


# Y carries 4 fF of its own (floating branch, pull-up, coupling to n1, wire to ground) and n1
# 3 fF (floating branch, bottom branch, coupling), of which 1 fF couples the two
@pytest.mark.parametrize("through, to_ground, expected", [
    (0.0, 0.0, 4 - 1 / 3),      # n1 floats: the coupling in series with n1's own 2 fF
    (1e-3, 0.0, 4 + 3 - 2),     # n1 follows Y
    (0.0, 1e-3, 4.0),           # n1 held by its rail
])
def test_linear_stack_by_hand(through, to_ground, expected):
    model = stack_model(through, to_ground)
    for share in outcap.SHARES:
        found = outcap.model_capacitance(model, "Y", (1, 1), share * VDD)
        assert found / FF == pytest.approx(expected, rel=2e-3)


def test_reduced_admittance_keeps_the_conductance():
    omega = 2 * math.pi * outcap.FREQUENCY
    conductance = np.array([[2e-4, -1e-4], [-1e-4, 1e-4]])
    capacitance = np.array([[3 * FF, 0.0], [0.0, 2 * FF]])
    found = outcap.reduced_admittance(conductance, capacitance, [1], 0, omega)
    node = 1e-4 + 1j * omega * 2 * FF
    assert found == pytest.approx(2e-4 + 1j * omega * 3 * FF - 1e-8 / node, rel=1e-12)


TINY = """* two capacitors and a resistor
.subckt tinycap A Y VDD VSS
C1 Y VSS 2f
C2 Y A 1f
R1 Y n1 1k
C3 n1 VSS 3f
.ends
"""


def test_ac_deck_reads_a_netlist_by_hand(tmp_path, monkeypatch):
    monkeypatch.setenv("FLATNETDRIVE_BUILD", str(tmp_path / "build"))
    path = tmp_path / "tinycap.spice"
    path.write_text(TINY)
    kit = kits.load_kit("ihp-sg13g2")
    corner = kit.corner(kit.nominal)
    deck = outcap.AcDeck(kit, corner)
    for number, level in enumerate((0, 1)):
        deck.add(f"p{number}", "tinycap", ["A", "Y", "VDD", "VSS"], {"A": level}, "Y", 0.5 * corner.vdd)
    result = ngspice.run(deck.text([path]), kit.name, deck.outputs(), cache=False, keep=deck.keep())
    found, problems = outcap.read_ac(result["outcap.raw"], deck.names, outcap.FREQUENCY)
    assert not problems
    omega = 2 * math.pi * outcap.FREQUENCY
    series = 1 / (1e3 + 1 / (1j * omega * 3 * FF))
    expected = (omega * 3 * FF + series.imag) / omega
    assert expected / FF == pytest.approx(6.0, rel=1e-4)
    for tag in ("p0", "p1"):
        assert found[tag] / FF == pytest.approx(expected / FF, rel=1e-6)


def point(cell, vector, share, c_model, c_ac, group="single stage"):
    return outcap.Point("kit", cell, "Y", group, ("A",), vector, share, share, "A",
                        None if c_model is None else c_model * FF, None if c_ac is None else c_ac * FF)


def sweep(cell, vector, models, differences=(0, 0, 0), group="single stage"):
    return [point(cell, vector, share, value, value + difference, group)
            for share, value, difference in zip(outcap.SHARES, models, differences)]


def test_bound_is_half_the_smallest_spread_in_either_order():
    narrow = sweep("narrow", (0,), (5.0, 6.0, 7.0))     # spread 2 fF
    wide = sweep("wide", (1,), (9.0, 5.0, 7.0))         # spread 4 fF, falling
    for points in (narrow + wide, wide + narrow):
        verdict = outcap.judge(points)["single stage"]
        assert verdict["bound_ff"] == pytest.approx(1.0)
        assert verdict["spread_at"]["cell"] == "narrow"
        assert verdict["state"] == "pass"
    flipped = sweep("narrow", (0,), (9.0, 5.0, 7.0)) + sweep("wide", (1,), (5.0, 6.0, 7.0))
    assert outcap.judge(flipped)["single stage"]["spread_at"]["cell"] == "wide"


@pytest.mark.parametrize("difference, state", [(0.999, "pass"), (1.001, "miss"), (-1.001, "miss")])
def test_difference_against_the_bound(difference, state):
    points = sweep("narrow", (0,), (5.0, 6.0, 7.0)) + sweep("other", (1,), (5.0, 8.0, 9.0), (0, difference, 0))
    verdict = outcap.judge(points)["single stage"]
    assert verdict["state"] == state
    assert verdict["ratio"] == pytest.approx(abs(difference))
    assert verdict["failing_cells"] == ([] if state == "pass" else ["other"])
    assert verdict["worst_at"]["cell"] == "other"


def test_class_without_cells_is_absent():
    verdicts = outcap.judge(sweep("narrow", (0,), (5.0, 6.0, 7.0)))
    assert verdicts["three-state, driver off"]["state"] == "absent"


def ac_table(tags):
    omega = 2 * math.pi * outcap.FREQUENCY
    table = {"frequency": np.array([outcap.FREQUENCY + 0j])}
    for tag in tags:
        table[f"i(v{tag}o)"] = np.array([-1j * omega * 2 * FF])
    return table, {tag: f"i(v{tag}o)" for tag in tags}


def test_missing_ac_result_fails():
    table, names = ac_table(["p0", "p1", "p2"])
    del table["i(vp1o)"]
    found, problems = outcap.read_ac(table, names, outcap.FREQUENCY)
    assert found["p0"] / FF == pytest.approx(2.0)
    assert set(problems) == {"p1"}

    points = sweep("narrow", (0,), (5.0, 6.0, 7.0))
    points[1].c_ac, points[1].problem = None, problems["p1"]
    verdict = outcap.judge(points)["single stage"]
    assert verdict["state"] == "incomplete"
    assert "lacks i(vp1o)" in verdict["missing"][0]


@pytest.mark.parametrize("garbled", [np.array([np.nan + 1j]), np.array(["-1.2e-6jx"]), np.array([1e-6j, 2e-6j]),
                                     np.array([1j * np.inf])])
def test_garbled_ac_value_fails(garbled):
    table, names = ac_table(["p0", "p1"])
    table["i(vp1o)"] = garbled
    found, problems = outcap.read_ac(table, names, outcap.FREQUENCY)
    assert set(found) == {"p0"} and set(problems) == {"p1"}


def test_wrong_frequency_fails_every_point():
    table, names = ac_table(["p0"])
    table["frequency"] = np.array([1e6 + 0j])
    found, problems = outcap.read_ac(table, names, outcap.FREQUENCY)
    assert not found and set(problems) == {"p0"}


def test_written_cell_without_a_model_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("FLATNETDRIVE_BUILD", str(tmp_path / "build"))
    pending = tmp_path / "pending"
    pending.write_text("")
    report = outcap.run_check(["ihp-sg13g2"], pending)
    assert not report["passed"]
    assert report["kits"]["ihp-sg13g2"]["absent"] == kits.load_kit("ihp-sg13g2").cells
    assert all(verdict["state"] == "absent" for verdict in report["classes"].values())


@pytest.fixture(scope="module")
def built_report():
    report = outcap.run_check()
    broken = {kit: summary["error"] for kit, summary in report["kits"].items() if summary["error"]}
    assert not broken, broken
    return report


@pytest.mark.parametrize("group", [
    listed("output-cap-single-stage", "single stage"),
    "multi-stage",
    listed("output-cap-driver-on", "three-state, driver on"),
    "three-state, driver off",
])
def test_built_models_against_ac(built_report, group):
    verdict = built_report["classes"][group]
    assert verdict["state"] == "pass", (
        f"{group}: {verdict['state']}, worst {verdict['worst_ff']} fF at {verdict['worst_at']} "
        f"against a bound of {verdict['bound_ff']} fF, missing {verdict['missing']}")
