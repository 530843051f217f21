import json
import math

import numpy as np
import pytest

from flatnetdrive import build, csm, kits, netlist, ngspice, outcap

VDD = 1.0
FF = 1e-15


def rail_branch(key, network, conductance, cap):
    axis = csm.current_axis(VDD)
    current = conductance * np.broadcast_to(axis[None, :], (len(axis), len(axis)))
    fine, held = csm.charge_axis(VDD), csm.held_axis(VDD)
    charges = {"gate": np.zeros((len(fine), len(held), 3)), "outer": np.zeros((csm.GATE_HELD, len(fine), 3))}
    charges["outer"][..., 1] = cap
    return csm.BranchTables(key, network, ("gate", "outer"), VDD, current, charges)


def floating_branch(key, conductance, cap_outer, cap_inner):
    axis = csm.current_axis(VDD)
    current = conductance * (axis[None, :, None] - axis[None, None, :]) * np.ones((len(axis), 1, 1))
    fine, held = len(csm.charge_axis(VDD)), len(csm.held_axis(VDD))
    gates = csm.GATE_HELD
    charges = {"gate": np.zeros((fine, held, held, 4)), "outer": np.zeros((gates, fine, held, 4)),
               "inner": np.zeros((gates, held, fine, 4))}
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
    readings, problems = outcap.read_ac(result, deck.names)
    assert not problems

    def by_hand(frequency):
        omega = 2 * math.pi * frequency
        series = 1 / (1e3 + 1 / (1j * omega * 3 * FF))
        return (omega * 3 * FF + series.imag) / omega

    frequencies = outcap.sweep_frequencies()
    assert frequencies[80] == pytest.approx(outcap.FREQUENCY, rel=1e-12)
    assert by_hand(outcap.FREQUENCY) / FF == pytest.approx(6.0, rel=1e-4)
    for tag in ("p0", "p1"):
        for scale, values in zip((1 / 3, 1, 3), readings[tag]):
            assert values / FF == pytest.approx(by_hand(frequencies * scale) / FF, rel=1e-6)


def point(cell, vector, share, c_model, c_ac, group="single stage", written=True):
    return outcap.Point("kit", cell, "Y", group, ("A",), vector, share, share, "A",
                        None if c_model is None else c_model * FF, None if c_ac is None else c_ac * FF,
                        corner="corner", written=written, pending=None if written else f"kit:liberty:{cell}/corner/present",
                        frequency=outcap.FREQUENCY)


def sweep(cell, vector, models, differences=(0, 0, 0), group="single stage", written=True):
    return [point(cell, vector, share, value, value + difference, group, written)
            for share, value, difference in zip(outcap.SHARES, models, differences)]


def test_half_spread_is_reported_in_either_order():
    narrow = sweep("narrow", (0,), (5.0, 6.0, 7.0))     # spread 2 fF
    wide = sweep("wide", (1,), (9.0, 5.0, 7.0))         # spread 4 fF, falling
    for points in (narrow + wide, wide + narrow):
        verdict = outcap.judge(points)["single stage"]
        assert verdict["half_spread_ff"] == pytest.approx(1.0)
        assert verdict["spread_at"]["cell"] == "narrow"
        assert verdict["bound_ff"] == pytest.approx(0.083)
    flipped = sweep("narrow", (0,), (9.0, 5.0, 7.0)) + sweep("wide", (1,), (5.0, 6.0, 7.0))
    assert outcap.judge(flipped)["single stage"]["spread_at"]["cell"] == "wide"


@pytest.mark.parametrize("group", outcap.CLASSES)
@pytest.mark.parametrize("share, state", [(0.999, "pass"), (1.001, "miss"), (-1.001, "miss")])
def test_difference_against_the_class_bound(group, share, state):
    bound = outcap.BOUNDS[group] / FF
    inside = sweep("inside", (0,), (5.0, 6.0, 7.0), (0, 0.5 * bound, 0), group)
    edge = sweep("edge", (1,), (5.0, 8.0, 9.0), (0, share * bound, 0), group)
    for points in (inside + edge, edge + inside):
        verdict = outcap.judge(points)[group]
        assert verdict["state"] == state
        assert verdict["ratio"] == pytest.approx(abs(share))
        assert verdict["worst_at"]["cell"] == "edge"
        assert verdict["by_cell"]["inside"]["ratio"] == pytest.approx(0.5)
        assert verdict["failing_cells"] == ([] if state == "pass" else ["edge"])


def test_fixed_bounds():
    assert {group: bound / FF for group, bound in outcap.BOUNDS.items()} == pytest.approx(
        {"single stage": 0.083, "multi-stage": 0.215, "three-state, driver on": 0.191,
         "three-state, driver off": 4.18})


