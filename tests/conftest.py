import os
import subprocess
from pathlib import Path

import numpy as np
import pytest

from flatnetdrive import arcs, csm, kits, netlist

KIT = "ihp-sg13g2"
CELL = "sg13g2_inv_4"
CORNER = "typ_1p20V_25C"


@pytest.fixture
def build_folder(tmp_path, monkeypatch):
    folder = tmp_path / "build"
    monkeypatch.setenv("FLATNETDRIVE_BUILD", str(folder))
    return folder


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
             f".temp {corner.temp:g}"]
    return "\n".join(lines)


@pytest.fixture(scope="session")
def spice(tmp_path_factory):
    def run(text, output):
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
