from pathlib import Path

import pytest

from flatnetdrive.netlist import NetlistError, find_stages, parse_cell, stage_segments

FIXTURES = Path(__file__).parent / "fixtures"


def segments_of(cell, stage_output=None):
    stages = find_stages(parse_cell(FIXTURES / f"{cell}.spice", cell))
    stage = next(s for s in stages if stage_output in (None, s.output))
    return {(s.network, s.outer, s.inner): s for s in stage_segments(stage)}


def fingers(segment):
    return {branch.gate: sorted(f.name for f in branch.fingers) for branch in segment.branches}


def test_nor2_splits_at_its_pull_up_stack_node():
    found = segments_of("sg13g2_nor2_2")
    assert sorted(found) == [("pull_down", "Y", "VSS"), ("pull_up", "Y", "net1"), ("pull_up", "net1", "VDD")]
    assert found["pull_up", "Y", "net1"].axes == ["B", "Y", "net1"]
    assert found["pull_up", "net1", "VDD"].axes == ["A", "net1"]
    assert found["pull_down", "Y", "VSS"].axes == ["A", "B", "Y"]


def test_multi_finger_device_between_two_stack_nodes():
    (branch,) = segments_of("sg13g2_nor2_2")["pull_up", "Y", "net1"].branches
    assert branch.floating and branch.roles == ("gate", "outer", "inner")
    assert sorted(f.name for f in branch.fingers) == ["X2", "X3"]
    # X2 drains to Y and X3 sources to it: 0.2128 + 0.2128 pF um at Y, 0.2128 + 0.3808 at net1
    assert "nf=2 outer=4.256e-13/3e-06 inner=5.936e-13/4.42e-06 floating" in branch.key


def test_parallel_pair_at_a_rail_is_one_segment():
    segment = segments_of("sg13g2_nand2_1")["pull_up", "Y", "VDD"]
    assert segment.axes == ["A", "B", "Y"]
    assert fingers(segment) == {"A": ["X3"], "B": ["X2"]}
    assert all(not b.floating and b.roles == ("gate", "outer") for b in segment.branches)


def test_nand2_splits_at_its_pull_down_stack_node():
    found = segments_of("sg13g2_nand2_1")
    assert fingers(found["pull_down", "Y", "net1"]) == {"A": ["X1"]}
    assert found["pull_down", "Y", "net1"].axes == ["A", "Y", "net1"]
    assert fingers(found["pull_down", "net1", "VSS"]) == {"B": ["X0"]}


def test_equal_branches_share_a_key():
    down = segments_of("sg13g2_nor2_2")["pull_down", "Y", "VSS"]
    keys = {b.gate: b.key for b in down.branches}
    assert keys["A"] == keys["B"]
    up = segments_of("sg13g2_nor2_2")
    assert up["pull_up", "net1", "VDD"].branches[0].key != up["pull_up", "Y", "net1"].branches[0].key


def test_inverter_is_one_segment_per_network():
    found = segments_of("sg13g2_inv_4")
    assert {k: fingers(s) for k, s in found.items()} == {
        ("pull_down", "Y", "VSS"): {"A": ["X0", "X2", "X3", "X5"]},
        ("pull_up", "Y", "VDD"): {"A": ["X1", "X4", "X6", "X7"]}}


def test_mux_data_stage_has_four_floating_branches():
    found = segments_of("sg13g2_mux2_1", "net6")
    floating = sorted((s.network, s.outer, s.inner) for s in found.values() if s.inner != s.rail)
    assert floating == [("pull_down", "net6", "net1"), ("pull_down", "net6", "net3"),
                        ("pull_up", "net6", "net4"), ("pull_up", "net6", "net5")]
    assert all(len(s.axes) == 3 for s in found.values() if s.inner != s.rail)


def write_cell(tmp_path, lines):
    path = tmp_path / "cell.spice"
    path.write_text("\n".join([".subckt cell Y A B C VDD VSS", *lines, ".ends"]) + "\n")
    return find_stages(parse_cell(path, "cell"))


def test_longer_finger_changes_the_key(tmp_path):
    base = ["X0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u", "X1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u"]
    longer = [base[0], base[1].replace("l=0.13u", "l=0.26u")]
    keys = [{s.network: s.branches[0].key for s in stage_segments(write_cell(tmp_path, lines)[0])}
            for lines in (base, longer)]
    assert keys[0]["pull_down"] == keys[1]["pull_down"]
    assert keys[0]["pull_up"] != keys[1]["pull_up"]


def test_three_gates_at_a_rail_need_four_axes(tmp_path):
    (stage,) = write_cell(tmp_path, [
        "X0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u", "X1 Y B VSS VSS sg13_lv_nmos w=0.74u l=0.13u",
        "X2 Y C VSS VSS sg13_lv_nmos w=0.74u l=0.13u", "X3 Y A n1 VDD sg13_lv_pmos w=1.12u l=0.13u",
        "X4 n1 B n2 VDD sg13_lv_pmos w=1.12u l=0.13u", "X5 n2 C VDD VDD sg13_lv_pmos w=1.12u l=0.13u"])
    with pytest.raises(NetlistError, match="4 axes"):
        stage_segments(stage)
    assert max(len(s.axes) for s in stage_segments(stage, max_axes=4)) == 4


def test_device_off_its_rail_fails(tmp_path):
    (stage,) = write_cell(tmp_path, ["X0 Y A VDD VSS sg13_lv_nmos w=0.74u l=0.13u",
                                     "X1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u"])
    with pytest.raises(NetlistError):
        stage_segments(stage)
