import json
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from conftest import arc_bound, characterise_cells
from flatnetdrive import arcs, csm, kits, liberty, netlist, ngspice, transient

MUX = "sg13g2_mux2_1"
PATCH = kits.ROOT / "tests" / "faults" / "driver_length_doubled.patch"
SLEW = 100e-12
LOAD = 50e-15
LONG = re.compile(r"\sl=0\.26u\s")

# run inside the patched copy: extract twice, then characterise the five cells and list every
# deck that ngspice was started on
PROBE = """
import json, subprocess, sys
from pathlib import Path
from flatnetdrive import csm, kits, netlist, ngspice

decks = []
original = subprocess.run

def counting(command, *args, **kwargs):
    if command[:2] == ["ngspice", "-b"]:
        decks.append(Path(command[2]).read_text())
    return original(command, *args, **kwargs)

kit = kits.load_kit("ihp-sg13g2")
corner = kit.corner("typ_1p20V_25C")
paths = netlist.extract(kit, kit.cells)
again = netlist.extract(kit, kit.cells)
truths = {}
for name, path in paths.items():
    cell = netlist.parse_cell(path, name)
    truths[name] = netlist.verilog_truth(kit, name, cell.inputs, cell.outputs)
ngspice.subprocess.run = counting
models = csm.characterise(kit, corner, paths, truths)
models["sg13g2_mux2_1"].save(sys.argv[1])
runs = [dict(title=deck.splitlines()[0],
             includes=[line.split(None, 1)[1] for line in deck.splitlines() if line.startswith(".include ")],
             text=deck) for deck in decks]
print(json.dumps(dict(lengthened=hasattr(netlist, "lengthened_copy"),
                      paths={name: str(path) for name, path in paths.items()},
                      again={name: str(path) for name, path in again.items()}, runs=runs)))
"""


@pytest.fixture(scope="module")
def work(tmp_path_factory):
    return tmp_path_factory.mktemp("length")


@pytest.fixture(scope="module")
def extracted(kit, work):
    # the copy's own build/extracted, as signoff's copy of the project holds it
    folder = work / "copy" / "build" / "extracted"
    folder.mkdir(parents=True)
    for name, path in netlist.extract(kit, kit.cells).items():
        shutil.copy(path, folder / path.name)
    return {name: folder / f"{name}.spice" for name in kit.cells}


def link(source, target):
    # cache entries are replaced and never written in place, so a link is as good as a copy
    try:
        os.link(source, target)
    except OSError:
        shutil.copy2(source, target)


@pytest.fixture(scope="module")
def build(work):
    folder = work / "build"
    shutil.copytree(ngspice.cache_dir(), folder / "cache", copy_function=link)
    return folder


@pytest.fixture(scope="module")
def clean_models(kit, corner, build):
    # the project's own netlists, whose runs the build has cached
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("FLATNETDRIVE_BUILD", str(build))
        return characterise_cells(kit, corner, netlist.extract(kit, kit.cells))


