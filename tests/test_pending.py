import pytest

from flatnetdrive import cli
from flatnetdrive.build import BuildError, accuracy_gates, left_out, read_pending

KIT = "ihp-sg13g2"
CELL = "sg13g2_nand2_1"
OTHER_CELL = "sg13g2_inv_4"
CORNER = "typ_1p20V_25C"
OTHER_CORNER = "typ_1p20V_m40C"


def rows(*keys):
    return [(key, "reason") for key in keys]


def test_read_pending(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# left out\n\n"
                    f"{KIT}:liberty:{CELL}/*/present  not characterised yet: multi-stage cell\n"
                    "flatnetdrive:vmin the lowest supply is not reported yet\n")
    assert read_pending(path) == [
        (f"{KIT}:liberty:{CELL}/*/present", "not characterised yet: multi-stage cell"),
        ("flatnetdrive:vmin", "the lowest supply is not reported yet"),
    ]


@pytest.mark.parametrize("line", [
    f"{KIT}:liberty:{CELL}/*/present",
    f"{KIT}:liberty:{CELL}/*/present   ",
    "no-colon-key a reason",
])
def test_read_pending_bad_row(tmp_path, line):
    path = tmp_path / "pending"
    path.write_text(f"flatnetdrive:vmin a reason\n{line}\n")
    with pytest.raises(BuildError, match="pending:2:"):
        read_pending(path)


def test_read_pending_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_pending(tmp_path / "pending")


@pytest.mark.parametrize("key, out, kept", [
    (f"{KIT}:liberty:{CELL}/*/present",
     [(CELL, CORNER), (CELL, OTHER_CORNER)], [(OTHER_CELL, CORNER)]),
    (f"{KIT}:liberty:{CELL}/{CORNER}/present",
     [(CELL, CORNER)], [(CELL, OTHER_CORNER)]),
    (f"{KIT}:liberty:*/typ_*_m40C/present",
     [(CELL, OTHER_CORNER), (OTHER_CELL, OTHER_CORNER)], [(CELL, CORNER)]),
    (f"{KIT}:liberty:{CORNER}/present",
     [(CELL, CORNER), (OTHER_CELL, CORNER)], [(CELL, OTHER_CORNER)]),
], ids=["cell", "cell_at_one_corner", "wildcard_corner", "whole_corner"])
def test_rows_leave_out(key, out, kept):
    pending = rows(key)
    for cell, corner in out:
        assert left_out(pending, KIT, cell, corner), (cell, corner)
    for cell, corner in kept:
        assert not left_out(pending, KIT, cell, corner), (cell, corner)


def test_whole_kit_row():
    pending = rows(f"{KIT}:liberty:*/present")
    assert left_out(pending, KIT, CELL, CORNER)
    assert not left_out(pending, "sky130hd", CELL, CORNER)


def test_row_of_another_kit():
    pending = rows(f"nokit:liberty:{CELL}/*/present", f"nokit:liberty:{CORNER}/present")
    assert not left_out(pending, KIT, CELL, CORNER)


@pytest.mark.parametrize("key", [
    f"{KIT}:models:{CELL}/*/present",
    f"{KIT}:liberty-check:{CELL}/*/present",
    "flatnetdrive:vmin",
    f"{KIT}:liberty",
])
def test_row_of_another_check(key):
    assert not left_out(rows(key), KIT, CELL, CORNER)


# the matching row may come first or last
def test_any_row_matches():
    matching = f"{KIT}:liberty:{CELL}/*/present"
    other = f"{KIT}:liberty:{OTHER_CELL}/*/present"
    assert left_out(rows(matching, other), KIT, CELL, CORNER)
    assert left_out(rows(other, matching), KIT, CELL, CORNER)


def test_tool_row_still_leaves_the_corner_out():
    # signoff may ask to remove such a row, and its reason then starts with tool:
    pending = [(f"{KIT}:liberty:{CORNER}/present", "tool: signoff passes a corner without lib")]
    assert left_out(pending, KIT, CELL, CORNER)
    assert not left_out(pending, KIT, CELL, OTHER_CORNER)


# output-capacitance misses
FIGURE = ("flatnetdrive outcap at 10 MHz: 0.738 fF against the single-stage bound of 0.0826 fF "
          "with A1 = A2 = 1, B1 = 0 and Y at 1.62 V (8.93 times the bound)")
PRESENT = "sky130hd:liberty:sky130_fd_sc_hd__a21oi_2/tt_025C_1v80/present"


def pending_command(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text + "\n")
    return cli.main(["pending", "--file", str(path)])


@pytest.mark.parametrize("row", [
    f"flatnetdrive:miss:output-cap-single-stage  {FIGURE}",
    "flatnetdrive:miss:output-cap-driver-on  0.456 fF against 0.191 fF",
    "flatnetdrive:miss:outcap  0.456 fF against 0.191 fF",
    "flatnetdrive:outcap:sky130_fd_sc_hd__a21oi_2  0.738 fF against 0.0826 fF",
    "flatnetdrive:miss:Output-Capacitance  0.738 fF against 0.0826 fF",
    f"flatnetdrive:miss:a21oi-stack-node  {FIGURE}",
], ids=["output-cap", "driver-on", "outcap", "outcap-check", "capitals", "reason-only"])
def test_pending_command_fails_on_an_outcap_miss(tmp_path, capsys, row):
    assert pending_command(tmp_path, f"flatnetdrive:vmin  not reported yet\n{row}") == 1
    assert row.split()[0] in capsys.readouterr().err


def test_pending_command_passes_the_figure_under_a_present_row(tmp_path, capsys):
    assert pending_command(tmp_path, f"{PRESENT}  {FIGURE}") == 0
    assert PRESENT in capsys.readouterr().out


@pytest.mark.parametrize("row", [
    "flatnetdrive:miss:outca  a key short of the name",
    "flatnetdrive:miss:budget-outcap  the name past the start of the key",
    "flatnetdrive:miss:charge-ramp-order  flatnetdrive outca names no command",
    f"sky130hd:outcap:sky130_fd_sc_hd__a21oi_2/tt_025C_1v80  {FIGURE}",
], ids=["short-name", "name-inside", "short-command", "kit-key"])
def test_pending_command_passes_rows_short_of_an_outcap_miss(tmp_path, row):
    assert pending_command(tmp_path, row) == 0


@pytest.mark.parametrize("order", ["miss-first", "miss-last"])
def test_outcap_miss_is_found_in_either_order(order):
    miss = ("flatnetdrive:miss:output-cap-single-stage", FIGURE)
    present = (PRESENT, FIGURE)
    found = accuracy_gates([miss, present] if order == "miss-first" else [present, miss])
    assert found == [miss[0]]


@pytest.mark.parametrize("text", [
    "flatnetdrive:miss:output-cap-single-stage",
    "flatnetdrive:miss:output-cap-single-stage   ",
    f"flatnetdrive {FIGURE}",
    "flatnetdrive",
], ids=["no-reason", "blank-reason", "no-check", "key-alone"])
def test_pending_command_fails_on_a_garbled_row(tmp_path, capsys, text):
    assert pending_command(tmp_path, f"{PRESENT}  {FIGURE}\n{text}") == 2
    assert "pending:2:" in capsys.readouterr().err
