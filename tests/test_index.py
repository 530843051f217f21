import json

import numpy as np
import pytest

from flatnetdrive import build, csm, kits, liberty

INDEX = {"sg13g2_inv_4": {"A_Y": (np.array([1e-11, 3.7e-11, 2.6e-9]), np.array([5e-16, 4.1e-15, 3.2e-13]))},
         "sg13g2_nand2_1": {"A_Y_B1": (np.array([1e-11, 2e-10]), np.array([5e-16, 7e-15])),
                            "B_Y_A1": (np.array([2e-11, 2.6e-9]), np.array([6e-16, 9e-14]))}}


def written(tmp_path, kit, index=INDEX):
    path = tmp_path / "index.json"
    build.write_index(path, kit, index)
    return path


def test_index_round_trip(tmp_path, kit):
    found = build.read_index(written(tmp_path, kit), kit)
    assert sorted(found) == sorted(INDEX)
    for cell, arcs in INDEX.items():
        assert sorted(found[cell]) == sorted(arcs)
        for arc, (slews, loads) in arcs.items():
            assert np.allclose(found[cell][arc][0], slews, rtol=1e-6)
            assert np.allclose(found[cell][arc][1], loads, rtol=1e-6)


def test_index_is_written_in_ns_and_pf(tmp_path, kit):
    data = json.loads(written(tmp_path, kit).read_text())
    assert data["cells"]["sg13g2_inv_4"]["A_Y"] == {"slews_ns": [0.01, 0.037, 2.6], "loads_pf": [0.0005, 0.0041, 0.32]}
    assert "flatnetdrive index --kit ihp-sg13g2" in data["comment"]


def test_missing_index_file_gives_no_index(tmp_path, kit):
    assert build.read_index(tmp_path / "none.json", kit) == {}


def edited(tmp_path, kit, change):
    path = written(tmp_path, kit)
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))
    return path


@pytest.mark.parametrize("change", [
    lambda data: data.update(kit="nokit"),
    lambda data: data.update(corner="typ_0p96V_25C"),
    lambda data: data["cells"]["sg13g2_inv_4"]["A_Y"].update(slews_ns=[0.01, 0.01, 2.6]),
    lambda data: data["cells"]["sg13g2_inv_4"]["A_Y"].update(loads_pf=[0.32, 0.0041]),
    lambda data: data["cells"]["sg13g2_inv_4"]["A_Y"].update(loads_pf=[0.0, 0.0041]),
    lambda data: data["cells"]["sg13g2_inv_4"]["A_Y"].update(slews_ns=[0.01]),
], ids=["other kit", "other corner", "repeated slew", "falling load", "zero load", "one point"])
def test_wrong_index_is_refused(tmp_path, kit, change):
    with pytest.raises(build.BuildError):
        build.read_index(edited(tmp_path, kit, change), kit)


def test_garbled_index_is_refused(tmp_path, kit):
    path = written(tmp_path, kit)
    path.write_text(path.read_text()[:-40])
    with pytest.raises(ValueError):
        build.read_index(path, kit)


def test_tables_refuse_an_index_without_the_arc(build_folder, kit, corner, inverter_model):
    inverter_model.save(build.model_path(kit.name, corner.name, inverter_model.cell))
    with pytest.raises(build.BuildError, match="flatnetdrive index"):
        build._liberty_corner(kit.name, corner.name, [inverter_model.cell], {inverter_model.cell: {}})


# every cell, the ones that signoff/pending leaves out included, because the build characterises
# them all and a fault build writes its cells whatever the list says
def committed_cells():
    return [pytest.param(name, cell, id=cell) for name in kits.KIT_NAMES
            if (kits.ROOT / "signoff" / f"{name}.toml").exists() for cell in kits.load_kit(name).cells]


@pytest.mark.parametrize("kit_name, cell", committed_cells())
def test_committed_index_covers_every_arc(kit_name, cell):
    kit = kits.load_kit(kit_name)
    index = build.read_index(build.index_path(kit_name), kit)
    assert cell in index, f"{build.index_path(kit_name)} has no {cell}"
    path = build.model_path(kit_name, kit.nominal, cell)
    assert path.exists(), f"{path} was not built"
    model = csm.CellModel.load(path)
    assert build.index_covers(index[cell], model), \
        f"{cell}: index has {sorted(index[cell])}, arcs {[liberty.arc_name(a) for a in liberty.liberty_arcs(model)[0]]}"
    low, high = kit.slew_range(cell)
    for arc, (slews, loads) in index[cell].items():
        assert slews[0] == pytest.approx(low) and slews[-1] == pytest.approx(high), f"{arc}: slews {slews}"
        assert loads[0] == pytest.approx(kit.load_min_pf * 1e-12), f"{arc}: loads {loads}"
