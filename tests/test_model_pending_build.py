import json
import tomllib

import pytest

from flatnetdrive import build, cli, csm, kits

KIT = "ihp-sg13g2"
CELL = "sg13g2_inv_4"
OTHER = "sg13g2_buf_1"
CORNER = "typ_1p20V_25C"
KEY = f"{KIT}:liberty:{CELL}/{CORNER}/present"
REASON = "left out for the test"


def pending_file(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text + "\n")
    return path


def run_build(path, kit_name=KIT, corner=CORNER, cells=(CELL,), write=()):
    messages = []
    summary = build.build(kit_name, cells=list(cells), corners=[corner], jobs=1, pending_path=path,
                          log=messages.append, write=list(write))
    return summary, messages


def library_cells(kit, corner=CORNER):
    text = build.liberty_path(kit, corner).read_text()
    return [line.split("(")[1].split(")")[0] for line in text.splitlines() if line.strip().startswith("cell (")]


@pytest.fixture(scope="module")
def left_out_build(tmp_path_factory):
    """inv_4 and buf_1 built together under a row that leaves inv_4 out, and what the build left."""
    folder = tmp_path_factory.mktemp("left_out")
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("FLATNETDRIVE_BUILD", str(folder / "build"))
        summary, messages = run_build(pending_file(folder, f"{KEY}  {REASON}"), cells=(CELL, OTHER))
        kit = kits.load_kit(KIT)
        report = json.loads((build.build_root() / "reports" / f"build_{KIT}.json").read_text())
        return dict(folder=folder, summary=summary, messages=messages, report=report,
                    written=library_cells(kit), models={cell: build.model_path(KIT, CORNER, cell)
                                                        for cell in (CELL, OTHER)})


def test_left_out_cell_is_characterised_and_not_written(left_out_build):
    path = left_out_build["models"][CELL]
    assert path.exists(), f"{path} was not saved"
    model = csm.CellModel.load(path)
    assert model.cell == CELL and model.corner == CORNER
    assert CELL not in left_out_build["written"]
    assert OTHER in left_out_build["written"]
    assert left_out_build["models"][OTHER].exists()


def test_report_and_log_name_characterised_and_written_cells(left_out_build):
    report = left_out_build["report"]
    assert report["characterised"] == {CORNER: [CELL, OTHER]}
    assert report["written"] == {CORNER: [OTHER]}
    assert report["left_out"] == {CORNER: {CELL: dict(key=KEY, reason=REASON)}}
    log = "\n".join(left_out_build["messages"])
    assert f"characterised {KIT} {CORNER} in" in log and f"{CELL}, {OTHER}" in log
    assert "Liberty in" in log and f"left out: {CELL} by {KEY}" in log


def test_write_option_writes_a_left_out_cell(left_out_build, monkeypatch, kit):
    # the same folder, so the sessions come from the run cache
    folder = left_out_build["folder"]
    monkeypatch.setenv("FLATNETDRIVE_BUILD", str(folder / "build"))
    summary, _ = run_build(pending_file(folder, f"{KEY}  {REASON}"), cells=(CELL, OTHER), write=[CELL])
    assert sorted(library_cells(kit)) == sorted([CELL, OTHER])
    assert summary["written"] == {CORNER: [CELL, OTHER]}
    assert summary["left_out"] == {CORNER: {}}
    assert summary["forced"] == [CELL]


def test_corner_left_out_whole_is_characterised_without_liberty(tmp_path, build_folder, kit):
    stale = build.liberty_path(kit, CORNER)
    stale.parent.mkdir(parents=True)
    stale.write_text("library (stale) {}\n")
    summary, messages = run_build(pending_file(tmp_path, f"{KIT}:liberty:{CORNER}/present  {REASON}"))
    assert csm.CellModel.load(build.model_path(KIT, CORNER, CELL)).cell == CELL
    assert not stale.exists(), "the stale Liberty of an earlier build was kept"
    assert summary["written"] == {CORNER: []}
    assert any(f"wrote no {KIT} {CORNER} Liberty" in message for message in messages), messages


@pytest.mark.parametrize("argument", ["sg13g2_nocell", "sky130_fd_sc_hd__a21oi_2"])
def test_write_option_refuses_an_unknown_cell(build_folder, capsys, argument):
    assert cli.main(["build", "--kit", KIT, "--corner", CORNER, "--write", argument]) == 2
    assert f"{argument} not in the {KIT} cell list" in capsys.readouterr().err
    assert not build_folder.exists()


def test_write_option_refuses_a_cell_outside_the_build(tmp_path, build_folder):
    with pytest.raises(build.BuildError, match=f"{OTHER} cannot be written without being built"):
        run_build(pending_file(tmp_path, f"{KEY}  {REASON}"), write=[OTHER])
    assert not build_folder.exists()


@pytest.mark.parametrize("config, cell", [
    ("sky130hd.toml", "sky130_fd_sc_hd__a21oi_2"),
    ("ihp-sg13g2.toml", "sg13g2_mux2_1"),
])
def test_fault_build_writes_the_cell_it_touches(config, cell):
    with open(kits.ROOT / "signoff" / config, "rb") as handle:
        faults = tomllib.load(handle)["fault"]
    assert faults, f"{config} has no fault"
    for fault in faults:
        words = fault["build"].split()
        written = [words[number + 1] for number, word in enumerate(words) if word == "--write"]
        assert written == [cell], f"{fault['name']}: {fault['build']}"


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


@pytest.mark.parametrize("order", ["row-first", "row-last"])
def test_log_groups_left_out_cells_by_row(order):
    corner_row = (f"{KIT}:liberty:{CORNER}/present", REASON)
    cell_row = (KEY, REASON)
    rows = {CELL: cell_row, OTHER: corner_row, "sg13g2_nand2_1": corner_row}
    if order == "row-last":
        rows = dict(reversed(rows.items()))
    text = build.left_out_text(rows)
    assert f"{CELL} by {KEY}" in text
    assert f"{OTHER}, sg13g2_nand2_1 by {corner_row[0]}" in text or \
        f"sg13g2_nand2_1, {OTHER} by {corner_row[0]}" in text
    assert text.count(corner_row[0]) == 1
    assert text.count(";") == 1