def test_class_without_cells_is_absent():
    verdicts = outcap.judge(sweep("narrow", (0,), (5.0, 6.0, 7.0)))
    assert verdicts["three-state, driver off"]["state"] == "absent"


def test_left_out_cell_is_reported_without_failing():
    written = sweep("written", (0,), (5.0, 6.0, 7.0), (0, 0.05, 0))
    left = sweep("left", (1,), (5.0, 6.0, 7.0), (0, 0.5, 0), written=False)
    verdict = outcap.judge(written + left)["single stage"]
    assert verdict["state"] == "pass"
    assert verdict["worst_at"]["cell"] == "written"
    assert verdict["left_out_misses"] == {"left": "kit:liberty:left/corner/present"}
    assert verdict["by_cell"]["left"]["worst_ff"] == pytest.approx(0.5)
    assert not verdict["by_cell"]["left"]["written"]

    # a left-out point without a result still fails
    left[2].c_ac, left[2].problem = None, "outcap.raw lacks i(vp5o)"
    assert outcap.judge(written + left)["single stage"]["state"] == "incomplete"


def test_left_out_cell_is_measured():
    kit = kits.load_kit("ihp-sg13g2")
    cell = "sg13g2_nand2_1"
    key = f"ihp-sg13g2:liberty:{cell}/{kit.nominal}/present"
    paths = netlist.extract(kit, kit.cells)
    points, summary = outcap.check_corner(kit.name, kit.nominal, [(key, "left out for this test")], paths)
    own = [p for p in points if p.cell == cell]
    assert len(own) == 4 * len(outcap.SHARES)
    assert all(p.difference is not None and not p.written and p.pending == key for p in own)
    assert summary["left_out"] == {cell: key}
    assert cell in summary["classes"]["single stage"]["by_cell"]
    assert all(p.written for p in points if p.cell != cell)


# the frequency rule

READINGS = 5 * FF


@pytest.mark.parametrize("group", outcap.CLASSES)
@pytest.mark.parametrize("share, flat", [(0.99, True), (1.01, False)])
def test_flat_against_a_tenth_of_the_bound(group, share, flat):
    step = share * outcap.FLAT_SHARE * outcap.BOUNDS[group]
    for third, triple in ((READINGS + step, READINGS), (READINGS, READINGS - step)):
        assert outcap.flat(third, READINGS, triple, outcap.BOUNDS[group]) == flat


@pytest.mark.parametrize("group", outcap.CLASSES)
def test_flat_at_a_tenth_of_the_bound(group):
    # from zero, so that the difference is the limit to the last bit
    limit = outcap.FLAT_SHARE * outcap.BOUNDS[group]
    assert outcap.flat(limit, 0.0, -limit, outcap.BOUNDS[group])
    assert not outcap.flat(limit, 0.0, -np.nextafter(limit, 1.0), outcap.BOUNDS[group])


def readings_flat_at(indices, count=161):
    """Readings over a sweep that are flat at the given indices only."""
    third = np.full(count, READINGS + 0.5 * FF)
    at = np.full(count, READINGS)
    triple = np.full(count, READINGS)
    third[list(indices)] = READINGS
    return third, at, triple


CHECK = 80      # 10 MHz in the sweep


@pytest.mark.parametrize("indices, chosen", [
    ((CHECK, CHECK - 1, CHECK + 1), CHECK),
    ((CHECK - 2, CHECK + 3), CHECK - 2),
    ((CHECK - 3, CHECK + 2), CHECK + 2),
    ((CHECK + 2, CHECK - 2), CHECK - 2),       # a tie takes the lower frequency
    ((0, 160), 0),
    ((), None),
])
def test_nearest_flat_frequency(indices, chosen):
    bound = outcap.BOUNDS["single stage"]
    assert outcap.check_frequency(readings_flat_at(indices), bound) == chosen


def test_sweep_holds_the_check_frequency_and_its_neighbours():
    frequencies = outcap.sweep_frequencies()
    assert len(frequencies) == 161
    assert frequencies[CHECK] == pytest.approx(outcap.FREQUENCY, rel=1e-12)
    assert outcap.sweep_frequencies(1 / 3)[CHECK] * 3 == pytest.approx(outcap.FREQUENCY, rel=1e-12)
    assert (frequencies[0], frequencies[-1]) == pytest.approx(outcap.SWEEP, rel=1e-12)


# reading the ac run

def ac_tables(tags, capacitance=2 * FF):
    tables = {}
    for raw, scale in outcap.SCALES.items():
        frequencies = outcap.sweep_frequencies(scale)
        table = {"frequency": frequencies + 0j}
        for tag in tags:
            table[f"i(v{tag}o)"] = -1j * 2 * math.pi * frequencies * capacitance
        tables[raw] = table
    return tables, {tag: f"i(v{tag}o)" for tag in tags}


