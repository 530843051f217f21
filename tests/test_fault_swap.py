import json
import shutil
import subprocess
import sys

import numpy as np
import pytest

from flatnetdrive import csm, kits, liberty

A21OI = "sky130_fd_sc_hd__a21oi_2"
PATCH = kits.ROOT / "tests" / "faults" / "pullup_pulldown_swap.patch"

# run inside the patched copy: the swapped model's operating points and edges beside the clean ones
PROBE = """
import json, sys
import numpy as np
from flatnetdrive import arcs, csm, kits, liberty, solver
model = csm.CellModel.load(sys.argv[1])
thresholds = kits.liberty_header(kits.load_kit("sky130hd").shipped_liberty())
swapped = liberty.swap_networks(model)
out = {"op_error": csm.op_check_error(csm.recheck_operating_point(swapped)), "arcs": {}}
for arc in arcs.find_arcs(model):
    entry = {}
    for label, which in (("clean", model), ("swapped", swapped)):
        network = solver.ArcModel(which, arc.related, arc.output, dict(arc.side))
        edge = arcs.solve_edge(which, arc, thresholds, np.array([0.1e-9, 0.1e-9]), np.array([10e-15, 10e-15]),
                               np.array([True, False]))
        entry[label] = dict(op=float(-solver.output_current(network, model.vdd, model.vdd / 2)),
                            op_rise=float(-solver.output_current(network, 0.0, model.vdd / 2)),
                            fall=float(edge.delay[0]), rise=float(edge.delay[1]))
    out["arcs"][liberty.arc_name(arc)] = entry
print(json.dumps(out))
"""


@pytest.fixture(scope="module")
def probe(sky130_models, tmp_path_factory):
    work = tmp_path_factory.mktemp("swap")
    for folder in ("flatnetdrive", "signoff"):
        shutil.copytree(kits.ROOT / folder, work / folder)
    applied = subprocess.run(["patch", "-p1", "-d", str(work), "-i", str(PATCH)], capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    path = work / "a21oi_2.npz"
    sky130_models[A21OI].save(path)
    proc = subprocess.run([sys.executable, "-c", PROBE, str(path)], cwd=work, capture_output=True, text=True)
    assert proc.returncode == 0, proc.stderr[-3000:]
    return json.loads(proc.stdout.splitlines()[-1])


def test_patch_says_it_is_a_test_bug():
    assert PATCH.read_text().splitlines()[0].startswith("Deliberate test bug")


def test_product_has_no_swap():
    assert not hasattr(liberty, "swap_networks")


def test_swapped_model_misses_the_operating_point_check(probe):
    assert probe["op_error"] > 0.5


def test_swapped_model_switches_every_arc_and_moves_it_past_the_bound(probe):
    assert len(probe["arcs"]) == 5
    for name, entry in probe["arcs"].items():
        for edge in ("rise", "fall"):
            clean, swapped = entry["clean"][edge], entry["swapped"][edge]
            assert np.isfinite(swapped) and swapped > 0, f"{name} {edge}: {swapped}"
            assert abs(swapped / clean - 1) > 0.15, f"{name} {edge}: {clean * 1e12:.2f} to {swapped * 1e12:.2f} ps"


def mirrored_current(kit, corner, path, side, related, network):
    """ngspice: one network of the cell with each device replaced by one device of the other
    type per finger (pfet w = 1 um, nfet w = 0.65 um, as the cell's own), in mirrored voltages,
    with the output at half the supply and the related input at the level that turns it on."""
    cell = csm.parse_cell(path, A21OI)
    vdd = corner.vdd
    levels = dict(side)
    levels[related] = 1 if network == "n" else 0
    lines = [f"mirror {A21OI}", *kit.model_lines(corner), f".temp {corner.temp:g}", kit.options(),
             f"VPWR vpwr 0 {vdd}", f"VY y 0 {vdd / 2}"]
    for pin, level in levels.items():
        lines.append(f"V{pin} g{pin} 0 {vdd - vdd * level}")
    if network == "n":
        rename, rail, device = {"VGND": "vpwr", "Y": "y"}, "vpwr", "sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15"
    else:
        rename, rail, device = {"VPWR": "0", "Y": "y"}, "0", "sky130_fd_pr__nfet_01v8 w=0.65 l=0.15"
    for transistor in cell.transistors:
        if transistor.polarity != network:
            continue
        nets = [rename.get(n, f"g{n}" if n in levels else n) for n in
                (transistor.drain, transistor.gate, transistor.source)]
        lines.append(f"{transistor.name} {' '.join(nets)} {rail} {device}")
    lines += [".control", "set filetype=binary", "op", "write op.raw", "quit", ".endc", ".end"]
    result = csm.ngspice.run("\n".join(lines) + "\n", kit.name, ["op.raw"], init=kit.spice_init)
    return float(result["op.raw"]["i(vy)"][0])


@pytest.mark.parametrize("network, figure", [("n", "op"), ("p", "op_rise")])
def test_swapped_drive_against_a_second_simulation(probe, sky130_kit, sky130_corner, sky130_models,
                                                    sky130_netlists, network, figure):
    model = sky130_models[A21OI]
    path = sky130_netlists[A21OI]
    for arc in liberty.find_arcs(model):
        name = liberty.arc_name(arc)
        expected = mirrored_current(sky130_kit, sky130_corner, path, dict(arc.side), arc.related, network)
        swapped = probe["arcs"][name]["swapped"][figure]
        clean = probe["arcs"][name]["clean"][figure]
        # the model's figure is the current drawn from Y, as the source at y sees the mirror's
        assert abs(swapped - expected) <= 0.02 * abs(expected), \
            f"{name}: swapped model {swapped * 1e6:.2f} uA, mirrored network {expected * 1e6:.2f} uA"
        assert abs(swapped / clean - 1) > 0.3, f"{name}: {clean * 1e6:.2f} to {swapped * 1e6:.2f} uA"
