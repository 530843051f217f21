import dataclasses
import itertools
import os
import subprocess
from pathlib import Path

import numpy as np
import pytest

from flatnetdrive import csm, kits, netlist, ngspice

A21OI = "sky130_fd_sc_hd__a21oi_2"
FIXTURES = Path(__file__).parent / "fixtures"
GMINS = (kits.project_gmin(), kits.project_gmin() / 10)
VECTOR = (0, 1)


def runs_apart(share, reported=1e-15):
    return [{VECTOR: reported}, {VECTOR: reported * (1 + share)}]


# check of the two gmin runs

@pytest.mark.parametrize("share", [0.0099, -0.0099])
def test_leakage_within_one_percent_passes(share):
    reported = csm.check_leakage("cell", "corner", GMINS, runs_apart(share))
    assert reported == {VECTOR: 1e-15}


@pytest.mark.parametrize("share", [0.0101, -0.0101])
def test_leakage_past_one_percent_fails(share):
    with pytest.raises(csm.ModelError) as error:
        csm.check_leakage("sky130_fd_sc_hd__nand2_1", "tt_n40C_1v80", GMINS, runs_apart(share))
    message = str(error.value)
    for word in ("sky130_fd_sc_hd__nand2_1", "tt_n40C_1v80", str(VECTOR), "0.001 pW",
                 f"{1e-3 * (1 + share):.6g} pW", f"gmin {GMINS[0]:g}", f"gmin {GMINS[1]:g}"):
        assert word in message, message


def test_worst_vector_fails_in_either_place():
    good = {(0, 0): 2e-15, (1, 1): 3e-15}
    for bad in ((0, 0), (1, 1)):
        check = dict(good)
        check[bad] *= 1.02
        with pytest.raises(csm.ModelError, match=str(bad).replace("(", r"\(").replace(")", r"\)")):
            csm.check_leakage("cell", "corner", GMINS, [good, check])


@pytest.mark.parametrize("reported, check", [
    ({VECTOR: float("nan")}, {VECTOR: 1e-15}),
    ({VECTOR: 1e-15}, {VECTOR: float("nan")}),
    ({VECTOR: 0.0}, {VECTOR: 0.0}),
    ({VECTOR: -1e-15}, {VECTOR: -1e-15}),
    ({VECTOR: 1e-15, (1, 1): 1e-15}, {VECTOR: 1e-15}),
    ({}, {}),
], ids=["nan reported", "nan check", "zero", "negative", "missing vector", "empty"])
def test_garbled_leakage_fails(reported, check):
    with pytest.raises(csm.ModelError):
        csm.check_leakage("cell", "corner", GMINS, [reported, check])


# reading a leakage run

@pytest.fixture(scope="module")
def nand_deck():
    kit = kits.load_kit("ihp-sg13g2")
    cell = netlist.parse_cell(FIXTURES / "sg13g2_nand2_1.spice", "sg13g2_nand2_1")
    deck = csm.FreeDeck(kit, kit.corner("typ_1p20V_25C"))
    deck.add_cell(0, cell)
    return cell, deck


def test_leakage_read_from_the_ground_side(nand_deck):
    cell, deck = nand_deck
    columns = [c for c in deck.keep()["free.raw"] if c.startswith("i(")]
    table = {column: np.array([1e-15]) for column in columns}
    found = csm._read_leakage(table, 0, cell, 1.2)
    assert set(found) == set(itertools.product((0, 1), repeat=2))
    # VSS and each low input return current; the high inputs and VDD are not read
    counts = {vector: 1 + vector.count(0) for vector in found}
    for vector, power in found.items():
        assert power == pytest.approx(counts[vector] * 1e-15 * 1.2)


def test_leakage_run_lacking_a_column_fails(nand_deck):
    cell, deck = nand_deck
    columns = [c for c in deck.keep()["free.raw"] if c.startswith("i(")]
    table = {column: np.array([1e-15]) for column in columns[1:]}
    with pytest.raises(csm.ModelError, match="lacks"):
        csm._read_leakage(table, 0, cell, 1.2)


def test_leakage_run_with_nan_fails(nand_deck):
    cell, deck = nand_deck
    columns = [c for c in deck.keep()["free.raw"] if c.startswith("i(")]
    table = {column: np.array([1e-15]) for column in columns}
    table[columns[-1]] = np.array([np.nan])
    with pytest.raises(csm.ModelError, match="nan"):
        csm._read_leakage(table, 0, cell, 1.2)


# against ngspice

def run_op(folder, kit, text, vectors):
    """One operating point of a deck of our own, read from a wrdata file."""
    (folder / ".spiceinit").write_text("".join(f"{line}\n" for line in kit.spice_init))
    deck = folder / "deck.sp"
    deck.write_text(text + "\n.control\nset wr_singlescale\nset wr_vecnames\nop\n"
                    f"wrdata op.txt {' '.join(vectors)}\nquit\n.endc\n.end\n")
    proc = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    log = proc.stdout + proc.stderr
    assert proc.returncode == 0 and "transient op" not in log.lower(), log[-2000:]
    table = ngspice.parse_wrdata(folder / "op.txt")
    return {vector: float(table[vector][0]) for vector in vectors}


