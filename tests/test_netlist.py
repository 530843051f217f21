from pathlib import Path

import pytest

from flatnetdrive.netlist import NetlistError, find_stages, instance_nets, parse_cell

FIXTURES = Path(__file__).parent / "fixtures"


def stages_of(cell):
    parsed = parse_cell(FIXTURES / f"{cell}.spice", cell)
    return parsed, find_stages(parsed)


def test_inverter_is_one_stage():
    cell, stages = stages_of("sg13g2_inv_4")
    assert (cell.inputs, cell.outputs) == (["A"], ["Y"])
    assert [(s.inputs, s.output, s.internal, len(s.transistors)) for s in stages] == [(["A"], "Y", [], 8)]
    assert len(cell.capacitors) == 6


def test_stack_node_stays_inside_its_stage():
    _, stages = stages_of("sg13g2_nor2_2")
    assert [(s.inputs, s.output, s.internal) for s in stages] == [(["A", "B"], "Y", ["net1"])]


def test_buffer_stages_in_signal_order():
    _, stages = stages_of("sg13g2_buf_1")
    assert [(s.index, s.inputs, s.output) for s in stages] == [(0, ["A"], "net1"), (1, ["net1"], "X")]


def test_mux_has_three_stages():
    _, stages = stages_of("sg13g2_mux2_1")
    assert [s.output for s in stages] == ["sb", "net6", "X"]
    assert stages[1].inputs == ["A0", "A1", "S", "sb"]


def test_missing_subcircuit_fails():
    with pytest.raises(NetlistError):
        parse_cell(FIXTURES / "sg13g2_inv_4.spice", "nokit_inv_1")


def test_garbled_capacitor_fails(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt cell Y A VDD VSS\nX0 Y A VSS VSS nmos w=1u\nC0 Y VSS many\n.ends\n")
    with pytest.raises(NetlistError):
        parse_cell(path, "cell")


def test_stage_driving_nothing_fails(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt cell Y A VDD VSS\nX0 Y A VSS VSS nmos w=1u\nX1 n1 A VSS VSS nmos w=1u\n.ends\n")
    with pytest.raises(NetlistError):
        find_stages(parse_cell(path, "cell"))


def test_instance_nets():
    cell, _ = stages_of("sg13g2_nor2_2")
    assert instance_nets(cell, "k0", {"B": 1}, {"A": "k0_in"}) == ["k0_Y", "k0_in", "vhi", "k0_vdd", "0"]
    assert instance_nets(cell, "k1", {"A": 0, "B": 0}) == ["k1_Y", "0", "0", "k1_vdd", "0"]