def test_missing_ac_point_fails():
    tables, names = ac_tables(["p0", "p1", "p2"])
    del tables["outcap_triple.raw"]["i(vp1o)"]
    readings, problems = outcap.read_ac(tables, names)
    assert all(values / FF == pytest.approx(2.0) for values in readings["p0"])
    assert set(readings) == {"p0", "p2"} and set(problems) == {"p1"}

    points = sweep("narrow", (0,), (5.0, 6.0, 7.0))
    points[1].c_ac, points[1].problem = None, problems["p1"]
    verdict = outcap.judge(points)["single stage"]
    assert verdict["state"] == "incomplete"
    assert "lacks i(vp1o)" in verdict["missing"][0]


def test_missing_raw_file_fails():
    tables, names = ac_tables(["p0"])
    del tables["outcap_third.raw"]
    readings, problems = outcap.read_ac(tables, names)
    assert not readings and set(problems) == {"p0"}


@pytest.mark.parametrize("garbled", [
    lambda values: np.where(np.arange(values.size) == 7, np.nan + 1j, values),
    lambda values: values[:-1],
    lambda values: np.array(["-1.2e-6jx"] * values.size),
    lambda values: np.where(np.arange(values.size) == 0, 1j * np.inf, values),
])
def test_garbled_ac_value_fails(garbled):
    tables, names = ac_tables(["p0", "p1"])
    tables["outcap.raw"]["i(vp1o)"] = garbled(tables["outcap.raw"]["i(vp1o)"])
    readings, problems = outcap.read_ac(tables, names)
    assert set(readings) == {"p0"} and set(problems) == {"p1"}


@pytest.mark.parametrize("raw", list(outcap.SCALES))
@pytest.mark.parametrize("wrong", [
    lambda frequencies: frequencies * (1 + 2e-6),
    lambda frequencies: frequencies[1:],
    lambda frequencies: np.append(frequencies, frequencies[-1] * 10 ** (1 / 40)),
    lambda frequencies: frequencies[::-1],
    lambda frequencies: np.full(1, outcap.FREQUENCY),
    lambda frequencies: frequencies + 1j,
])
def test_wrong_sweep_fails_every_point(raw, wrong):
    tables, names = ac_tables(["p0", "p1"])
    tables[raw]["frequency"] = wrong(tables[raw]["frequency"])
    readings, problems = outcap.read_ac(tables, names)
    assert not readings and set(problems) == {"p0", "p1"}


def test_sweep_within_the_match_passes():
    tables, names = ac_tables(["p0"])
    tables["outcap.raw"]["frequency"] = tables["outcap.raw"]["frequency"] * (1 + 0.5e-6)
    readings, problems = outcap.read_ac(tables, names)
    assert not problems


def test_written_cell_without_a_model_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("FLATNETDRIVE_BUILD", str(tmp_path / "build"))
    pending = tmp_path / "pending"
    pending.write_text("")
    kit = kits.load_kit("ihp-sg13g2")
    report = outcap.run_check(["ihp-sg13g2"], [kit.nominal], pending, jobs=1)
    assert not report["passed"]
    [summary] = report["corners"]
    assert summary["absent"] == kit.cells
    assert all(verdict["state"] == "absent" for verdict in summary["classes"].values())


def test_unknown_corner_fails():
    with pytest.raises(outcap.OutcapError):
        outcap.run_check(["ihp-sg13g2"], ["tt_025C_1v80"], jobs=1)


# a second simulation at a corner other than the nominal one

STEP_KIT, STEP_CORNER, STEP_CELL = "ihp-sg13g2", "slow_1p08V_125C", "sg13g2_inv_4"
STEP = 0.02                 # volts on Y, from the low rail
RAMP = (100e-12, 120e-12)   # start and end of the ramp
WINDOW = (80e-12, 160e-12)  # integration window around it


