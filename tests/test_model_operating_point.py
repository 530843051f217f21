import numpy as np
import pytest

from flatnetdrive import csm, kits, solver

# shares of vdd; the last two off the table grid
POINTS = [(1.0, 0.5), (0.0, 0.5), (1.0, 0.3125), (0.0, 0.6875)]


@pytest.fixture(scope="module")
def operating_points(spice, reference_models, inverter_netlist, corner):
    # each point, then one table step higher
    vdd = corner.vdd
    step = vdd / csm.GRID_DIVISIONS
    cases = [(vin, vout) for vin, vout in POINTS] + [(vin, vout + step / vdd) for vin, vout in POINTS]
    lines = [f"VDD vdd 0 {vdd}"]
    for number, (vin, vout) in enumerate(cases):
        lines += [f"X{number} y{number} a{number} vdd 0 sg13g2_inv_4",
                  f"VA{number} a{number} 0 {vin * vdd:.9g}",
                  f"VY{number} y{number} 0 {vout * vdd:.9g}"]
    vectors = [f"i(vy{number})" for number in range(len(cases))]
    deck = "\n".join(["* operating points with the output held", reference_models,
                      f".include {inverter_netlist}", *lines,
                      ".control", "set wr_singlescale", "set wr_vecnames", "op",
                      "wrdata op.txt " + " ".join(vectors), "quit", ".endc", ".end"])
    names, rows = spice(deck, "op.txt")
    currents = [float(rows[0, names.index(vector)]) for vector in vectors]
    return currents[:len(POINTS)], currents[len(POINTS):]


def model_current(model, vin, vout):
    arc = solver.ArcModel(model, "A", "Y", {})
    return solver.output_current(arc, vin * model.vdd, vout * model.vdd)


@pytest.mark.parametrize("number", range(len(POINTS)), ids=[f"in{a:g}_out{b:g}" for a, b in POINTS])
def test_model_current_against_operating_point(inverter_model, operating_points, number):
    vin, vout = POINTS[number]
    model = model_current(inverter_model, vin, vout)
    # a held source takes the current that the cell pushes into the load
    reference = operating_points[0][number]
    message = f"model {model * 1e6:.3f} uA, ngspice {reference * 1e6:.3f} uA"
    assert abs(model / reference - 1) < 0.01, message

    # output sense
    assert (model < 0) == (vin > 0.5) and (reference < 0) == (vin > 0.5), message
    assert abs(reference) > 1e-4, message


@pytest.mark.parametrize("number", range(len(POINTS)), ids=[f"in{a:g}_out{b:g}" for a, b in POINTS])
def test_one_table_step_off_is_caught(inverter_model, operating_points, number):
    vin, vout = POINTS[number]
    model = model_current(inverter_model, vin, vout)
    shifted = operating_points[1][number]
    assert abs(model / shifted - 1) > 0.01, \
        f"model {model * 1e6:.3f} uA, ngspice one step higher {shifted * 1e6:.3f} uA"


def test_wrong_kit_is_refused():
    with pytest.raises(kits.KitError):
        kits.load_kit("nokit")


def test_wrong_corner_is_refused(kit):
    with pytest.raises(kits.KitError):
        kit.corner("typ_1p20V_99C")
