import math

import numpy as np
import pytest

from flatnetdrive import csm, netlist

# one branch per distinct table: cell, network, gate, outer node
BRANCHES = [
    ("sg13g2_nor2_2", "pull_down", "A", "Y"),
    ("sg13g2_nor2_2", "pull_up", "A", "net1"),
    ("sg13g2_nor2_2", "pull_up", "B", "Y"),
    ("sg13g2_nand2_1", "pull_down", "A", "Y"),
    ("sg13g2_nand2_1", "pull_down", "B", "net1"),
    ("sg13g2_nand2_1", "pull_up", "A", "Y"),
]
BRANCH_IDS = ["_".join(place).removeprefix("sg13g2_") for place in BRANCHES]

# shares of vdd in the network's own frame, each midway between two current-grid points
POINT = {"gate": 0.9875, "outer": 0.5125, "inner": 0.0875}

# nor2_2 pull-up B branch in saturation: source net1 at 1.08 V, gate 0.12 V, drain Y 0.36 V.
# The held roles sit on held-axis values, so that only the ramped axis is interpolated.
CHARGE_BRANCH = ("sg13g2_nor2_2", "pull_up", "B", "Y")
CHARGE_BIAS = {"gate": 1.08, "outer": 0.84, "inner": 0.12}
FREQUENCY = 1e6


@pytest.fixture(scope="module")
def branches(stacked_netlists):
    found = {}
    for name, path in stacked_netlists.items():
        cell = netlist.parse_cell(path, name)
        for stage in netlist.find_stages(cell):
            for segment in netlist.stage_segments(stage):
                for branch in segment.branches:
                    found[name, branch.network, branch.gate, branch.outer] = branch
    return found


def physical(branch, value, vdd):
    return vdd - value if branch.network == "pull_up" else value


def branch_lines(branch, tag, levels, vdd, ac_role=None):
    """Fingers of a branch on nets of their own, each net held by a source at its frame level."""
    nets = {"gate": f"{tag}_g", "outer": f"{tag}_o", "inner": f"{tag}_i", "rail": f"{tag}_r"}
    if not branch.floating:
        nets["inner"] = nets["rail"]
    rename = {branch.net(role): nets[role] for role in ("gate", "outer", "inner", "rail")}
    lines = []
    for finger in branch.fingers:
        name, rest = finger.line(rename).split(" ", 1)
        lines.append(f"{name}_{tag} {rest}")
    for role in (*branch.roles, "rail"):
        level = physical(branch, levels.get(role, 0.0), vdd)
        ac = " ac 1" if role == ac_role else ""
        lines.append(f"V{tag}{role[0]} {nets[role]} 0 dc {level:.9g}{ac}")
    return lines


def frame_point(branch, vdd):
    return {role: POINT[role] * vdd for role in branch.roles}


def tables_of(models, branch):
    model = next(model for model in models.values() if branch.key in model.tables)
    return model.tables[branch.key]


def table_current(tables, levels):
    return float(tables.current_table(*[levels[role] for role in tables.roles]))


def relative(value, reference):
    return abs(value / reference - 1)


def outer_sources(spice, reference_models, copies, vdd):
    """Current of the outer node's source of each copy, tag -> (branch, frame levels), at one operating point."""
    lines = []
    for tag, (branch, levels) in copies.items():
        lines += branch_lines(branch, tag, levels, vdd)
    vectors = [f"i(v{tag}o)" for tag in copies]
    deck = "\n".join(["* branch currents at one operating point", reference_models, *lines,
                      ".control", "set wr_singlescale", "set wr_vecnames", "op",
                      "wrdata op.txt " + " ".join(vectors), "quit", ".endc", ".end"])
    names, rows = spice(deck, "op.txt")
    return {tag: float(rows[0, names.index(vector)]) for tag, vector in zip(copies, vectors)}


@pytest.fixture(scope="module")
def branch_currents(spice, reference_models, corner, branches):
    vdd = corner.vdd
    copies = {f"b{number}": (branches[place], frame_point(branches[place], vdd))
              for number, place in enumerate(BRANCHES)}
    sources = outer_sources(spice, reference_models, copies, vdd)
    currents = {}
    for place, tag in zip(BRANCHES, copies):
        # ngspice counts a source current into its positive node, so out of the device
        currents[place] = -sources[tag] if place[1] == "pull_down" else sources[tag]
    return currents


