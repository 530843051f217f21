import copy
import dataclasses

import numpy as np
import pytest

from flatnetdrive import arcs, build, csm, solver

SLEW = 10e-12
LOAD = 100e-15


def by_network(model):
    return {tables.network: tables for tables in model.tables.values()}


def swapped(model):
    # each branch takes the other network's tables, which share its rail-referenced frame
    networks = by_network(model)
    other = {"pull_down": networks["pull_up"], "pull_up": networks["pull_down"]}
    return {key: csm.BranchTables(key, tables.network, tables.roles, tables.vdd,
                                  other[tables.network].current, other[tables.network].charges)
            for key, tables in model.tables.items()}


def with_tables(model, tables):
    changed = dataclasses.replace(model, tables=dict(tables), op_check=copy.deepcopy(model.op_check))
    return csm.recheck_operating_point(changed)


@pytest.fixture(scope="module")
def swapped_model(inverter_model):
    return with_tables(inverter_model, swapped(inverter_model))


def output_current(model, vin):
    return solver.output_current(solver.ArcModel(model, "A", "Y", {}), vin, model.vdd / 2)


def test_swap_exchanges_the_networks(inverter_model, swapped_model):
    vdd = inverter_model.vdd
    down, up = output_current(inverter_model, vdd), output_current(inverter_model, 0.0)
    swapped_down, swapped_up = output_current(swapped_model, vdd), output_current(swapped_model, 0.0)

    # mirrored currents
    assert swapped_down == pytest.approx(-up, rel=1e-9, abs=0), \
        f"swapped pull-down {swapped_down:.4e} A, true pull-up {up:.4e} A"
    assert swapped_up == pytest.approx(-down, rel=1e-9, abs=0), \
        f"swapped pull-up {swapped_up:.4e} A, true pull-down {down:.4e} A"
    assert abs(down) > 1.2 * abs(up), f"pull-down {down:.4e} A should beat pull-up {up:.4e} A, else the swap shows nothing"


@pytest.mark.parametrize("input_rising", [True, False], ids=["input_rise", "input_fall"])
def test_swapped_model_switches_with_other_delays(inverter_model, swapped_model, inverter_arc, thresholds,
                                                  input_rising):
    true = arcs.solve_edge(inverter_model, inverter_arc, thresholds, [SLEW], [LOAD], input_rising)
    changed = arcs.solve_edge(swapped_model, inverter_arc, thresholds, [SLEW], [LOAD], input_rising)
    delay, swapped_delay = float(true.delay[0]), float(changed.delay[0])
    assert np.isfinite(swapped_delay) and swapped_delay > 0, f"swapped delay {swapped_delay}"

    ratio = swapped_delay / delay
    message = f"delay {delay * 1e12:.2f} ps, swapped {swapped_delay * 1e12:.2f} ps, ratio {ratio:.3f}"
    assert abs(ratio - 1) > 0.15, message

    # weaker network now discharges
    assert (ratio > 1) == input_rising, message


def test_op_check_rejects_swapped_tables(inverter_model, swapped_model):
    true_error = csm.op_check_error(inverter_model)
    swapped_error = csm.op_check_error(swapped_model)
    assert true_error < build.OP_CHECK_LIMIT / 100, f"true model op error {true_error:.3e}"
    assert swapped_error > build.OP_CHECK_LIMIT, f"swapped model op error {swapped_error:.3e}"


def test_op_check_redone_on_true_tables_matches(inverter_model):
    again = with_tables(inverter_model, inverter_model.tables)
    assert again.op_check == inverter_model.op_check


def entry(model_a, ngspice_a=1e-3):
    return dict(vector=[1], model_a=model_a, ngspice_a=ngspice_a)


@pytest.mark.parametrize("order", [("good", "bad"), ("bad", "good")])
def test_op_check_error_takes_the_worst_entry(inverter_model, order):
    entries = {"good": entry(1.001e-3), "bad": entry(0.97e-3)}
    model = dataclasses.replace(inverter_model, op_check={name: entries[name] for name in order})
    assert csm.op_check_error(model) == pytest.approx(0.03, rel=1e-9, abs=0)


@pytest.mark.parametrize("model_a, over", [(1.0101e-3, True), (1.0099e-3, False),
                                           (0.9899e-3, True), (0.9901e-3, False)])
def test_op_check_limit_edges(inverter_model, model_a, over):
    model = dataclasses.replace(inverter_model, op_check={"only": entry(model_a)})
    error = csm.op_check_error(model)
    assert (error > build.OP_CHECK_LIMIT) == over, f"model {model_a:.5e} A gives error {error:.5f}"


@pytest.mark.parametrize("op_check", [{}, {"dead": entry(1e-3, ngspice_a=0.0)}], ids=["none", "no_current"])
def test_op_check_error_refuses_missing_check(inverter_model, op_check):
    model = dataclasses.replace(inverter_model, op_check=op_check)
    with pytest.raises(csm.ModelError):
        csm.op_check_error(model)


@pytest.mark.parametrize("garble", ["nan", "shape"])
def test_garbled_current_table_is_refused(inverter_model, garble):
    tables = by_network(inverter_model)["pull_down"]
    current = tables.current.copy()
    if garble == "nan":
        current[3, 5] = np.nan
    else:
        current = current[:, :-1]
    with pytest.raises(ValueError):
        csm.BranchTables(tables.key, tables.network, tables.roles, tables.vdd, current, tables.charges)
