import dataclasses

import numpy as np
import pytest

from conftest import CELL, characterise_cells
from flatnetdrive import csm, kits

VDD = 1.2


def smooth_current(axis):
    gate, outer = np.meshgrid(axis, axis, indexing="ij")
    return 1e-4 * np.tanh(3 * gate) * np.tanh(4 * outer) + 1e-6 * gate * outer ** 2


def ramp_charges():
    fine, held, gates = csm.charge_axis(VDD), csm.held_axis(VDD), csm.gate_axis(VDD)
    gate = np.broadcast_to((1e-15 + 2e-16 * fine)[:, None, None], (len(fine), len(held), 3)).copy()
    outer = np.broadcast_to((2e-15 - 5e-16 * fine)[None, :, None], (len(gates), len(fine), 3)).copy()
    return {"gate": gate, "outer": outer}


def branch(divisions):
    current = smooth_current(csm.current_axis(VDD, divisions))
    return csm.BranchTables("b", "pull_down", ("gate", "outer"), VDD, current, ramp_charges())


def test_every_kit_names_its_current_step():
    for name in kits.KIT_NAMES:
        kit = kits.load_kit(name)
        assert isinstance(kit.current_divisions, int) and kit.current_divisions >= 10, name


@pytest.mark.parametrize("divisions, solver", [(10, 40), (20, 40), (40, 40), (80, 80)])
def test_solver_grid_is_never_coarser_than_a_fortieth(divisions, solver):
    tables = branch(divisions)
    assert tables.divisions == divisions
    assert len(tables.combined.axes[0]) == len(csm.current_axis(VDD, solver))


@pytest.mark.parametrize("divisions", [10, 20])
def test_coarse_current_keeps_the_charges_and_its_own_spline(divisions):
    coarse, reference = branch(divisions), branch(40)
    assert np.array_equal(coarse.combined.values[..., 1:], reference.combined.values[..., 1:])
    axis = csm.current_axis(VDD)
    spline = coarse.current_table.on_grid([axis, axis])[..., 0]
    assert np.allclose(coarse.combined.values[..., 0], spline, rtol=0, atol=1e-18)
    # the coarse grid's own points are kept exactly
    every = 40 // divisions
    assert np.allclose(coarse.combined.values[::every, ::every, 0], coarse.current, rtol=0, atol=1e-18)


def test_step_of_the_kit_grid_keeps_the_current_as_measured():
    for divisions in (40, 80):
        tables = branch(divisions)
        assert np.array_equal(tables.combined.values[..., 0], tables.current)


@pytest.mark.parametrize("count", [56, 3, 30])
def test_current_table_off_a_whole_division_is_refused(count):
    with pytest.raises(ValueError):
        csm.axis_divisions(count)


def test_current_table_with_unequal_axes_is_refused():
    current = np.zeros((29, 57))
    with pytest.raises(ValueError, match="one axis per role"):
        csm.BranchTables("b", "pull_down", ("gate", "outer"), VDD, current, ramp_charges())


def test_changed_step_reruns_the_current_sweeps(kit, corner, inverter_netlist, build_folder, spice_runs):
    # an empty cache of its own, so that no earlier run at either step is found
    paths = {CELL: inverter_netlist}
    characterise_cells(kit, corner, paths)
    spice_runs.clear()

    coarse = dataclasses.replace(kit, current_divisions=20)
    model = characterise_cells(coarse, corner, paths)[CELL]
    titles = sorted(" ".join(deck.splitlines()[0].split()[:3]) for deck in spice_runs)
    assert titles == ["flatnetdrive segment currents", "flatnetdrive stage summary"], titles
    count = len(csm.current_axis(corner.vdd, 20))
    for tables in model.tables.values():
        assert tables.current.shape == (count,) * tables.current.ndim
        assert len(tables.combined.axes[0]) == len(csm.current_axis(corner.vdd))
    for pull_down, pull_up in model.summary.values():
        assert pull_down.shape == pull_up.shape == (count, count)

    # and back: the cache serves the sweeps of the kit's own step
    spice_runs.clear()
    model = characterise_cells(kit, corner, paths)[CELL]
    assert spice_runs == []
    count = len(csm.current_axis(corner.vdd, kit.current_divisions))
    assert all(tables.current.shape[0] == count for tables in model.tables.values())