@pytest.fixture(scope="module")
def lengthened(work, extracted, build, clean_models):
    copy = extracted[MUX].parent.parent.parent
    for folder in ("flatnetdrive", "signoff"):
        shutil.copytree(kits.ROOT / folder, copy / folder)
    applied = subprocess.run(["patch", "-p1", "-d", str(copy), "-i", str(PATCH)], capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    model = work / "lengthened.npz"
    proc = subprocess.run([sys.executable, "-c", PROBE, str(model)], cwd=copy,
                          capture_output=True, text=True, env=dict(os.environ, FLATNETDRIVE_BUILD=str(build)))
    assert proc.returncode == 0, proc.stderr[-3000:]
    found = json.loads(proc.stdout.splitlines()[-1])
    assert found["lengthened"], "the probe ran the unpatched package"
    found["model"] = csm.CellModel.load(model)
    return found


def test_patch_says_it_is_a_test_bug():
    assert PATCH.read_text().splitlines()[0].startswith("Deliberate test bug")


def test_product_has_no_lengthening(kit, tmp_path):
    assert not hasattr(netlist, "lengthened_copy")
    sources = [path for path in (kits.ROOT / "flatnetdrive").rglob("*.py") if "driver_length" in path.read_text()]
    assert not sources, sources
    shutil.copy(kits.ROOT / "tests" / "fixtures" / f"{MUX}.spice", tmp_path)
    assert netlist.extract(kit, [MUX], folder=tmp_path) == {MUX: tmp_path / f"{MUX}.spice"}


def test_patch_lengthens_exactly_the_output_pull_up(lengthened, extracted):
    assert lengthened["again"] == lengthened["paths"]
    for name, path in extracted.items():
        if name != MUX:
            assert lengthened["paths"][name] == str(path)
    copy = Path(lengthened["paths"][MUX])
    assert copy.parent.parent == extracted[MUX].parent and copy.name == extracted[MUX].name
    assert list(copy.parent.iterdir()) == [copy]

    # the extracted file stays as it was, and the copy differs from it in X5's length alone
    clean = extracted[MUX].read_text().splitlines()
    changed = copy.read_text().splitlines()
    assert clean == (kits.ROOT / "tests" / "fixtures" / f"{MUX}.spice").read_text().splitlines()
    differ = [(before, after) for before, after in zip(clean, changed) if before != after]
    assert len(clean) == len(changed) and len(differ) == 1, differ
    before, after = differ[0]
    assert before.startswith("X5 ") and " l=0.13u " in before
    assert after == before.replace(" l=0.13u ", " l=0.26u ")


def test_only_the_lengthened_cell_runs_again(lengthened):
    # the other four cells' decks name their netlists inside the copy, which the cache keys
    # count from the copy's root, so the project's cached runs serve them
    runs = lengthened["runs"]
    titles = [run["title"] for run in runs]
    assert len(runs) == 6, titles
    copy = lengthened["paths"][MUX]
    for title in ("flatnetdrive forced outputs", "flatnetdrive free outputs"):
        decks = [run for run in runs if run["title"].startswith(title)]
        assert len(decks) == 1 and [path for path in decks[0]["includes"] if path.endswith(".spice")] == [copy], title
    copied = [run for run in runs if run["title"].startswith(("flatnetdrive segment", "flatnetdrive stage summary"))]
    assert len(copied) == 4 and all(LONG.search(run["text"]) for run in copied), titles


@pytest.fixture(scope="module")
def shifts(kit, corner, thresholds, extracted, build, clean_models, lengthened):
    """Clean and lengthened figures at one point of every arc, both edges, of the models and of ngspice."""
    clean, faulted = clean_models[MUX], lengthened["model"]
    slews, loads, rising = [SLEW, SLEW], [LOAD, LOAD], [True, False]
    found = {}
    with pytest.MonkeyPatch.context() as patch, ThreadPoolExecutor(max_workers=2) as pool:
        patch.setenv("FLATNETDRIVE_BUILD", str(build))
        for arc in arcs.find_arcs(clean):
            cases = list(zip(slews, loads, rising))
            spice = [pool.submit(transient.arc_edges, kit, corner, path, MUX, arc, thresholds, cases)
                     for path in (extracted[MUX], lengthened["paths"][MUX])]
            model = [arcs.solve_edge(which, arc, thresholds, slews, loads, rising) for which in (clean, faulted)]
            spice = [future.result() for future in spice]
            for number, input_rising in enumerate(rising):
                edge = "rise" if input_rising == (arc.sense == "positive_unate") else "fall"
                for figure in ("delay", "transition"):
                    values = dict(model=[getattr(edges, figure)[number] for edges in model],
                                  ngspice=[edges[number][figure] for edges in spice])
                    found[liberty.arc_name(arc), edge, figure] = values
    return found


def shift(pair):
    return pair[1] / pair[0] - 1


def test_model_shift_agrees_with_ngspice(shifts):
    # measured: each model shift lies within 0.9% of the ngspice shift (0.5% for the rise
    # figures), and a bound of 5% of the shift still fails a model that moves half or twice as far
    wrong = []
    for (name, edge, figure), values in shifts.items():
        # the fall transition moves by about 0.1%, too little for a share of it to mean anything
        if edge == "fall" and figure == "transition":
            continue
        model, spice = shift(values["model"]), shift(values["ngspice"])
        if abs(model - spice) > 0.05 * abs(spice):
            wrong.append(f"{name} {edge} {figure}: model {model:+.1%}, ngspice {spice:+.1%}")
    assert not wrong, "\n".join(wrong)


def test_rise_moves_far_past_the_bound_and_fall_much_less(kit, shifts):
    bound = arc_bound(kit.name)
    for (name, edge, figure), values in shifts.items():
        if edge != "rise":
            continue
        clean, faulted = values["ngspice"]
        assert faulted - clean > 5 * bound(clean), f"{name} {figure}: {clean * 1e12:.1f} to {faulted * 1e12:.1f} ps"
        if figure == "delay":
            fall = shift(shifts[name, "fall", "delay"]["ngspice"])
            assert abs(fall) < 0.25 * shift(values["ngspice"]), f"{name}: fall {fall:+.1%}"
