import importlib.util
import subprocess

import numpy as np
import pytest

from conftest import arc_bound, characterise_cells
from flatnetdrive import arcs, build, kits

EBUFN = "sky130_fd_sc_hd__ebufn_4"
CORNER = "tt_n40C_1v40"
BENCH = kits.ROOT / "benches" / "disable.py"
BENCH_SLEW = ".param slew=75p load=7f"

spec = importlib.util.spec_from_file_location("disable_bench", BENCH)
disable = importlib.util.module_from_spec(spec)
spec.loader.exec_module(disable)

# With A high, a_214_47 falls for some 60 ps after TE_B's threshold and draws current out of
# the held Z through their coupling. The current into Z dips to about 8% of its enabled value
# and comes back to a second maximum of about 10% near 69 ps, once a_214_47 has settled. The
# delay drops by about 24 ps at the slew where that maximum sinks below 10%, near 18.65 ps in
# ngspice and near 18.24 ps in the model, so the jump is the cell's own and only its slew is
# missed. 18.2 ps lies below both, 18.3 ps between them and 18.8 ps above both.
def left_out(slew, name):
    """A slew at which the model misses: it must fail while signoff/pending leaves the cell out
    of the corner's Liberty."""
    row = build.leaving_row(build.read_pending(kits.ROOT / "signoff" / "pending"), "sky130hd", EBUFN, CORNER)
    if row is None:
        return pytest.param(slew, id=name)
    return pytest.param(slew, id=name, marks=pytest.mark.xfail(strict=True, reason=f"{row[0]}: {row[1]}"))


SLEWS = [
    pytest.param(18.2e-12, id="below"),
    left_out(18.3e-12, "between"),
    pytest.param(18.8e-12, id="above"),
]


@pytest.fixture(scope="module")
def cold_corner(sky130_kit):
    return sky130_kit.corner(CORNER)


@pytest.fixture(scope="module")
def model_delays(sky130_kit, cold_corner, sky130_netlists, sky130_thresholds):
    # every cell in one session, as the build runs them, so that its runs are reused
    model = characterise_cells(sky130_kit, cold_corner, sky130_netlists)[EBUFN]
    arc = next(arc for arc in arcs.find_arcs(model) if arc.kind == arcs.DISABLE and dict(arc.side) == {"A": 1})
    slews = np.array([param.values[0] for param in SLEWS])
    edge = arcs.solve_disable(model, arc, sky130_thresholds, slews)
    return dict(zip(slews.tolist(), edge.delay.tolist()))


def spice_delay(kit, corner, netlist, slew, folder):
    """ngspice's held 1 to Z delay from the bench deck run at the given slew."""
    deck = disable.deck_text(kit, corner, netlist)
    assert deck.count(BENCH_SLEW) == 1, f"{BENCH} no longer sets its slew with {BENCH_SLEW!r}"
    deck = deck.replace(BENCH_SLEW, f".param slew={slew:.6g} load=7f")
    folder.mkdir(parents=True)
    (folder / "disable.sp").write_text(deck)
    (folder / ".spiceinit").write_text("".join(f"{line}\n" for line in kit.spice_init))
    with open(folder / "run.log", "w") as log:
        proc = subprocess.run(["ngspice", "-b", "disable.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    assert proc.returncode == 0, f"ngspice exited with {proc.returncode}: {folder / 'run.log'}"
    figures = disable.read_figures(folder / "run.log", ("slew", "held_1_to_z"))
    assert figures["slew"] == pytest.approx(slew, rel=1e-6), f"deck ran at slew {figures['slew']:g}"
    return figures["held_1_to_z"]


@pytest.fixture(scope="module")
def spice_delays(sky130_kit, cold_corner, sky130_netlists, tmp_path_factory):
    netlist = sky130_netlists[EBUFN]
    return {param.values[0]: spice_delay(sky130_kit, cold_corner, netlist, param.values[0],
                                         tmp_path_factory.mktemp("disable") / "bench")
            for param in SLEWS}


def test_ngspice_jumps_above_the_listed_slew(spice_delays):
    # kept apart from the listed case so that a failed ngspice run fails here instead of
    # passing as the expected miss
    below, between, above = (spice_delays[param.values[0]] for param in SLEWS)
    figures = f"ngspice {below * 1e12:.2f}, {between * 1e12:.2f} and {above * 1e12:.2f} ps"
    assert abs(between - below) <= arc_bound("sky130hd")(below), figures
    assert between - above > 20e-12, figures


@pytest.mark.parametrize("slew", SLEWS)
def test_disable_delay_across_the_jump(model_delays, spice_delays, slew):
    truth = spice_delays[slew]
    model = model_delays[slew]
    bound = arc_bound("sky130hd")(truth)
    assert abs(model - truth) <= bound, (
        f"slew {slew * 1e12:.2f} ps: model {model * 1e12:.2f} ps, ngspice {truth * 1e12:.2f} ps, "
        f"bound {bound * 1e12:.2f} ps")
