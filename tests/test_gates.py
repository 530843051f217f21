import pytest

from flatnetdrive import cli
from flatnetdrive.build import BuildError, accuracy_gates, gated_specs


def rows(*keys):
    return [(key, "reason") for key in keys]


@pytest.mark.parametrize("key", [
    "ihp-sg13g2:arcs:sg13g2_inv_4/typ_1p20V_25C/delay/A-Y/rise",
    "ihp-sg13g2:reference:typ_1p20V_25C",
    "ihp-sg13g2:goals:kit_median_error_typ_1p20V_25C_extracted_pct",
    "ihp-sg13g2:spec:driver_wire",
    "ihp-sg13g2:spec:driver_wire/schematic",
])
def test_gate_rows_are_found(key):
    assert accuracy_gates(rows(key), gated_specs=["driver_wire"]) == [key]


@pytest.mark.parametrize("key", [
    "ihp-sg13g2:liberty:sg13g2_nor2_2/*/present",
    "ihp-sg13g2:spec:driver_wire_stretch",
    "ihp-sg13g2:goals:core_area",
    "flatnetdrive:bench:driver-wire",
    "flatnetdrive:miss:near-sink",
])
def test_other_rows_pass(key):
    assert accuracy_gates(rows(key), gated_specs=["driver_wire"]) == []


LEAKAGE = "sky130hd:arcs:sky130_fd_sc_hd__inv_1/tt_n40C_1v80/leakage/!A"


def test_tool_row_of_one_leakage_state_passes():
    assert accuracy_gates([(LEAKAGE, "tool: signoff reads its gmin floor")]) == []


@pytest.mark.parametrize("key, reason", [
    (LEAKAGE, "misses by a factor of 3"),
    (LEAKAGE, "signoff reads its gmin floor (tool: ...)"),
    ("sky130hd:arcs:sky130_fd_sc_hd__inv_1/tt_n40C_1v80/delay/A-Y/rise", "tool: signoff is wrong"),
    ("sky130hd:arcs:sky130_fd_sc_hd__inv_1/tt_n40C_1v80/leakage/*", "tool: signoff reads its gmin floor"),
    ("sky130hd:arcs:*/tt_n40C_1v80/leakage/!A", "tool: signoff reads its gmin floor"),
    ("sky130hd:arcs:sky130_fd_sc_hd__inv_1/leakage", "tool: signoff reads its gmin floor"),
    ("sky130hd:reference:sky130_fd_sc_hd__inv_1/tt_n40C_1v80/leakage/!A", "tool: signoff is wrong"),
], ids=["no-tool", "tool-not-first", "delay", "wildcard-state", "wildcard-cell", "short", "reference"])
def test_other_arcs_rows_stay_gates(key, reason):
    assert accuracy_gates([(key, reason)]) == [key]


def test_gates_in_either_order():
    keys = ["ihp-sg13g2:liberty:sg13g2_nor2_2/*/present", "ihp-sg13g2:arcs:sg13g2_inv_4"]
    assert accuracy_gates(rows(*keys)) == [keys[1]]
    assert accuracy_gates(rows(*reversed(keys))) == [keys[1]]


def test_key_without_check_fails():
    with pytest.raises(BuildError):
        accuracy_gates(rows("flatnetdrive"))


def test_gated_specs_skip_stretch_rows(tmp_path):
    config = tmp_path / "nokit.toml"
    config.write_text('[[spec]]\nname = "driver_wire"\nfigure = "a.b"\nmax = 1\n'
                      '[[spec]]\nname = "per_cell"\nfigure = "a.c"\nmax = 1\nstretch = true\n')
    assert gated_specs([config]) == ["driver_wire"]


def test_gated_specs_garbled_config_fails(tmp_path):
    config = tmp_path / "nokit.toml"
    config.write_text("[[spec]\nname = \n")
    with pytest.raises(ValueError):
        gated_specs([config])


def test_pending_command(tmp_path, capsys):
    good = tmp_path / "good"
    good.write_text("flatnetdrive:vmin  the lowest supply is not reported yet\n")
    assert cli.main(["pending", "--file", str(good)]) == 0
    assert "flatnetdrive:vmin" in capsys.readouterr().out

    gate = tmp_path / "gate"
    gate.write_text("ihp-sg13g2:arcs:sg13g2_inv_4  misses\n")
    assert cli.main(["pending", "--file", str(gate)]) == 1

    garbled = tmp_path / "garbled"
    garbled.write_text("ihp-sg13g2:arcs:sg13g2_inv_4\n")
    assert cli.main(["pending", "--file", str(garbled)]) == 2
    assert cli.main(["pending", "--file", str(tmp_path / "missing")]) == 2
