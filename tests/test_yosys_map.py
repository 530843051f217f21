import os
import shutil
import subprocess

import pytest

from conftest import listed
from flatnetdrive import build, kits

DESIGN = kits.ROOT / "tests" / "cases" / "map_design.v"
READ_BACK = kits.ROOT / "sta" / "read_mapped.tcl"
TOP = "map_design"


def configured_kits():
    return [kits.load_kit(name) for name in kits.KIT_NAMES if (kits.ROOT / "signoff" / f"{name}.toml").exists()]


def leaving_rows(kit, corner_name):
    """The signoff/pending row that leaves each cell of a kit out at a corner."""
    rows = build.read_pending(kits.ROOT / "signoff" / "pending")
    found = {cell: build.leaving_row(rows, kit.name, cell, corner_name) for cell in kit.cells}
    return {cell: row for cell, row in found.items() if row}


def libraries():
    """Every corner of a kit with a configuration whose Liberty holds every cell of the kit."""
    found = []
    for kit in configured_kits():
        for corner in kit.corners:
            if not leaving_rows(kit, corner.name):
                found.append(listed(f"yosys-map:{kit.name}", kit.name, corner.name,
                                    name=f"{kit.name}-{corner.name}"))
    return found


def left_out_corners():
    """Every corner that signoff/pending leaves a cell out of. The design needs the kit's
    gates, and ABC cannot map it on sky130's tt_n40C_1v40 without nand2_1 and a21oi_2."""
    return [pytest.param(kit.name, corner.name, id=f"{kit.name}-{corner.name}")
            for kit in configured_kits() for corner in kit.corners
            if leaving_rows(kit, corner.name)]


def describe(rows):
    """Left-out cells grouped by the pending row that leaves them out."""
    cells = {}
    for cell, row in rows.items():
        cells.setdefault(row, []).append(cell)
    return "; ".join(f"{', '.join(names)} by {key}: {reason}" for (key, reason), names in cells.items())


def yosys_script(liberty, netlist):
    return "\n".join([
        f"read_verilog {DESIGN}",
        f"synth -top {TOP} -flatten",
        f"abc -liberty {liberty}",
        "opt_clean",
        f"stat -liberty {liberty}",
        f"write_verilog -noattr {netlist}",
    ]) + "\n"


# a corner that leaves a cell out is listed with the pending rows that leave them out, until
# its cells return, and its Liberty must lack exactly those cells
@pytest.mark.parametrize("kit_name, corner", left_out_corners())
def test_left_out_corner_is_listed(kit_name, corner):
    kit = kits.load_kit(kit_name)
    rows = leaving_rows(kit, corner)
    assert all(reason for _, reason in rows.values())
    print(f"{kit_name} {corner}: not mapped, cells left out ({describe(rows)})")
    liberty = build.liberty_path(kit, corner)
    if len(rows) == len(kit.cells):
        assert not liberty.exists(), f"{liberty} was written although {corner} leaves every cell out"
        return
    assert liberty.exists(), f"{liberty} was not built"
    text = liberty.read_text()
    for cell in kit.cells:
        written = f"cell ({cell})" in text or f'cell ("{cell}")' in text
        assert written == (cell not in rows), f"{cell} {'is' if written else 'is not'} in {liberty.name}"


@pytest.mark.parametrize("kit_name, corner", libraries())
def test_yosys_maps_and_opensta_reads(kit_name, corner, tmp_path):
    for tool in ("yosys", "sta"):
        assert shutil.which(tool), f"{tool} is not installed"
    kit = kits.load_kit(kit_name)
    liberty = build.liberty_path(kit, corner)
    assert liberty.exists(), f"{liberty} was not built"
    netlist = tmp_path / "mapped.v"
    script = tmp_path / "map.ys"
    script.write_text(yosys_script(liberty, netlist))
    # yosys-abc stalls where TMPDIR is long and TERM is dumb
    env = dict(os.environ, TMPDIR="/tmp", TERM="xterm")
    mapped = subprocess.run(["yosys", "-q", "-l", str(tmp_path / "yosys.log"), str(script)],
                            cwd=tmp_path, capture_output=True, text=True, env=env)
    log = (tmp_path / "yosys.log").read_text(errors="replace") if (tmp_path / "yosys.log").exists() else ""
    errors = [line for line in (log + mapped.stderr).splitlines() if "ERROR" in line]
    assert mapped.returncode == 0 and netlist.exists(), \
        f"yosys: {'; '.join(errors) or mapped.stderr[-500:]}"
    cells = [line.split()[0] for line in netlist.read_text().splitlines()
             if line.strip().startswith(kit.library.split("_")[0])]
    assert cells, "the mapped netlist holds no cell of the library"

    read = subprocess.run(["sta", "-no_init", "-exit", str(READ_BACK)], cwd=tmp_path, capture_output=True,
                          text=True, env=dict(env, LIBERTY=str(liberty), NETLIST=str(netlist), TOP=TOP))
    output = read.stdout + read.stderr
    assert read.returncode == 0, output[-1000:]
    flagged = [line for line in output.splitlines() if line.lstrip().lower().startswith(("warning", "error"))]
    assert not flagged, "\n".join(flagged)
    assert "read_mapped: linked" in output
