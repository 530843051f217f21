import tomllib
from pathlib import Path

import numpy as np
import pytest

from flatnetdrive import arcs, kits, liberty, solver, transient

with open(Path(__file__).parent / "cases" / "inv_4_edges.toml", "rb") as handle:
    GROUPS = [[tuple(point) for point in group["points"]] for group in tomllib.load(handle)["group"]]
POINTS = [point for group in GROUPS for point in group]
EDGES = [True, False]


@pytest.fixture(scope="module")
def bound():
    with open(kits.ROOT / "signoff" / "ihp-sg13g2.limits.toml", "rb") as handle:
        limits = tomllib.load(handle)["limits"]
    share, floor = limits["arc_error_pct"] / 100, limits["arc_error_ps"] * 1e-12
    return lambda truth: np.maximum(share * np.abs(truth), floor)


@pytest.fixture(scope="module")
def truth(kit, corner, inverter_netlist, inverter_arc, thresholds):
    found = {}
    for group in GROUPS:
        cases = [(slew, load, rising) for rising in EDGES for slew, load in group]
        results = transient.arc_edges(kit, corner, str(inverter_netlist), "sg13g2_inv_4", inverter_arc,
                                      thresholds, cases)
        for (slew, load, rising), result in zip(cases, results):
            found[rising, slew, load] = result
    return found


@pytest.fixture(scope="module")
def solved(inverter_model, inverter_arc, thresholds):
    slews = np.array([slew for slew, _ in POINTS])
    loads = np.array([load for _, load in POINTS])
    found = {}
    for rising in EDGES:
        edge = arcs.solve_edge(inverter_model, inverter_arc, thresholds, slews, loads, rising)
        for number, (slew, load) in enumerate(POINTS):
            found[rising, slew, load] = dict(delay=edge.delay[number], transition=edge.transition[number])
    return found


def label(rising, slew, load):
    return f"input {'rise' if rising else 'fall'} {slew * 1e12:g} ps {load * 1e15:g} fF"


@pytest.mark.parametrize("rising", EDGES, ids=["input_rise", "input_fall"])
@pytest.mark.parametrize("slew, load", POINTS, ids=[f"{s * 1e12:g}ps_{c * 1e15:g}fF" for s, c in POINTS])
@pytest.mark.parametrize("quantity", ["delay", "transition"])
def test_model_within_arc_bound(solved, truth, bound, rising, slew, load, quantity):
    model = float(solved[rising, slew, load][quantity])
    reference = float(truth[rising, slew, load][quantity])
    limit = float(bound(reference))
    assert abs(model - reference) <= limit, \
        (f"{label(rising, slew, load)} {quantity}: model {model * 1e12:.3f} ps, ngspice {reference * 1e12:.3f} ps, "
         f"bound {limit * 1e12:.3f} ps")


@pytest.mark.parametrize("quantity", ["delay", "transition"])
def test_swapped_edge_breaks_the_bound(solved, truth, bound, quantity):
    # heavy load
    slew, load = POINTS[-1]
    model = float(solved[True, slew, load][quantity])
    other = float(truth[False, slew, load][quantity])
    assert abs(model - other) > float(bound(other)), \
        f"input rise {quantity} {model * 1e12:.2f} ps against input fall {other * 1e12:.2f} ps"


@pytest.fixture(scope="module")
def energies(inverter_model, inverter_arc, thresholds, kit, corner, inverter_netlist):
    slew, load, vdd = liberty.REFERENCE_SLEW, liberty.REFERENCE_LOAD, corner.vdd
    cases = [(slew, load, rising) for rising in EDGES]
    results = transient.arc_edges(kit, corner, str(inverter_netlist), "sg13g2_inv_4", inverter_arc,
                                  thresholds, cases)
    model = {}
    reference = {}
    for rising, result in zip(EDGES, results):
        model[rising] = float(arcs.solve_edge(inverter_model, inverter_arc, thresholds, [slew], [load],
                                              rising).energy[0])
        # load charged on the falling input
        reference[rising] = result["supply_charge"] * vdd - (0.0 if rising else load * vdd ** 2)
    return model, reference


def test_internal_energy_of_both_edges(energies):
    model, reference = energies
    total, reference_total = sum(model.values()), sum(reference.values())
    assert reference_total > 0, f"transistor internal energy {reference_total * 1e15:.3f} fJ"
    assert abs(total / reference_total - 1) < 0.10, \
        f"model {total * 1e15:.3f} fJ, transistors {reference_total * 1e15:.3f} fJ"


@pytest.mark.parametrize("rising", EDGES, ids=["input_rise", "input_fall"])
def test_internal_energy_per_edge(energies, corner, rising):
    model, reference = energies
    tolerance = 0.10 * sum(reference.values())
    swapped = liberty.REFERENCE_LOAD * corner.vdd ** 2 * (1 if rising else -1)
    message = (f"model {model[rising] * 1e15:.3f} fJ, transistors {reference[rising] * 1e15:.3f} fJ, "
               f"tolerance {tolerance * 1e15:.3f} fJ")
    assert abs(model[rising] - reference[rising]) < tolerance, message

    # load counted on the other edge
    assert abs(model[rising] - (reference[rising] - swapped)) > tolerance, message


FINE_STEP = 0.2e-12


def test_transistor_edges_resolve_a_fast_output(spice, reference_models, kit, corner, inverter_netlist,
                                                inverter_arc, thresholds):
    slew, load, vdd = 200e-12, 1e-15, corner.vdd
    lower, upper = thresholds.slew_levels(True)
    duration = slew * thresholds.slew_derate_from_library / (upper - lower)
    start = 20e-12
    lines = [f"VDD vdd 0 {vdd}"]
    for number, (first, last) in enumerate([(0.0, vdd), (vdd, 0.0)]):
        lines += [f"X{number} y{number} a{number} vdd 0 sg13g2_inv_4",
                  f"VA{number} a{number} 0 pwl(0 {first} {start:.6g} {first} {start + duration:.6g} {last})",
                  f"C{number} y{number} 0 {load:g}"]
    deck = "\n".join(["* fine transient of one point", reference_models,
                      kit.options(reltol="1e-5", abstol="1e-14", method="gear"), f".include {inverter_netlist}", *lines,
                      ".control", "set wr_singlescale", "set wr_vecnames",
                      f"tran 1p {start + duration + 1e-9:.6g} 0 {FINE_STEP:g}",
                      "wrdata tran.txt v(y0) v(y1)", "quit", ".endc", ".end"])
    names, rows = spice(deck, "tran.txt")
    time = rows[:, 0]
    ours = []
    for number, rising in enumerate(EDGES):
        output = rows[:, names.index(f"v(y{number})")]
        low, high = thresholds.slew_levels(not rising)
        edge = abs(solver.crossing(time, output, high * vdd, not rising)
                   - solver.crossing(time, output, low * vdd, not rising))
        ours.append(edge / thresholds.slew_derate_from_library)

    theirs = transient.arc_edges(kit, corner, str(inverter_netlist), "sg13g2_inv_4", inverter_arc, thresholds,
                                 [(slew, load, rising) for rising in EDGES])
    for rising, fine, result in zip(EDGES, ours, theirs):
        assert abs(result["transition"] / fine - 1) < 0.01, \
            (f"input {'rise' if rising else 'fall'}: arc_edges {result['transition'] * 1e12:.2f} ps, "
             f"{FINE_STEP * 1e12:g} ps steps {fine * 1e12:.2f} ps")