def test_every_table_has_a_branch(stacked_models, branches):
    keys = {key for model in stacked_models.values() for key in model.tables}
    assert {branches[place].key for place in BRANCHES} == keys


@pytest.mark.parametrize("place", BRANCHES, ids=BRANCH_IDS)
def test_branch_current_against_operating_point(stacked_models, corner, branches, branch_currents, place):
    branch = branches[place]
    tables = tables_of(stacked_models, branch)
    model = table_current(tables, frame_point(branch, corner.vdd))
    reference = branch_currents[place]
    message = f"table {model * 1e6:.3f} uA, ngspice {reference * 1e6:.3f} uA"
    assert reference > 1e-5, message
    assert relative(model, reference) < 0.01, message


@pytest.mark.parametrize("place", BRANCHES, ids=BRANCH_IDS)
def test_branch_current_off_by_a_step_or_frame_is_caught(stacked_models, corner, branches, branch_currents,
                                                         place):
    vdd = corner.vdd
    branch = branches[place]
    tables = tables_of(stacked_models, branch)
    reference = branch_currents[place]

    point = frame_point(branch, vdd)
    stepped = dict(point, gate=point["gate"] - vdd / csm.GRID_DIVISIONS)
    model = table_current(tables, stepped)
    assert relative(model, reference) > 0.01, f"one gate step lower {model * 1e6:.3f} uA, " \
                                              f"ngspice {reference * 1e6:.3f} uA"

    mirrored = {role: vdd - level for role, level in point.items()}
    model = table_current(tables, mirrored)
    assert relative(model, reference) > 0.01, f"other frame {model * 1e6:.3f} uA, " \
                                              f"ngspice {reference * 1e6:.3f} uA"


@pytest.fixture(scope="module")
def branch_caps(spice, reference_models, corner, branches):
    vdd = corner.vdd
    branch = branches[CHARGE_BRANCH]
    rows = (*branch.roles, "rail")
    lines = branch_lines(branch, "c", CHARGE_BIAS, vdd, ac_role="gate")
    vectors = [f"i(vc{row[0]})" for row in rows]
    deck = "\n".join(["* branch capacitance by ac analysis", reference_models, *lines,
                      ".control", "set wr_singlescale", "set wr_vecnames",
                      f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                      "wrdata ac.txt " + " ".join(vectors), "quit", ".endc", ".end"])
    names, values = spice(deck, "ac.txt")
    # imaginary parts of the currents into the device
    current = -values[0, 2:2 + 2 * len(rows):2]
    return dict(zip(rows, current / (2 * math.pi * FREQUENCY)))


@pytest.mark.parametrize("row", ("gate", "outer", "inner", "rail"))
def test_branch_charge_against_ac(stacked_models, branches, branch_caps, row):
    branch = branches[CHARGE_BRANCH]
    table = tables_of(stacked_models, branch).charge_tables["gate"]
    model = float(table(*[CHARGE_BIAS[role] for role in branch.roles])[(*branch.roles, "rail").index(row)])
    reference = branch_caps[row]
    message = f"table {model * 1e15:.4f} fF, ac {reference * 1e15:.4f} fF"
    assert relative(model, reference) < 0.10, message
    assert relative(2 * model, reference) > 0.10, message


def garbled(tables, fault):
    current = tables.current.copy()
    charges = {role: values.copy() for role, values in tables.charges.items()}
    if fault == "charge_rows":
        charges["outer"] = charges["outer"][..., :-1]
    elif fault == "charge_infinite":
        charges["gate"][10, 2, 3, 0] = np.inf
    elif fault == "current_nan":
        current[30, 20, 5] = np.nan
    elif fault == "current_short":
        current = current[:, :-1]
    return current, charges


@pytest.mark.parametrize("fault", ("charge_rows", "charge_infinite", "current_nan", "current_short"))
def test_garbled_branch_tables_are_refused(stacked_models, branches, fault):
    tables = tables_of(stacked_models, branches["sg13g2_nand2_1", "pull_down", "A", "Y"])
    arguments = (tables.key, tables.network, tables.roles, tables.vdd)
    csm.BranchTables(*arguments, *garbled(tables, None))

    with pytest.raises(ValueError):
        csm.BranchTables(*arguments, *garbled(tables, fault))