def step_deck(kit, corner, path):
    models, osdi = kit.model_files()
    header = ngspice.deck_header(f"flatnetdrive output step {kit.name} {corner.name}",
                                 list(models) + list(osdi) + [path])
    start, end = RAMP
    lines = [header, *kit.model_lines(corner), f".temp {corner.temp:g}",
             kit.options(reltol=kit.reltol, **csm.FINE), f".include {path}",
             f"XU y a vdd 0 {STEP_CELL}", f"VDD vdd 0 {corner.vdd}", f"VA a 0 {corner.vdd}",
             f"VY y 0 dc 0 pwl(0 0 {start:g} 0 {end:g} {STEP:g} {2 * WINDOW[1]:g} {STEP:g})",
             ".control", "set num_threads=1", "set filetype=binary",
             f"dc VY 0 {STEP:g} {STEP:g}", "write step_dc.raw",
             f"tran 0.05p {2 * WINDOW[1]:g} 0 0.05p", "write step_tran.raw", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def test_output_step_charge_at_a_slow_corner():
    """C_oo of sg13g2_inv_4 with A = 1 and Y near the low rail from the charge of a 20 mV step,
    against the ac reading and the model."""
    kit = kits.load_kit(STEP_KIT)
    corner = kit.corner(STEP_CORNER)
    path = netlist.extract(kit, [STEP_CELL])[STEP_CELL]
    result = ngspice.run(step_deck(kit, corner, path), kit.name, ["step_dc.raw", "step_tran.raw"],
                         init=kit.spice_init, keep={"step_dc.raw": ["i(vy)"], "step_tran.raw": ["time", "i(vy)"]})
    before, after = -result["step_dc.raw"]["i(vy)"].real
    time = result["step_tran.raw"]["time"].real
    current = -result["step_tran.raw"]["i(vy)"].real
    inside = (time >= WINDOW[0]) & (time <= WINDOW[1])
    assert np.isclose(time[inside][0], WINDOW[0], atol=0.1e-12) and np.isclose(time[inside][-1], WINDOW[1], atol=0.1e-12)
    charge = np.trapezoid(current[inside], time[inside])
    start, end = RAMP
    steady = before * (start - time[inside][0]) + (before + after) / 2 * (end - start) + after * (time[inside][-1] - end)
    stepped = (charge - steady) / STEP

    deck = outcap.AcDeck(kit, corner)
    model = csm.CellModel.load(build.model_path(kit.name, corner.name, STEP_CELL))
    deck.add("s", STEP_CELL, model.ports, {"A": 1}, "Y", STEP / 2)
    ac = ngspice.run(deck.text([path]), kit.name, deck.outputs(), init=kit.spice_init, keep=deck.keep())
    readings, problems = outcap.read_ac(ac, deck.names)
    assert not problems
    reading = readings["s"][1][CHECK]
    modelled = outcap.model_capacitance(model, "Y", (1,), STEP / 2)

    assert stepped / FF == pytest.approx(reading / FF, rel=0.05)
    assert modelled / FF == pytest.approx(stepped / FF, rel=0.05)
    # the steady current is not a small correction
    assert abs(steady) > 0.3 * abs(charge - steady)


def read_built_report(path):
    """The report that `flatnetdrive outcap` wrote, which `make test` runs before pytest, checked
    to hold every corner of every configured kit with the cells that signoff/pending writes."""
    assert path.exists(), f"{path} is missing; run `flatnetdrive outcap`"
    report = json.loads(path.read_text())
    pending = build.read_pending(kits.ROOT / "signoff" / "pending")
    checked = {(summary["kit"], summary["corner"]): summary for summary in report["corners"]}
    for name in kits.KIT_NAMES:
        if not (kits.ROOT / "signoff" / f"{name}.toml").exists():
            continue
        kit = kits.load_kit(name)
        for corner in kit.corners:
            summary = checked.get((kit.name, corner.name))
            assert summary is not None, f"{path} lacks {kit.name} {corner.name}"
            left = {cell for cell in kit.cells if build.left_out(pending, kit.name, cell, corner.name)}
            assert set(summary["left_out"]) == left, f"{kit.name} {corner.name} was checked with another pending list"
    broken = {f"{s['kit']} {s['corner']}": s["error"] for s in report["corners"] if s["error"]}
    assert not broken, broken
    return report


def test_report_without_a_corner_fails(tmp_path):
    report = {"corners": [{"kit": "ihp-sg13g2", "corner": "typ_1p20V_25C", "left_out": {}, "error": None}]}
    path = tmp_path / "outcap.json"
    path.write_text(json.dumps(report))
    with pytest.raises(AssertionError, match="lacks"):
        read_built_report(path)
    with pytest.raises(AssertionError, match="missing"):
        read_built_report(tmp_path / "none.json")


@pytest.fixture(scope="module")
def built_report():
    return read_built_report(build.build_root() / "reports" / "outcap.json")


@pytest.mark.parametrize("group", outcap.CLASSES)
def test_built_models_against_ac(built_report, group):
    failed = []
    for summary in built_report["corners"]:
        verdict = summary["classes"][group]
        if verdict["state"] == "pass" or (verdict["state"] == "absent" and not summary["absent"]):
            continue
        failed.append(f"{summary['kit']} {summary['corner']}: {verdict['state']}, worst {verdict['worst_ff']} fF "
                      f"at {verdict['worst_at']} against {verdict['bound_ff']} fF, outside "
                      f"{verdict['failing_cells']}, missing {verdict['missing'][:3]}, no model "
                      f"{summary['absent']}")
    assert not failed, "\n".join(failed)
