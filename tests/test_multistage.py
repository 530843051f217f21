import itertools
from pathlib import Path

import numpy as np
import pytest

from flatnetdrive import csm, solver
from flatnetdrive.netlist import find_stages, parse_cell

FIXTURES = Path(__file__).parent / "fixtures"
VDD = 1.2


def stages_of(name):
    cell = parse_cell(FIXTURES / f"{name}.spice", name)
    return cell, find_stages(cell)


def records(stages):
    return [dict(inputs=s.inputs, output=s.output, internal=s.internal, segments=[]) for s in stages]


class Stub:
    """The parts of a cell model that the node list reads, without tables."""

    def __init__(self, stages):
        self.vdd = VDD
        self.stages = records(stages)
        self.tables = {}
        self.wiring = []


def mux_truth(inputs):
    truth = {}
    for vector in itertools.product((0, 1), repeat=len(inputs)):
        level = dict(zip(inputs, vector))
        truth[vector] = (level["A1"] if level["S"] else level["A0"],)
    return truth


def test_buffer_path_runs_from_input_to_output():
    _, stages = stages_of("sg13g2_buf_1")
    cone = solver.stage_cone(records(stages), "A", "X")
    assert [stage["output"] for stage in cone] == ["net1", "X"]


def test_buffer_arc_has_both_stage_outputs_as_states():
    _, stages = stages_of("sg13g2_buf_1")
    network = solver.ArcModel(Stub(stages), "A", "X", {})
    assert network.nodes == ["A", "net1", "X"]
    assert network.driven == 1


@pytest.mark.parametrize("level, expected", [(1, [0.0, VDD]), (0, [VDD, 0.0])])
def test_states_start_at_alternating_levels(level, expected):
    _, stages = stages_of("sg13g2_buf_1")
    network = solver.ArcModel(Stub(stages), "A", "X", {})
    assert np.allclose(network.guess(level), expected)


def test_path_from_a_pin_that_drives_nothing_on_it_is_refused():
    _, stages = stages_of("sg13g2_buf_1")
    with pytest.raises(solver.SolverError):
        solver.stage_cone(records(stages), "B", "X")


def test_path_to_an_undriven_net_is_refused():
    _, stages = stages_of("sg13g2_buf_1")
    with pytest.raises(solver.SolverError):
        solver.stage_cone(records(stages), "A", "Y")


def test_buffer_plan_sweeps_each_stage_from_the_one_before():
    cell, stages = stages_of("sg13g2_buf_1")
    truth = {(0,): (0,), (1,): (1,)}
    ((path, pin, side),) = csm.arc_plan(cell.name, stages, cell.inputs, cell.outputs, truth)
    assert pin == "A" and side == {}
    swept = [(stage.output, net, held, feeders)
             for stage, net, held, feeders in csm.path_summaries(path, pin, side, stages)]
    assert swept == [("net1", "A", {}, []), ("X", "net1", {}, [])]


def mux_plan():
    cell, stages = stages_of("sg13g2_mux2_1")
    plan = csm.arc_plan(cell.name, stages, cell.inputs, cell.outputs, mux_truth(cell.inputs))
    return stages, {(pin, tuple(sorted(side.items()))): path for path, pin, side in plan}


def test_select_arc_takes_the_select_inverter_and_the_data_stage():
    _, plan = mux_plan()
    assert len(plan) == 6
    for (pin, side), path in plan.items():
        expected = ["sb", "net6", "X"] if pin == "S" else ["net6", "X"]
        assert [stage.output for stage in path] == expected, (pin, side)


def test_select_summary_sweeps_the_data_stage_through_its_inverter():
    stages, plan = mux_plan()
    path = plan["S", (("A0", 1), ("A1", 0))]
    found = [(stage.output, net, held, [f.output for f in feeders])
             for stage, net, held, feeders in csm.path_summaries(path, "S", {"A0": 1, "A1": 0}, stages)]
    assert found == [("sb", "S", {}, []), ("net6", "S", {"A0": 1, "A1": 0}, ["sb"]), ("X", "net6", {}, [])]


def test_data_summary_holds_sb_through_the_select_inverter():
    stages, plan = mux_plan()
    path = plan["A0", (("A1", 1), ("S", 0))]
    found = [(stage.output, net, held, [f.output for f in feeders])
             for stage, net, held, feeders in csm.path_summaries(path, "A0", {"A1": 1, "S": 0}, stages)]
    assert found == [("net6", "A0", {"A1": 1, "S": 0}, ["sb"]), ("X", "net6", {}, [])]


class HeldStub(Stub):
    def __init__(self, stages, cell):
        super().__init__(stages)
        self.cell = cell.name
        self.inputs = cell.inputs
        # sb is low with S high, whatever A0 and A1
        self.node_voltages = {v: {"sb": 0.0 if dict(zip(cell.inputs, v))["S"] else VDD}
                              for v in itertools.product((0, 1), repeat=len(cell.inputs))}


def test_select_arc_integrates_sb_as_a_state():
    cell, stages = stages_of("sg13g2_mux2_1")
    network = solver.ArcModel(HeldStub(stages, cell), "S", "X", {"A0": 1, "A1": 0})
    assert network.nodes == ["S", "A0", "A1", "sb", "net1", "net3", "net4", "net5", "net6", "X"]
    assert network.driven == 3
    # sb is two stages from X, net6 one
    assert list(network.parity) == [2, 1, 1, 1, 1, 1, 0]


@pytest.mark.parametrize("select", [0, 1])
def test_data_arc_solves_sb_with_the_select_inverter(select):
    cell, stages = stages_of("sg13g2_mux2_1")
    related = "A1" if select else "A0"
    other = "A0" if select else "A1"
    network = solver.ArcModel(HeldStub(stages, cell), related, "X", {other: 1, "S": select})
    assert network.nodes[:network.driven] == [related, "S", other]
    assert np.allclose(network.levels, [select * VDD, VDD])
    assert network.nodes[network.driven:] == ["sb", "net1", "net3", "net4", "net5", "net6", "X"]


def test_data_arc_without_the_select_level_is_refused():
    cell, stages = stages_of("sg13g2_mux2_1")
    with pytest.raises(solver.SolverError, match="no level for side input S"):
        solver.ArcModel(HeldStub(stages, cell), "A0", "X", {"A1": 1})
