import pytest

from flatnetdrive.build import BuildError, left_out, read_pending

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
