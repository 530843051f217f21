import importlib.util
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from flatnetdrive import build as build_module
from flatnetdrive import kits

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "disable.py"
FIXTURE = ROOT / "tests" / "cases" / "ebufn_disable.lib"

spec = importlib.util.spec_from_file_location("disable_bench", SCRIPT)
disable = importlib.util.module_from_spec(spec)
spec.loader.exec_module(disable)

SHARE, FLOOR = 0.05, 2e-12
MODEL = {"0_to_z": 81.16666666666667e-12, "1_to_z": 31e-12}
LOG = """\
slew = 1.0000000000e-10
load = 1.2500000000e-14
input_pct = 5.0000000000e+01
slew_low_pct = 2.0000000000e+01
slew_high_pct = 8.0000000000e+01
slew_derate = 1.0000000000e+00
held_0_to_z = 8.0000000000e-11
held_1_to_z = 3.6000000000e-11
pull_0_to_z = 9.0000000000e-11
pull_1_to_z = 2.0000000000e-11
"""


def fixture_tables(text=None):
    library = disable.parse_liberty(text or FIXTURE.read_text(), "fixture")
    return disable.disable_tables(library)


def test_interpolates_in_the_last_interval():
    rise, fall = fixture_tables()
    # slew a third of the way from 0.05 to 0.2 ns, load half way from 0.005 to 0.02 pF
    expected = (0.072 + 0.075) / 3 + (0.094 + 0.099) / 6
    assert rise.at(0.1, 0.0125) == pytest.approx(expected, rel=1e-12)
    assert rise.at(0.05, 0.005) == pytest.approx(0.072, rel=1e-12)
    assert rise.at(0.2, 0.02) == pytest.approx(0.099, rel=1e-12)
    assert fall.at(0.1, 0.0125) == pytest.approx(0.026 + 0.015 / 3, rel=1e-12)


def test_refuses_to_extrapolate():
    rise, _ = fixture_tables()
    with pytest.raises(disable.BenchError, match="slew .* outside"):
        rise.at(0.25, 0.01)
    with pytest.raises(disable.BenchError, match="load .* outside"):
        rise.at(0.1, 0.0005)


@pytest.mark.parametrize("model, truth, above", [
    (105.1e-12, 100e-12, True),
    (104.9e-12, 100e-12, False),
    (22.02e-12, 20e-12, True),
    (21.98e-12, 20e-12, False),
    (-5.02e-12, -3e-12, True),
    (-4.98e-12, -3e-12, False),
])
def test_ratio_near_one(model, truth, above):
    value = disable.ratio(model, truth, SHARE, FLOOR)
    assert value == pytest.approx(1.0, abs=0.025)
    assert (value > 1) is above


def test_worst_of_two_edges():
    larger = (106e-12, 100e-12)  # 1.2
    smaller = (31e-12, 28e-12)  # 1.5
    assert disable.worst([larger, smaller], SHARE, FLOOR) == pytest.approx(1.5)
    assert disable.worst([smaller, larger], SHARE, FLOOR) == pytest.approx(1.5)
    smaller = (29e-12, 28e-12)  # 0.5
    assert disable.worst([larger, smaller], SHARE, FLOOR) == pytest.approx(1.2)
    assert disable.worst([smaller, larger], SHARE, FLOOR) == pytest.approx(1.2)


def test_missing_liberty(tmp_path):
    with pytest.raises(disable.BenchError, match="Liberty not found"):
        disable.read_liberty(tmp_path / "absent.lib")


def test_missing_group():
    text = FIXTURE.read_text().replace("three_state_disable", "three_state_enable")
    with pytest.raises(disable.BenchError, match="0 three_state_disable groups"):
        fixture_tables(text)


def test_missing_table():
    text = FIXTURE.read_text().replace("cell_fall (delay_3x3)", "fall_power (delay_3x3)")
    with pytest.raises(disable.BenchError, match="0 cell_fall tables"):
        fixture_tables(text)