def sky130_lines(corner):
    library = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    return [f".lib {library} {corner.process}", f".temp {corner.temp:g}"]


def group_states(kit, corner, paths):
    cells = {name: netlist.parse_cell(path, name) for name, path in paths.items()}
    return csm.cell_states(kit, corner, cells, dict(paths))


def test_a21oi_leakage_against_smaller_gmin(sky130_kit, sky130_netlists, tmp_path):
    corner = sky130_kit.corner("tt_n40C_1v80")
    reported = group_states(sky130_kit, corner, sky130_netlists)[A21OI][3][(0, 0, 0)]

    # every port on a source of its own and the output open, at a tenth of the reported gmin
    ports = netlist.parse_cell(sky130_netlists[A21OI], A21OI).ports
    grounded = [port for port in ports if port not in ("VPWR", "VPB", "Y")]
    lines = [f"VVPWR vpwr 0 {corner.vdd}", f"VVPB vpb 0 {corner.vdd}"]
    lines += [f"V{port} {port.lower()} 0 0" for port in grounded]
    lines.append(f"X1 {' '.join(port.lower() for port in ports)} {A21OI}")
    gmin = sky130_kit.gmin / 10
    text = "\n".join(["* a21oi_2 leakage, every input low", *sky130_lines(corner),
                      f".options reltol=1e-5 abstol=1e-16 vntol=1e-3 gmin={gmin:g}",
                      f".include {sky130_netlists[A21OI]}", *lines])
    currents = run_op(tmp_path, sky130_kit, text, [f"i(v{port.lower()})" for port in grounded])
    reference = sum(currents.values()) * corner.vdd
    assert abs(reported - reference) < 0.01 * reference, \
        f"{reported * 1e12:.6g} pW at gmin {sky130_kit.gmin:g}, {reference * 1e12:.6g} pW at {gmin:g}"
    # the cell's own leakage lies far below the floor of ngspice's default gmin
    assert reported < 1e-14


def test_leakage_at_default_gmin_fails(sky130_kit, sky130_netlists, monkeypatch):
    # ngspice's own gmin of 1e-12 shunts far more than the cell leaks at -40 C
    monkeypatch.setattr(ngspice, "project_gmin", lambda: 1e-12)
    kit = dataclasses.replace(sky130_kit, gmin=1e-12)
    corner = kit.corner("tt_n40C_1v80")
    paths = {A21OI: sky130_netlists[A21OI]}
    with pytest.raises(csm.ModelError, match=r"\(0, 0, 0\).*gmin 1e-12.*gmin 1e-13"):
        group_states(kit, corner, paths)


def test_stack_node_voltage_against_ngspice(sky130_kit, sky130_netlists, tmp_path):
    corner = sky130_kit.corner("tt_n40C_1v40")
    found = group_states(sky130_kit, corner, sky130_netlists)
    recorded = found[A21OI][2][(1, 1, 0)]["a_27_297"]

    # a deck of our own: the cell alone, every pin on a source, the output open
    levels = {"A1": corner.vdd, "A2": corner.vdd, "B1": 0.0, "VPWR": corner.vdd, "VPB": corner.vdd,
              "VGND": 0.0, "VNB": 0.0}
    ports = netlist.parse_cell(sky130_netlists[A21OI], A21OI).ports
    lines = [f"V{port} {port.lower()} 0 {levels[port]}" for port in ports if port in levels]
    lines.append(f"X1 {' '.join(port.lower() for port in ports)} {A21OI}")
    text = "\n".join(["* a21oi_2 stack node, A1 = A2 = 1, B1 = 0", *sky130_lines(corner),
                      sky130_kit.options(reltol="1e-5", abstol="1e-16", vntol="1e-3"),
                      f".include {sky130_netlists[A21OI]}", *lines])
    reference = run_op(tmp_path, sky130_kit, text, ["v(x1.a_27_297)"])["v(x1.a_27_297)"]
    assert abs(recorded - reference) < 2e-3, f"recorded {recorded:.4f} V, ngspice {reference:.4f} V"
    # held between the rails by leakage alone, lower than at ngspice's default gmin (0.598 V)
    assert 0.2 * corner.vdd < reference < 0.4 * corner.vdd


def test_models_carry_node_voltages_and_gmin(sky130_models, tmp_path):
    model = sky130_models[A21OI]
    nets = {net for stage in model.stages for net in stage["internal"] + [stage["output"]]}
    assert set(model.node_voltages) == set(model.truth)
    for vector, voltages in model.node_voltages.items():
        assert nets <= set(voltages), f"{vector}: {sorted(voltages)}"
        assert all(np.isfinite(v) and -0.1 < v < model.vdd + 0.1 for v in voltages.values())
    assert model.node_voltages[(0, 0, 0)]["Y"] > 0.9 * model.vdd
    assert model.gmin == kits.project_gmin()

    model.save(tmp_path / "a21oi.npz")
    loaded = type(model).load(tmp_path / "a21oi.npz")
    assert loaded.node_voltages == model.node_voltages
    assert loaded.gmin == model.gmin
    assert loaded.leakage_w == model.leakage_w
