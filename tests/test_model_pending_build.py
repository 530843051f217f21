import pytest

from flatnetdrive import build, kits

KIT = "ihp-sg13g2"
CELL = "sg13g2_inv_4"
CORNER = "typ_1p20V_25C"
KEY = f"{KIT}:liberty:{CELL}/{CORNER}/present"
REASON = "left out for the test"


def pending_file(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text + "\n")
    return path


def run_build(path, kit_name=KIT, corner=CORNER):
    messages = []
    summary = build.build(kit_name, cells=[CELL], corners=[corner], jobs=1, pending_path=path,
                          log=messages.append)
    return summary, messages


def test_left_out_cell_builds_nothing(tmp_path, build_folder, kit):
    summary, messages = run_build(pending_file(tmp_path, f"{KEY}  {REASON}"))
    assert summary == {}, f"build returned {summary}"
    assert any("nothing to build" in message for message in messages), messages
    assert not build.liberty_path(kit, CORNER).exists()
    written = [str(path) for path in build_folder.rglob("*")] if build_folder.exists() else []
    assert written == [], f"build wrote {written}"


def test_the_row_leaves_the_cell_out():
    rows = [(KEY, REASON)]
    assert build.left_out(rows, KIT, CELL, CORNER)


@pytest.mark.parametrize("kit_name, cell, corner", [
    (KIT, CELL, "typ_1p20V_m40C"),
    (KIT, "sg13g2_buf_1", CORNER),
    ("sky130hd", CELL, CORNER),
])
def test_the_row_leaves_nothing_else_out(kit_name, cell, corner):
    rows = [(KEY, REASON)]
    assert not build.left_out(rows, kit_name, cell, corner)


@pytest.mark.parametrize("order", ["first", "last"])
def test_one_matching_row_is_enough(order):
    other = (f"{KIT}:liberty:{CELL}/typ_1p20V_m40C/present", "another corner")
    row = (KEY, REASON)
    rows = [row, other] if order == "first" else [other, row]
    assert build.left_out(rows, KIT, CELL, CORNER)


def test_row_without_reason_stops_the_build(tmp_path, build_folder):
    with pytest.raises(build.BuildError):
        run_build(pending_file(tmp_path, KEY))
    assert not build_folder.exists()


def test_missing_pending_file_stops_the_build(tmp_path, build_folder):
    with pytest.raises(FileNotFoundError):
        run_build(tmp_path / "absent")


def test_wrong_kit_stops_the_build(tmp_path, build_folder):
    with pytest.raises(kits.KitError):
        run_build(pending_file(tmp_path, f"{KEY}  {REASON}"), kit_name="nokit")


def test_wrong_corner_stops_the_build(tmp_path, build_folder):
    with pytest.raises(kits.KitError):
        run_build(pending_file(tmp_path, f"{KEY}  {REASON}"), corner="typ_1p20V_99C")
