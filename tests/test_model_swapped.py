import dataclasses

import numpy as np
import pytest

from flatnetdrive import arcs, build, csm, netlist

SLEW = 10e-12
LOAD = 100e-15


def swapped(tables):
    return csm.StageTables(tables.vdd, tables.axis, tables.pull_up, tables.pull_down,
                           tables.cap_axes, tables.caps)


def with_tables(model, inverter_netlist, tables):
    # operating-point check redone on the new tables
    changed = dataclasses.replace(model, biases=dict(tables), op_check={})
    cell = netlist.parse_cell(inverter_netlist, model.cell)
    stages = netlist.find_stages(cell)
    plan = []
    op_currents = {}
    for number, key in enumerate(changed.biases):
        _, stage, switching, held = key.split("/", 3)
        levels = {net: int(level) for net, level in (item.split("=") for item in held.split(",") if item)}
        plan.append((number, csm.Bias(model.cell, int(stage), switching, levels)))
        entry = model.op_check[key]
        op_currents[tuple(entry["vector"])] = [entry["ngspice_a"]]
    changed.op_check = csm._op_check(changed, op_currents, plan, stages)
    return changed


@pytest.fixture(scope="module")
def swapped_model(inverter_model, inverter_netlist):
    tables = {key: swapped(value) for key, value in inverter_model.biases.items()}
    return with_tables(inverter_model, inverter_netlist, tables)


def test_swap_exchanges_the_networks(inverter_model, swapped_model):
    (key,) = inverter_model.biases
    true, changed = inverter_model.biases[key], swapped_model.biases[key]
    vdd = inverter_model.vdd
    down, _, _ = true.current(np.array(vdd), np.array(vdd / 2))
    up, _, _ = true.current(np.array(0.0), np.array(vdd / 2))
    swapped_down, _, _ = changed.current(np.array(vdd), np.array(vdd / 2))
    swapped_up, _, _ = changed.current(np.array(0.0), np.array(vdd / 2))

    # mirrored currents
    assert float(swapped_down) == pytest.approx(-float(up), rel=1e-9, abs=0), \
        f"swapped pull-down {float(swapped_down):.4e} A, true pull-up {float(up):.4e} A"
    assert float(swapped_up) == pytest.approx(-float(down), rel=1e-9, abs=0), \
        f"swapped pull-up {float(swapped_up):.4e} A, true pull-down {float(down):.4e} A"
    assert abs(float(down)) > 1.2 * abs(float(up)), \
        f"pull-down {float(down):.4e} A should beat pull-up {float(up):.4e} A, else the swap shows nothing"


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


def test_op_check_redone_on_true_tables_matches(inverter_model, inverter_netlist):
    again = with_tables(inverter_model, inverter_netlist, inverter_model.biases)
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
    (tables,) = inverter_model.biases.values()
    pull_down = tables.pull_down.copy()
    if garble == "nan":
        pull_down[3, 5] = np.nan
    else:
        pull_down = pull_down[:, :-1]
    with pytest.raises(ValueError):
        csm.StageTables(tables.vdd, tables.axis, pull_down, tables.pull_up, tables.cap_axes, tables.caps)