@pytest.mark.parametrize("old, new", [
    ('"0.070, 0.072, 0.075"', '"0.070, 0.0x72, 0.075"'),
    ('"0.070, 0.072, 0.075"', '"0.070, 0.072"'),
    ('index_2 ("0.001, 0.005, 0.02")', 'index_2 ("0.001, 0.02, 0.005")'),
    ('"0.090, 0.094, 0.099" \\', '"0.090, 0.094, nan" \\'),
])
def test_garbled_table(old, new):
    text = FIXTURE.read_text()
    assert old in text
    with pytest.raises(disable.BenchError):
        fixture_tables(text.replace(old, new, 1))


def printed_figures(tmp_path, corner="tt_025C_1v80", liberty=None, log=LOG):
    """The bench's printed lines at a corner, from a deck log and a Liberty file under a build folder."""
    (tmp_path / "run.log").write_text(log)
    if liberty is not None:
        path = tmp_path / "build" / "lib" / "sky130hd" / f"flatnetdrive_sky130hd_{corner}.lib"
        path.parent.mkdir(parents=True)
        path.write_text(liberty)
    figures = disable.read_figures(tmp_path / "run.log", disable.SETTINGS + disable.DELAYS)
    return dict(line.split(" = ") for line in disable.report(figures, corner))


@pytest.fixture
def build(tmp_path, monkeypatch):
    monkeypatch.setenv("FLATNETDRIVE_BUILD", str(tmp_path / "build"))


def test_deck_runs_at_the_project_gmin(tmp_path):
    kit = kits.load_kit("sky130hd")
    text = disable.deck_text(kit, kit.corner("tt_025C_1v80"), tmp_path / "cell.spice")
    options = [line for line in text.splitlines() if line.lower().startswith(".option")]
    assert options == [kit.options()]
    found = re.findall(r"(?i)\bgmin\s*=\s*(\S+)", text)
    assert len(found) == 1 and float(found[0]) == kit.gmin


def test_deck_keeps_its_title_first(tmp_path):
    kit = kits.load_kit("sky130hd")
    corner = kit.corner("tt_025C_1v80")
    lines = disable.deck_text(kit, corner, tmp_path / "cell.spice").splitlines()
    assert lines[0] == (ROOT / "benches" / "disable.sp").read_text().splitlines()[0]
    assert f".param vdd={corner.vdd:g}" in lines
    assert f".include {tmp_path / 'cell.spice'}" in lines


def test_prints_the_held_ratio_and_no_pull_ratio(tmp_path, build):
    figures = printed_figures(tmp_path, liberty=FIXTURE.read_text())
    assert float(figures["model_0_to_z_ps"]) == pytest.approx(81.1667, abs=1e-3)
    assert float(figures["model_1_to_z_ps"]) == pytest.approx(31.0, abs=1e-3)
    assert float(figures["pull_0_to_z_ps"]) == pytest.approx(90.0)
    assert float(figures["pull_1_to_z_ps"]) == pytest.approx(20.0)
    # 0 to Z: 1.1667 / 4, 1 to Z: 5 / 2
    assert float(figures["held_ratio"]) == pytest.approx(2.5, abs=1e-3)
    assert not any("pull" in name and "ratio" in name for name in figures)


def pending_reason(key):
    rows = dict(build_module.read_pending(ROOT / "signoff" / "pending"))
    assert key in rows, f"signoff/pending has no row {key}"
    return rows[key]


@pytest.mark.parametrize("corner", ["ss_100C_1v60", "ss_n40C_1v40"])
def test_left_out_corner_prints_ngspice_alone(tmp_path, build, corner, capsys):
    figures = printed_figures(tmp_path, corner)
    assert sorted(figures) == sorted(f"{name}_ps" for name in disable.DELAYS)
    assert float(figures["held_1_to_z_ps"]) == pytest.approx(36.0)
    key = f"sky130hd:liberty:{corner}/present"
    message = capsys.readouterr().err
    assert f"out at {corner}" in message
    assert f"({key}: {pending_reason(key)})" in message


