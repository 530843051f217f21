import numpy as np
import pytest

from conftest import find_arc
from flatnetdrive import build, csm, solver

# (input, output) as shares of vdd, on the summary grid
POINTS = [(1.0, 0.5), (0.75, 0.25), (0.5, 0.5), (0.25, 0.75), (0.0, 0.5)]
ARCS = [("sg13g2_nor2_2", "A"), ("sg13g2_nor2_2", "B"), ("sg13g2_nand2_1", "A"), ("sg13g2_nand2_1", "B")]


def summary_current(model, arc, vin, vout):
    """Current into the load from the summary tables at grid points."""
    pull_down, pull_up = model.summary[csm.summary_key(arc.related, arc.output, dict(arc.side))]
    axis = csm.current_axis(model.vdd)
    i, j = (int(np.argmin(np.abs(axis - v))) for v in (vin, vout))
    assert abs(axis[i] - vin) < 1e-9 and abs(axis[j] - vout) < 1e-9, "point off the summary grid"
    mirror = len(axis) - 1
    return float(pull_up[mirror - i, mirror - j] - pull_down[i, j])


@pytest.mark.parametrize("cell, related", ARCS)
@pytest.mark.parametrize("vin, vout", POINTS)
def test_segments_reproduce_the_summary(stacked_models, cell, related, vin, vout):
    model = stacked_models[cell]
    arc = find_arc(model, related)
    network = solver.ArcModel(model, arc.related, arc.output, dict(arc.side))
    vdd = model.vdd
    segments = solver.output_current(network, vin * vdd, vout * vdd)
    summary = summary_current(model, arc, vin * vdd, vout * vdd)
    assert abs(segments - summary) <= 0.01 * abs(summary) + 1e-9, \
        f"stack nodes solved from the segments {segments * 1e6:.4f} uA, summary sweep {summary * 1e6:.4f} uA"


def test_summary_is_kept_for_every_arc(stacked_models):
    for model in stacked_models.values():
        keys = {csm.summary_key(a.related, a.output, dict(a.side)) for a in csm_arcs(model)}
        assert set(model.summary) == keys
        count = len(csm.current_axis(model.vdd))
        for pull_down, pull_up in model.summary.values():
            assert pull_down.shape == pull_up.shape == (count, count)
            assert np.all(np.isfinite(pull_down)) and np.all(np.isfinite(pull_up))


def csm_arcs(model):
    from flatnetdrive import arcs
    return arcs.find_arcs(model)


def test_operating_point_needs_the_stack_node_solved(stacked_models):
    # nand2_1's B arc: net1 sits near ground at the check's point; held at the output instead,
    # the model misses the ngspice current by far more than the build's limit
    model = stacked_models["sg13g2_nand2_1"]
    (entry,) = [e for e in model.op_check.values() if e["related"] == "B"]
    network = solver.ArcModel(model, "B", "Y", {"A": 1})
    vdd = model.vdd
    voltage = np.array([[vdd, vdd, vdd / 2, vdd / 2]])
    assert network.nodes == ["B", "A", "net1", "Y"]
    held = -float(network.evaluate(voltage, np.zeros(1), want_jacobian=False).current[0, -1])
    solved = -solver.output_current(network, vdd, vdd / 2)
    reference = entry["ngspice_a"]
    assert abs(solved / reference - 1) < build.OP_CHECK_LIMIT, f"solved {solved:.5e} A, ngspice {reference:.5e} A"
    assert abs(held / reference - 1) > build.OP_CHECK_LIMIT, f"held {held:.5e} A, ngspice {reference:.5e} A"
