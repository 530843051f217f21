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
    chain = solver.stage_chain(records(stages), "A", "X")
    assert [stage["output"] for stage in chain] == ["net1", "X"]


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
        solver.stage_chain(records(stages), "B", "X")


def test_path_to_an_undriven_net_is_refused():
    _, stages = stages_of("sg13g2_buf_1")
    with pytest.raises(solver.SolverError):
        solver.stage_chain(records(stages), "A", "Y")


def test_buffer_plan_sweeps_each_stage_from_the_one_before():
    cell, stages = stages_of("sg13g2_buf_1")
    truth = {(0,): (0,), (1,): (1,)}
    ((path, pin, side),) = csm.arc_plan(cell.name, stages, cell.inputs, cell.outputs, truth)
    assert pin == "A" and side == {}
    swept = [(stage.output, input_net, held) for stage, input_net, held in csm.path_summaries(path, pin, side)]
    assert swept == [("net1", "A", {}), ("X", "net1", {})]


def test_side_input_from_a_stage_off_the_path_is_refused():
    # the mux's output stage takes sb, which the select inverter drives
    cell, stages = stages_of("sg13g2_mux2_1")
    with pytest.raises(csm.ModelError, match="sb"):
        csm.arc_plan(cell.name, stages, cell.inputs, cell.outputs, mux_truth(cell.inputs))