def test_written_corner_without_liberty_fails(tmp_path, build):
    with pytest.raises(disable.BenchError, match="Liberty not found"):
        printed_figures(tmp_path)


def test_written_corner_without_the_cell_fails(tmp_path, build):
    liberty = FIXTURE.read_text().replace("cell (sky130_fd_sc_hd__ebufn_4)", "cell (sky130_fd_sc_hd__ebufn_2)")
    with pytest.raises(disable.BenchError, match="0 cells named sky130_fd_sc_hd__ebufn_4"):
        printed_figures(tmp_path, liberty=liberty)


@pytest.mark.parametrize("corner", ["tt_025C_1v80", "ss_100C_1v60"])
@pytest.mark.parametrize("old, new, message", [
    ("pull_1_to_z = 2.0000000000e-11\n", "", "lacks pull_1_to_z"),
    ("held_0_to_z = 8.0000000000e-11", "held_0_to_z = nan", "not a finite number"),
])
def test_missing_or_garbled_figure_fails(tmp_path, build, corner, old, new, message):
    assert old in LOG
    with pytest.raises(disable.BenchError, match=message):
        printed_figures(tmp_path, corner, liberty=FIXTURE.read_text(), log=LOG.replace(old, new))


def test_other_thresholds_fail(tmp_path, build):
    liberty = FIXTURE.read_text().replace("slew_lower_threshold_pct_rise : 20", "slew_lower_threshold_pct_rise : 10")
    with pytest.raises(disable.BenchError, match="slew_lower_threshold_pct_rise is 10"):
        printed_figures(tmp_path, liberty=liberty)


def held_log(ratios):
    """A deck log whose held delays miss the fixture's model by these ratios of the bound."""
    log = LOG
    for edge, value in ratios.items():
        # 0 to Z is bound by 5% of the truth, 1 to Z by the 2 ps floor
        truth = MODEL[edge] / (1 + SHARE * value) if edge == "0_to_z" else MODEL[edge] - FLOOR * value
        log = re.sub(rf"held_{edge} = \S+", f"held_{edge} = {truth:.12e}", log)
    return log


@pytest.mark.parametrize("edge, other", [("0_to_z", "1_to_z"), ("1_to_z", "0_to_z")])
@pytest.mark.parametrize("value, past", [(1.00001, True), (0.99999, False)])
def test_held_ratio_at_the_bound(tmp_path, build, edge, other, value, past):
    figures = printed_figures(tmp_path, liberty=FIXTURE.read_text(), log=held_log({edge: value, other: 0.5}))
    assert float(figures["held_ratio"]) == pytest.approx(value, abs=1e-4)
    assert (float(figures["held_ratio"]) > 1) is past


def test_script_refuses_an_unknown_corner(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_CORNER="ff_n40C_1v95")
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert "no corner 'ff_n40C_1v95'" in result.stderr


def test_script_runs_ngspice_alone_at_a_left_out_corner(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_CORNER="ss_n40C_1v40")
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=env, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert sorted(figures) == sorted(f"{name}_ps" for name in disable.DELAYS)
    assert all(float(value) > 0 for value in figures.values())
    assert "leaves sky130_fd_sc_hd__ebufn_4 out at ss_n40C_1v40" in result.stderr
    key = "sky130hd:liberty:ss_n40C_1v40/present"
    assert f"({key}: {pending_reason(key)})" in result.stderr
    assert kits.load_kit("sky130hd").options() in (tmp_path / "disable.sp").read_text().splitlines()


def test_spec_row_names_the_written_corners():
    with open(ROOT / "signoff" / "sky130hd.toml", "rb") as handle:
        rows = {row["name"]: row for row in tomllib.load(handle)["spec"]}
    kit = kits.load_kit("sky130hd")
    assert rows["disable"]["corners"] == [corner.name for corner in kit.corners if disable.written(corner.name)]
    assert "disable_pull" not in rows
