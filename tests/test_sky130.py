import copy
import tomllib
from pathlib import Path

import numpy as np
import pytest

from conftest import arc_bound, arc_with_side, listed
from flatnetdrive import arcs, build, csm, netlist, ngspice, transient

A21OI = "sky130_fd_sc_hd__a21oi_2"

with open(Path(__file__).parent / "cases" / "sky130_edges.toml", "rb") as handle:
    CASES = tomllib.load(handle)["arc"]
EDGES = [True, False]


def case_key(case, rising, slew, load, quantity):
    return (f"a21oi_2-{case['related']}-{'rise' if rising else 'fall'}-{slew * 1e12:g}ps-"
            f"{load * 1e15:g}fF-{quantity}")


POINTS = [listed(case_key(case, rising, slew, load, quantity), number, rising, slew, load, quantity)
          for number, case in enumerate(CASES) for rising in EDGES for slew, load in case["points"]
          for quantity in ("delay", "transition")]


@pytest.fixture(scope="module")
def bound():
    return arc_bound("sky130hd")


@pytest.fixture(scope="module")
def edges(sky130_kit, sky130_corner, sky130_thresholds, sky130_models, sky130_netlists):
    model = sky130_models[A21OI]
    found = {}
    for number, case in enumerate(CASES):
        arc = arc_with_side(model, case["related"], case["side"])
        cases = [(slew, load, rising) for rising in EDGES for slew, load in case["points"]]
        truth = transient.arc_edges(sky130_kit, sky130_corner, str(sky130_netlists[A21OI]), A21OI, arc,
                                    sky130_thresholds, cases)
        for (slew, load, rising), reference in zip(cases, truth):
            edge = arcs.solve_edge(model, arc, sky130_thresholds, np.array([slew]), np.array([load]), rising)
            found[number, rising, slew, load] = (dict(delay=edge.delay[0], transition=edge.transition[0]),
                                                 reference)
    return found


@pytest.mark.parametrize("number, rising, slew, load, quantity", POINTS)
def test_a21oi_stack_arc_within_bound(edges, bound, number, rising, slew, load, quantity):
    solved, reference = edges[number, rising, slew, load]
    model, truth = float(solved[quantity]), float(reference[quantity])
    assert abs(model - truth) <= bound(truth), \
        (f"{quantity}: model {model * 1e12:.3f} ps, ngspice {truth * 1e12:.3f} ps, "
         f"bound {bound(truth) * 1e12:.3f} ps")


def test_a21oi_arcs_move_their_stack_nodes(sky130_models):
    # both cases cross a series device whose other node is internal, which the model holds as a state
    model = sky130_models[A21OI]
    for case in CASES:
        arc = arc_with_side(model, case["related"], case["side"])
        network = csm.ArcModel(model, arc.related, arc.output, dict(arc.side))
        internal = network.nodes[network.driven:-1]
        assert len(internal) == 3, f"{case['related']}: states {network.nodes}"


def cell_truth(kit, corner_name, path):
    corner = kit.corner(corner_name)
    cell = netlist.parse_cell(path, A21OI)
    truth = csm.cell_states(kit, corner, {A21OI: cell}, {A21OI: path})[A21OI][0]
    return cell, truth


def test_function_finder_agrees_at_low_supply_and_both_temperatures(sky130_kit, sky130_netlists):
    path = sky130_netlists[A21OI]
    cell, cool = cell_truth(sky130_kit, "tt_025C_1v40", path)
    _, hot = cell_truth(sky130_kit, "tt_125C_1v40", path)
    assert cool == hot
    verilog = netlist.verilog_truth(sky130_kit, A21OI, cell.inputs, cell.outputs)
    assert cool == verilog
    sides = {tuple(sorted(state.items())) for _, pin, state, _ in
             csm.sensitising_states(cell.inputs, cell.outputs, cool) if pin == "B1"}
    assert sides == {(("A1", 0), ("A2", 0)), (("A1", 0), ("A2", 1)), (("A1", 1), ("A2", 0))}


def test_a21oi_operating_point_check(sky130_models):
    model = sky130_models[A21OI]
    assert len(model.op_check) == 5
    assert csm.op_check_error(model) < build.OP_CHECK_LIMIT
    # one entry 1.1% off is past the limit
    shifted = copy.deepcopy(model)
    entry = next(iter(shifted.op_check.values()))
    entry["model_a"] = entry["ngspice_a"] * (1 + 1.1 * build.OP_CHECK_LIMIT)
    assert csm.op_check_error(shifted) > build.OP_CHECK_LIMIT
