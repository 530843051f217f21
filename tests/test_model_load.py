import dataclasses

import pytest

from conftest import find_arc
from flatnetdrive import csm, kits, netlist, transient

INV = "sky130_fd_sc_hd__inv_1"


def test_section_includes_give_the_same_edge_as_lib(sky130_kit, sky130_thresholds):
    corner = sky130_kit.corner("tt_n40C_1v40")
    path = netlist.extract(sky130_kit, [INV])[INV]
    cell = netlist.parse_cell(path, INV)
    truth = netlist.verilog_truth(sky130_kit, INV, cell.inputs, cell.outputs)
    model = csm.CellModel(INV, corner.name, corner.vdd, corner.temp, cell.ports, cell.inputs,
                          cell.outputs, truth, {}, [], [])
    arc = find_arc(model, "A")
    through_lib = dataclasses.replace(sky130_kit, section_includes=False)
    assert any(line.startswith(".lib ") for line in through_lib.model_lines(corner))
    assert not any(line.startswith(".lib ") for line in sky130_kit.model_lines(corner))

    cases = [(100e-12, 5e-15, True), (100e-12, 5e-15, False)]
    inline = transient.arc_edges(sky130_kit, corner, str(path), INV, arc, sky130_thresholds, cases)
    library = transient.arc_edges(through_lib, corner, str(path), INV, arc, sky130_thresholds, cases)
    for first, second in zip(inline, library):
        for quantity in ("delay", "transition", "input_charge"):
            assert first[quantity] == pytest.approx(second[quantity], rel=1e-9, abs=1e-18), quantity


def write_library(folder, body):
    (folder / "models.spice").write_text("* models\n")
    library = folder / "lib.spice"
    library.write_text(body)
    return library


def test_section_lines_are_made_absolute(tmp_path):
    library = write_library(tmp_path, ".lib tt\n.param corner_factor=1\n* comment\n"
                                      ".include models.spice\n.endl tt\n.lib ss\n.include nowhere.spice\n.endl ss\n")
    assert kits.section_lines(library, "tt") == [".param corner_factor=1",
                                                 f".include {tmp_path / 'models.spice'}"]


@pytest.mark.parametrize("body, section", [
    (".lib tt\n.include models.spice\n.endl tt\n", "ss"),
    (".lib tt\n.include models.spice\n", "tt"),
    (".lib tt\n.include missing.spice\n.endl tt\n", "tt"),
    (".lib tt\n.lib other.spice ss\n.endl tt\n", "tt"),
    (".lib tt\nM1 d g s b nfet\n.endl tt\n", "tt"),
    (".lib tt\n.lib ss\n.endl ss\n.endl tt\n", "tt"),
], ids=["no-section", "unclosed", "missing-include", "nested-lib", "device-line", "section-inside"])
def test_garbled_section_is_refused(tmp_path, body, section):
    with pytest.raises(kits.KitError):
        kits.section_lines(write_library(tmp_path, body), section)
