import numpy as np
import pytest

from flatnetdrive import csm, kits, netlist, ngspice

VDD = 1.0
CORNER = "tt_025C_1v80"
# a21oi_2's B1 pull-up device, between Y and the stack node a_27_297
SEGMENT = ("sky130_fd_sc_hd__a21oi_2", "pull_up", "B1")


def session_branches(kit):
    """Distinct branches of the sky130 session in the build's order."""
    paths = netlist.extract(kit, kit.cells)
    found = {}
    for name in kit.cells:
        cell = netlist.parse_cell(paths[name], name)
        for stage in netlist.find_stages(cell):
            for segment in netlist.stage_segments(stage):
                for branch in segment.branches:
                    found.setdefault(branch.key, (name, branch))
    return list(found.values())


def ramp_tables(kit, corner, branches):
    deck = csm.BranchDeck(kit, corner, "charges")
    for number, (_, branch) in enumerate(branches):
        deck.add_charges(number, branch)
    result = ngspice.run(deck.text(), kit.name, deck.outputs(), init=kit.spice_init, keep=deck.keep())
    return csm._charge_tables(deck, result)


@pytest.fixture(scope="module")
def orders(sky130_kit):
    corner = sky130_kit.corner(CORNER)
    branches = session_branches(sky130_kit)
    alone = [item for item in branches if (item[0], item[1].network, item[1].gate) == SEGMENT]
    assert len(alone) == 1 and alone[0][1].floating
    return {"session": ramp_tables(sky130_kit, corner, branches),
            "reversed": ramp_tables(sky130_kit, corner, branches[::-1]),
            "alone": ramp_tables(sky130_kit, corner, alone)}, alone[0][1].key


def largest_change(first, second):
    return max(np.abs(first[role] - second[role]).max() / np.abs(first[role]).max() for role in first)


@pytest.mark.parametrize("other", ["reversed", "alone"])
def test_segment_tables_do_not_depend_on_the_deck(orders, other):
    tables, key = orders
    assert largest_change(tables["session"][key], tables[other][key]) < 1e-3


def test_every_table_of_the_reversed_session_agrees(orders):
    tables, _ = orders
    worst = max(largest_change(tables["session"][key], tables["reversed"][key]) for key in tables["session"])
    assert worst < 1e-3


def ramp_result(steps):
    """A lines and ramps result of one rail branch whose capacitances are all 1 fF."""
    deck = csm.BranchDeck.__new__(csm.BranchDeck)
    deck.vdd, deck.held, deck.kind = VDD, csm.CHARGE_HELD, "charges"
    branch = type("Branch", (), {"roles": ("gate", "outer"), "network": "pull_down", "floating": False})()
    deck.copies = {"b": (branch, [])}
    low, high = csm.RAMP_SPAN[0] * VDD, csm.RAMP_SPAN[1] * VDD
    slope = (high - low) / csm.RAMP_TIME
    time = np.concatenate([[0.0], csm.RAMP_START + np.cumsum(steps)])
    ramp = np.clip(low + slope * (time - csm.RAMP_START), low, high)
    ramps = {"time": time, "v(ramp)": ramp}
    lines = {"v(ramp)": np.linspace(low, high, 113)}
    # outer ramps over the held gates, gate ramps over the held outer values
    for ramped, held, axis in (("outer", "gate", csm.gate_axis(VDD)), ("gate", "outer", csm.held_axis(VDD))):
        for level in range(len(axis)):
            tag = f"b0r{ramped[0]}{level}"
            deck.copies["b"][1].append((tag, ramped, {held: level}))
            for row in "gor":
                ramps[f"i(vm{tag}{row})"] = np.full(len(time), 1e-15 * slope)
                lines[f"i(vm{tag}{row})"] = np.zeros(113)
    return deck, {"lines.raw": lines, "ramps.raw": ramps}


