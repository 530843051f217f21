import os
import subprocess
import tomllib
from pathlib import Path

import numpy as np
import pytest

from flatnetdrive import arcs, csm, kits, netlist, ngspice

KIT = "ihp-sg13g2"
CELL = "sg13g2_inv_4"
CORNER = "typ_1p20V_25C"


@pytest.fixture
def build_folder(tmp_path, monkeypatch):
    folder = tmp_path / "build"
    monkeypatch.setenv("FLATNETDRIVE_BUILD", str(folder))
    return folder


@pytest.fixture
def spice_runs(monkeypatch):
    """The text of every deck that ngspice runs during a test."""
    decks = []
    original = ngspice.subprocess.run

    def counting(command, *args, **kwargs):
        if command[:2] == ["ngspice", "-b"]:
            decks.append(open(command[2]).read())
        return original(command, *args, **kwargs)

    monkeypatch.setattr(ngspice.subprocess, "run", counting)
    return decks


@pytest.fixture(scope="session")
def kit():
    return kits.load_kit(KIT)


@pytest.fixture(scope="session")
def corner(kit):
    return kit.corner(CORNER)


@pytest.fixture(scope="session")
def thresholds(kit):
    return kits.liberty_header(kit.shipped_liberty())


@pytest.fixture(scope="session")
def inverter_netlist(kit):
    return netlist.extract(kit, [CELL])[CELL]


@pytest.fixture(scope="session")
def inverter_model(kit, corner, inverter_netlist):
    cell = netlist.parse_cell(inverter_netlist, CELL)
    truth = {CELL: netlist.verilog_truth(kit, CELL, cell.inputs, cell.outputs)}
    return csm.characterise(kit, corner, {CELL: inverter_netlist}, truth)[CELL]


STACKED = ("sg13g2_nor2_2", "sg13g2_nand2_1")


@pytest.fixture(scope="session")
def stacked_netlists(kit):
    return netlist.extract(kit, list(STACKED))


def characterise_cells(kit, corner, paths):
    truths = {}
    for name, path in paths.items():
        cell = netlist.parse_cell(path, name)
        truths[name] = netlist.verilog_truth(kit, name, cell.inputs, cell.outputs)
    return csm.characterise(kit, corner, paths, truths)


@pytest.fixture(scope="session")
def stacked_models(kit, corner, stacked_netlists):
    return characterise_cells(kit, corner, stacked_netlists)


def find_arc(model, related):
    found = [arc for arc in arcs.find_arcs(model) if arc.related == related]
    assert len(found) == 1, f"{model.cell} should have one arc from {related}, found {found}"
    return found[0]


@pytest.fixture(scope="session")
def inverter_arc(inverter_model):
    found = arcs.find_arcs(inverter_model)
    assert len(found) == 1, f"sg13g2_inv_4 should have one arc, found {found}"
    return found[0]


@pytest.fixture(scope="session")
def reference_models(corner):
    # written from the PDK, not from kits.py
    assert corner.process == "tt", f"reference decks know the tt section only, not {corner.process}"
    tech = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    osdi = [tech / "osdi" / name for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    library = tech / "models" / "cornerMOSlv.lib"
    missing = [str(path) for path in [*osdi, library] if not path.exists()]
    assert not missing, f"PDK files missing: {missing}"
    lines = [".control", *(f"pre_osdi {path}" for path in osdi), ".endc", f".lib {library} mos_tt",
             f".temp {corner.temp:g}", f".options gmin={kits.project_gmin():g}"]
    return "\n".join(lines)


@pytest.fixture(scope="session")
def spice(tmp_path_factory):
    def run(text, output):
        # the reference decks run at the project's gmin like every other run
        ngspice.check_gmin(text, kits.project_gmin())
        folder = tmp_path_factory.mktemp("spice")
        deck = folder / "deck.sp"
        deck.write_text(text)
        proc = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
        log = proc.stdout + proc.stderr
        if proc.returncode != 0 or not (folder / output).exists():
            raise RuntimeError(f"ngspice failed on {deck} (exit {proc.returncode}):\n{log[-2000:]}")
        lines = (folder / output).read_text().splitlines()
        names = lines[0].split()
        rows = np.array([[float(word) for word in line.split()] for line in lines[1:]])
        return names, rows.reshape(-1, len(names))

    return run


SKY130 = "sky130hd"
SKY130_CORNER = "tt_025C_1v80"
SKY130_CELLS = ("sky130_fd_sc_hd__buf_8", "sky130_fd_sc_hd__a21oi_2", "sky130_fd_sc_hd__ebufn_4",
                "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1")


@pytest.fixture(scope="session")
def sky130_kit():
    return kits.load_kit(SKY130)


@pytest.fixture(scope="session")
def sky130_corner(sky130_kit):
    return sky130_kit.corner(SKY130_CORNER)


@pytest.fixture(scope="session")
def sky130_thresholds(sky130_kit):
    return kits.liberty_header(sky130_kit.shipped_liberty())


@pytest.fixture(scope="session")
def sky130_netlists(sky130_kit):
    return netlist.extract(sky130_kit, list(SKY130_CELLS))


@pytest.fixture(scope="session")
def sky130_models(sky130_kit, sky130_corner, sky130_netlists):
    # the cells in one session and in the kit's order, as the build groups them, so that its
    # runs are reused
    return characterise_cells(sky130_kit, sky130_corner, sky130_netlists)


def arc_with_side(model, related, side):
    found = [arc for arc in arcs.find_arcs(model) if arc.related == related and dict(arc.side) == side]
    assert len(found) == 1, f"{model.cell} should have one arc from {related} with {side}, found {found}"
    return found[0]


def listed_misses():
    """Keys of the `flatnetdrive:miss:KEY` rows of signoff/pending."""
    rows = (kits.ROOT / "signoff" / "pending").read_text().splitlines()
    keys = {}
    for row in rows:
        key, _, reason = row.strip().partition(" ")
        if key.startswith("flatnetdrive:miss:") and key != "flatnetdrive:miss:*":
            keys[key.split(":", 2)[2]] = reason.strip()
    return keys


def listed(key, *values, name=None):
    """A test parameter that is a listed miss: it must fail while its pending row stands."""
    reason = listed_misses().get(key)
    if reason is None:
        return pytest.param(*values, id=name or key)
    return pytest.param(*values, id=name or key, marks=pytest.mark.xfail(strict=True, reason=reason))


def arc_bound(kit_name):
    """signoff's bound on a delay or slew, max(share of the truth, floor), from the locked limits."""
    with open(kits.ROOT / "signoff" / f"{kit_name}.limits.toml", "rb") as handle:
        limits = tomllib.load(handle)["limits"]
    share, floor = limits["arc_error_pct"] / 100, limits["arc_error_ps"] * 1e-12
    return lambda truth: max(share * abs(truth), floor)
