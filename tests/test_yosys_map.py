import os
import shutil
import subprocess

import pytest

from conftest import listed
from flatnetdrive import build, kits

DESIGN = kits.ROOT / "tests" / "cases" / "map_design.v"
READ_BACK = kits.ROOT / "sta" / "read_mapped.tcl"
TOP = "map_design"


def libraries():
    """Every written library: each corner of a kit with a configuration, less the corners that
    signoff/pending leaves out whole."""
    rows = build.read_pending(kits.ROOT / "signoff" / "pending")
    found = []
    for name in kits.KIT_NAMES:
        if not (kits.ROOT / "signoff" / f"{name}.toml").exists():
            continue
        kit = kits.load_kit(name)
        for corner in kit.corners:
            if all(build.left_out(rows, name, cell, corner.name) for cell in kit.cells):
                continue
            found.append(listed(f"yosys-map:{name}", name, corner.name, name=f"{name}-{corner.name}"))
    return found


def yosys_script(liberty, netlist):
    return "\n".join([
        f"read_verilog {DESIGN}",
        f"synth -top {TOP} -flatten",
        f"abc -liberty {liberty}",
        "opt_clean",
        f"stat -liberty {liberty}",
        f"write_verilog -noattr {netlist}",
    ]) + "\n"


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
    assert mapped.returncode == 0 and netlist.exists(), f"yosys: {'; '.join(errors) or mapped.stderr[-500:]}"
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