def test_uniform_ramp_steps_read_back():
    count = int(round((csm.RAMP_TIME + 2 * csm.RAMP_ROUNDING) / csm.RAMP_STEP))
    deck, result = ramp_result(np.full(count, csm.RAMP_STEP))
    tables = csm._charge_tables(deck, result)["b"]
    assert np.allclose(tables["outer"], 1e-15) and tables["outer"].shape[0] == csm.GATE_HELD


def test_a_shorter_step_fails():
    count = int(round((csm.RAMP_TIME + 2 * csm.RAMP_ROUNDING) / csm.RAMP_STEP))
    steps = np.full(count, csm.RAMP_STEP)
    steps[count // 2] = 0.6 * csm.RAMP_STEP
    deck, result = ramp_result(steps)
    with pytest.raises(csm.ModelError, match="steps"):
        csm._charge_tables(deck, result)


# crossings

def crossing_tables(shape_held):
    fine = len(csm.charge_axis(VDD))
    gates = csm.GATE_HELD
    return {"gate": np.zeros((fine, shape_held, shape_held, 4)),
            "outer": np.zeros((gates, fine, shape_held, 4)),
            "inner": np.zeros((gates, shape_held, fine, 4))}


@pytest.mark.parametrize("held", [csm.CHARGE_HELD, 13])
def test_crossing_values_land_where_drain_and_source_meet(held):
    tables = crossing_tables(held)
    axis, levels = csm.charge_axis(VDD), csm.held_axis(VDD, held)
    crossings = {("outer", 2, 3): np.array([1.0, 2.0, 3.0, 4.0]), ("inner", 5, 1): np.array([5.0, 6.0, 7.0, 8.0])}
    merged = csm.with_crossings(tables, crossings, VDD)
    outer = np.argwhere(merged["outer"][..., 0])
    assert outer.tolist() == [[2, int(np.argmin(abs(axis - levels[3]))), 3]]
    inner = np.argwhere(merged["inner"][..., 0])
    assert inner.tolist() == [[5, 1, int(np.argmin(abs(axis - levels[1])))]]
    assert np.allclose(axis[outer[0][1]], levels[3]) and np.allclose(axis[inner[0][2]], levels[1])
    assert not tables["outer"].any(), "the measured tables are copied, not changed"


def test_crossing_of_a_rail_branch_is_at_its_rail():
    fine = len(csm.charge_axis(VDD))
    tables = {"gate": np.zeros((fine, csm.CHARGE_HELD, 3)), "outer": np.zeros((csm.GATE_HELD, fine, 3))}
    merged = csm.with_crossings(tables, {("outer", 4, 0): np.array([1.0, 2.0, 3.0])}, VDD)
    (place,) = np.argwhere(merged["outer"][..., 0]).tolist()
    assert place[0] == 4 and csm.charge_axis(VDD)[place[1]] == pytest.approx(0.0, abs=1e-12)


def crossing_result(value):
    deck = csm.BranchDeck.__new__(csm.BranchDeck)
    branch = type("Branch", (), {"roles": ("gate", "outer")})()
    deck.copies = {"b": (branch, [("b0xo0_0", "outer", 0, 0)])}
    omega = 2 * np.pi * csm.CROSSING_FREQUENCY
    data = {"frequency": np.array([csm.CROSSING_FREQUENCY + 0j])}
    for row, cap in zip("gor", (-1e-15, 2e-15, -1e-15)):
        data[f"i(vm{'b0xo0_0'}{row})"] = np.array([1e-9 + 1j * omega * cap])
    data["i(vmb0xo0_0o)"] = value(data["i(vmb0xo0_0o)"])
    return deck, {"crossings.raw": data}


def test_crossing_reads_the_capacitance_column():
    deck, result = crossing_result(lambda v: v)
    found = csm._crossing_charges(deck, result)["b"][("outer", 0, 0)]
    assert found == pytest.approx([-1e-15, 2e-15, -1e-15], rel=1e-9)


@pytest.mark.parametrize("garble", [lambda v: np.array([np.nan + 0j]), lambda v: np.array([1j * np.inf])])
def test_garbled_crossing_fails(garble):
    deck, result = crossing_result(garble)
    with pytest.raises(csm.ModelError):
        csm._crossing_charges(deck, result)


def test_crossing_at_another_frequency_fails():
    deck, result = crossing_result(lambda v: v)
    result["crossings.raw"]["frequency"] = np.array([2e6 + 0j])
    with pytest.raises(csm.ModelError, match="frequency"):
        csm._crossing_charges(deck, result)


def test_missing_crossing_column_fails():
    deck, result = crossing_result(lambda v: v)
    del result["crossings.raw"]["i(vmb0xo0_0r)"]
    with pytest.raises(KeyError):
        csm._crossing_charges(deck, result)


# read along the drain-source voltage

def stepped(gate, outer, inner):
    """A capacitance that jumps by 1 fF where outer and inner cross, smooth elsewhere, with
    unequal slopes along every axis."""
    smooth = 1e-15 * (2 + 0.3 * gate - 0.2 * outer + 0.1 * inner + 0.05 * gate * inner)
    return smooth + 1e-15 * (outer > inner)


def measured(role):
    fine, held, gates = csm.charge_axis(VDD), csm.held_axis(VDD), csm.gate_axis(VDD)
    if role == "outer":
        g, o, i = np.meshgrid(gates, fine, held, indexing="ij")
    else:
        g, o, i = np.meshgrid(gates, held, fine, indexing="ij")
    return np.repeat(stepped(g, o, i)[..., None], 4, axis=-1), held


@pytest.mark.parametrize("role", ["outer", "inner"])
def test_skewed_read_keeps_each_side_of_the_crossing(role):
    values, held = measured(role)
    table = csm.SkewedCharges(role, VDD, held, values)
    # off the grid in every axis, both sides of the crossing, and in the last interval of the
    # gate and held axes; the difference axis ends where outer and inner sit at opposite ends
    # of their span, and its last point is read exactly
    for gate, outer, inner in [(0.93, 0.47, 0.2), (0.93, 0.2, 0.47), (1.13, 1.06, 0.81), (0.07, 0.33, 0.61),
                               (1.15, 1.07, 1.03), (1.15, 1.03, 1.07), (0.9, 1.1, -0.1)]:
        truth = stepped(gate, outer, inner)
        assert table(gate, outer, inner)[0] == pytest.approx(truth, rel=2e-3), (gate, outer, inner)


@pytest.mark.parametrize("role", ["outer", "inner"])
def test_plain_read_mixes_the_sides(role):
    values, held = measured(role)
    plain = csm.Table([csm.gate_axis(VDD), csm.charge_axis(VDD), held] if role == "outer"
                      else [csm.gate_axis(VDD), held, csm.charge_axis(VDD)], values)
    for gate, outer, inner in [(0.93, 0.47, 0.2), (0.93, 0.2, 0.47)]:
        assert abs(plain(gate, outer, inner)[0] - stepped(gate, outer, inner)) > 2e-17


@pytest.mark.parametrize("role", ["outer", "inner"])
def test_skewed_grid_matches_points(role):
    values, held = measured(role)
    table = csm.SkewedCharges(role, VDD, held, values)
    axis = np.clip(csm.current_axis(VDD)[::7], csm.CHARGE_SPAN[0], csm.CHARGE_SPAN[1])
    grid = table.on_grid([axis, axis, axis])
    for a, b, c in [(1, 2, 5), (6, 3, 3), (0, 7, 1)]:
        assert grid[a, b, c] == pytest.approx(table(axis[a], axis[b], axis[c]), rel=1e-9)


def test_held_step_off_the_charge_axis_fails():
    values, _ = measured("outer")
    held = csm.held_axis(VDD, 6)
    with pytest.raises(ValueError, match="whole number"):
        csm.SkewedCharges("outer", VDD, held, values[:, :, :6])
