import numpy as np
import pytest

from flatnetdrive import netlist, solver

RELATED, SIDE = "A", "B"
START = 20e-12
EDGE = 20e-12
LOAD = 1e-15
STOP = START + EDGE + 300e-12

# shares of vdd
HOLD = 0.10
AGREEMENT = 0.02
SETTLE = 1e-3

# cell, side level that blocks A, output rail while blocked
CELLS = [("sg13g2_nand2_1", 0, 1), ("sg13g2_nor2_2", 1, 0)]
CELL_IDS = [name for name, _, _ in CELLS]
EDGES = [True, False]
EDGE_IDS = ["a_rise", "a_fall"]


def deviation(output, level):
    return float(np.max(np.abs(output - level)))


def solve(model, side):
    arc = solver.ArcModel(model, RELATED, "Y", {SIDE: side})
    vdd = arc.vdd
    first = np.array([0.0 if rising else vdd for rising in EDGES])
    last = vdd - first
    initial = np.stack([solver.initial_state(arc, v, vdd / 2) for v in first])
    final = np.array([solver.initial_state(arc, v, vdd / 2)[-1] for v in last])
    ramp = solver.Ramp(first, last, np.full(len(EDGES), START), np.full(len(EDGES), EDGE))
    waves = solver.simulate(arc, ramp, np.full(len(EDGES), LOAD), initial, SETTLE * vdd, final)
    return {rising: (waves.time[n], waves.voltage[n][:, -1]) for n, rising in enumerate(EDGES)}


@pytest.fixture(scope="module")
def blocked(stacked_models):
    return {name: solve(stacked_models[name], level) for name, level, _ in CELLS}


@pytest.fixture(scope="module")
def sensitised(stacked_models):
    return {name: solve(stacked_models[name], 1 - level) for name, level, _ in CELLS}


@pytest.fixture(scope="module")
def transistors(spice, reference_models, stacked_netlists, kit, corner):
    vdd = corner.vdd
    lines = [f"VDD vdd 0 {vdd}"]
    vectors = {}
    for number, ((name, level, _), rising) in enumerate([(c, e) for c in CELLS for e in EDGES]):
        cell = netlist.parse_cell(stacked_netlists[name], name)
        first, last = (0.0, vdd) if rising else (vdd, 0.0)
        nets = {RELATED: f"a{number}", SIDE: "vdd" if level else "0", "Y": f"y{number}",
                cell.supply: "vdd", cell.ground: "0"}
        lines += [f"X{number} {' '.join(nets[port] for port in cell.ports)} {name}",
                  f"VA{number} a{number} 0 pwl(0 {first} {START:.6g} {first} {START + EDGE:.6g} {last})",
                  f"C{number} y{number} 0 {LOAD:g}"]
        vectors[name, rising] = f"v(y{number})"
    includes = [f".include {stacked_netlists[name]}" for name, _, _ in CELLS]
    deck = "\n".join(["* blocked input edges", reference_models,
                      kit.options(reltol="1e-5", abstol="1e-14", method="gear"), *includes, *lines,
                      ".control", "set wr_singlescale", "set wr_vecnames",
                      f"tran 0.1p {STOP:.6g} 0 0.2p",
                      "wrdata tran.txt " + " ".join(vectors.values()), "quit", ".endc", ".end"])
    names, rows = spice(deck, "tran.txt")
    return {key: (rows[:, 0], rows[:, names.index(vector)]) for key, vector in vectors.items()}


def label(name, rising):
    return f"{name} {RELATED} {'rise' if rising else 'fall'}"


@pytest.mark.parametrize("rising", EDGES, ids=EDGE_IDS)
@pytest.mark.parametrize("name, level, rail", CELLS, ids=CELL_IDS)
def test_model_holds_blocked_output(blocked, corner, name, level, rail, rising):
    time, output = blocked[name][rising]
    worst = deviation(output, rail * corner.vdd)
    assert time[-1] >= START + EDGE
    assert worst <= HOLD * corner.vdd, \
        f"{label(name, rising)} with {SIDE} = {level}: model Y {worst * 1e3:.1f} mV off its rail"


@pytest.mark.parametrize("rising", EDGES, ids=EDGE_IDS)
@pytest.mark.parametrize("name, level, rail", CELLS, ids=CELL_IDS)
def test_transistors_hold_blocked_output(transistors, corner, name, level, rail, rising):
    _, output = transistors[name, rising]
    worst = deviation(output, rail * corner.vdd)
    assert worst <= HOLD * corner.vdd, \
        f"{label(name, rising)} with {SIDE} = {level}: ngspice Y {worst * 1e3:.1f} mV off its rail"


@pytest.mark.parametrize("rising", EDGES, ids=EDGE_IDS)
@pytest.mark.parametrize("name, level, rail", CELLS, ids=CELL_IDS)
def test_blocked_disturbance_against_ngspice(blocked, transistors, corner, name, level, rail, rising):
    model = deviation(blocked[name][rising][1], rail * corner.vdd)
    reference = deviation(transistors[name, rising][1], rail * corner.vdd)
    assert abs(model - reference) <= AGREEMENT * corner.vdd, \
        (f"{label(name, rising)} with {SIDE} = {level}: Y off its rail by {model * 1e3:.1f} mV in the model, "
         f"{reference * 1e3:.1f} mV in ngspice")


@pytest.mark.parametrize("rising", EDGES, ids=EDGE_IDS)
@pytest.mark.parametrize("name, level, rail", CELLS, ids=CELL_IDS)
def test_sensitised_output_breaks_the_hold(sensitised, corner, name, level, rail, rising):
    _, output = sensitised[name][rising]
    moved = deviation(output, output[0])
    assert moved > HOLD * corner.vdd, \
        f"{label(name, rising)} with {SIDE} = {1 - level}: model Y moves {moved * 1e3:.1f} mV"
