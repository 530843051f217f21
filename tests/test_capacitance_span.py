import numpy as np

from flatnetdrive import csm

VDD = 1.0


def branch(slope):
    current = np.zeros((len(csm.current_axis(VDD)),) * 2)
    fine, held = csm.charge_axis(VDD), csm.held_axis(VDD)
    # every row rises along the ramped axis: 1 fF at 0 V plus `slope` per volt
    gate = np.broadcast_to((1e-15 + slope * fine)[:, None, None], (len(fine), len(held), 3)).copy()
    gates = csm.gate_axis(VDD)
    outer = np.broadcast_to((1e-15 + slope * fine)[None, :, None], (len(gates), len(fine), 3)).copy()
    return csm.BranchTables("b", "pull_down", ("gate", "outer"), VDD, current, {"gate": gate, "outer": outer})


def capacitance(table, gate, outer):
    # quantity 1 + column * rows + row: column 1 (outer), row 1 (outer)
    value, _ = table.combined.evaluate(np.array([[gate, outer]]), gradient=False)
    return float(value[0, 1 + 1 * 3 + 1])


def test_capacitance_follows_the_ramp_inside_its_span():
    table = branch(-4e-15)
    assert abs(capacitance(table, 0.5, 0.9) - (1e-15 - 4e-15 * 0.9)) < 1e-18


def test_capacitance_holds_its_edge_value_past_the_span():
    # carried on linearly this row would turn negative at 1.15 vdd and beyond
    table = branch(-4e-15)
    edge = 1e-15 - 4e-15 * 1.1
    # the spline through the held grid values rounds the corner at the span by under 0.2%,
    # where a linear continuation is 6% off at 1.15 vdd
    for outer in (1.1 + 1e-3, 1.15, 1.2, 1.3):
        assert abs(capacitance(table, 0.5, outer) - edge) < 2e-3 * abs(edge), outer
    below = 1e-15 - 4e-15 * -0.1
    for outer in (-0.1 - 1e-3, -0.2, -0.3):
        assert abs(capacitance(table, 0.5, outer) - below) < 2e-3 * abs(below), outer
