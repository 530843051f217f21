import itertools

import numpy as np
import pytest

from flatnetdrive import arcs, csm, liberty, netlist, ngspice
from flatnetdrive.solver import SolverError

EBUFN = "sky130_fd_sc_hd__ebufn_4"
DRIVEN = {(0, 0): (0,), (0, 1): ("z",), (1, 0): (1,), (1, 1): ("z",)}


def states_run(kit, corner_name, path):
    """The cell-state runs of ebufn_4: truth table, mid-supply currents and node voltages."""
    corner = kit.corner(corner_name)
    cell = netlist.parse_cell(path, EBUFN)
    truth, _, voltages, _ = csm.cell_states(kit, corner, {EBUFN: cell}, {EBUFN: path})[EBUFN]
    return cell, corner, truth, voltages


def held_currents(kit, corner_name, path):
    """Current that ebufn_4 delivers into a source holding Z at the supply (r) and at half of it (m)."""
    corner = kit.corner(corner_name)
    cell = netlist.parse_cell(path, EBUFN)
    deck = csm._Deck(kit, corner)
    for vector in ((1, 0), (1, 1)):
        for mode, share in (("r", 1.0), ("m", 0.5)):
            tag = f"{vector_tag(cell, vector)}{mode}"
            nets = netlist.instance_nets(cell, tag, dict(zip(cell.inputs, vector)))
            deck.lines += [f"X{tag} {' '.join(nets)} {EBUFN}", f"V{tag}DD {tag}_vdd 0 {corner.vdd}",
                           f"V{tag}Z {tag}_Z 0 {share * corner.vdd}"]
            deck.vectors.append(f"i(v{tag}z)")
    text = deck.cell_text("held outputs", [path], "cell_states.sp", tolerances=csm.FORCED_TOLERANCES,
                          analysis="op", control="write held.raw")
    return cell, ngspice.run(text, kit.name, ["held.raw"], init=kit.spice_init,
                             keep={"held.raw": deck.vectors})["held.raw"]


def vector_tag(cell, vector):
    vectors = list(itertools.product((0, 1), repeat=len(cell.inputs)))
    return f"c0v{vectors.index(tuple(vector))}"


@pytest.fixture(scope="module")
def low_supply_states(sky130_kit, sky130_netlists):
    path = sky130_netlists[EBUFN]
    return {name: states_run(sky130_kit, name, path) for name in ("tt_025C_1v40", "tt_125C_1v40")}


def test_function_finder_ignores_where_a_floating_output_parks(sky130_kit, low_supply_states):
    parked = {}
    for name, (cell, corner, truth, voltages) in low_supply_states.items():
        assert cell.inputs == ["A", "TE_B"]
        assert truth == DRIVEN, f"{name}: {truth}"
        verilog = netlist.verilog_truth(sky130_kit, EBUFN, cell.inputs, cell.outputs)
        assert {v: tuple("z" if level in ("x", "z") else level for level in row) for v, row in verilog.items()} == truth
        parked[name] = voltages[(1, 1)]["Z"] / corner.vdd
    # a disabled Z with A high and its pin open parks where a level would read 0 at 25 C and 1
    # when hot, and the finder still calls it high impedance
    assert 0 < parked["tt_025C_1v40"] < 0.1, parked
    assert parked["tt_125C_1v40"] > 0.9, parked
    assert liberty.function_string(["A", "TE_B"], ["Z"], DRIVEN, "Z") == "A"
    assert liberty.function_string(["A", "TE_B"], ["Z"], DRIVEN, "Z", "z") == "TE_B"


def test_held_rail_cannot_tell_a_disabled_driver(sky130_kit, sky130_netlists):
    cell, table = held_currents(sky130_kit, "tt_025C_1v80", sky130_netlists[EBUFN])

    def current(vector, mode):
        # delivered by the cell into the source that holds Z
        return float(table[f"i(v{vector_tag(cell, vector)}{mode}z)"][0])

    # A = 1 drives Z high: at the driven rail both states carry picoamperes
    at_rail = (current((1, 0), "r"), current((1, 1), "r"))
    assert max(abs(value) for value in at_rail) < 1e-9, at_rail
    at_half = (current((1, 0), "m"), current((1, 1), "m"))
    assert at_half[0] > 100e-6, at_half
    assert abs(at_half[1]) < 1e-6 * at_half[0], at_half
    assert abs(at_half[0]) > 1e4 * max(abs(value) for value in at_rail)


def ramp_current(ratios, times=None):
    times = np.linspace(0, 1e-9, len(ratios)) if times is None else times
    return times, 2e-4 * np.asarray(ratios, float)


def test_disable_time_at_the_share():
    time, current = ramp_current([1.0, 1.0, 0.5, 0.2, 0.05, 0.0])
    found = arcs.disable_time(time, current)
    # 0.2 to 0.05 between 0.6 and 0.8 ns, 0.1 reached two thirds of the way
    assert found == pytest.approx(0.6e-9 + (2 / 3) * 0.2e-9, rel=1e-9)
    # a pull-down driver's current is negative and falls the same way
    assert arcs.disable_time(time, -current) == pytest.approx(found, rel=1e-9)


def test_disable_time_just_past_the_share():
    time, current = ramp_current([1.0, 0.6, 0.3, 0.1001, 0.1001])
    with pytest.raises(SolverError, match="never falls"):
        arcs.disable_time(time, current)
    time, current = ramp_current([1.0, 0.6, 0.3, 0.0999, 0.0999])
    assert arcs.disable_time(time, current) > 0


def test_disable_time_takes_the_last_fall():
    time, current = ramp_current([1.0, 0.05, 0.5, 0.05, 0.0])
    assert arcs.disable_time(time, current) == pytest.approx(0.5e-9 + (0.4 / 0.45) * 0.25e-9, rel=1e-9)
    time, current = ramp_current([1.0, 0.05, 0.0, 0.3])
    with pytest.raises(SolverError, match="rises again"):
        arcs.disable_time(time, current)


@pytest.mark.parametrize("values", [[0.0, 0.0, 0.0], [np.nan, 0.5, 0.0], [1.0, np.nan, 0.0], []])
def test_disable_time_refuses_a_garbled_current(values):
    time = np.linspace(0, 1e-9, len(values)) if values else np.array([])
    with pytest.raises(SolverError):
        arcs.disable_time(time, 1e-4 * np.array(values))


def test_three_state_arcs_of_ebufn(sky130_models):
    model = sky130_models[EBUFN]
    found = {(arc.kind, arc.side, arc.sense, arc.edge_word(model)) for arc in arcs.find_arcs(model)
             if arc.three_state}
    assert found == {
        (arcs.ENABLE, (("A", 0),), "negative_unate", "fall"),
        (arcs.ENABLE, (("A", 1),), "negative_unate", "rise"),
        (arcs.DISABLE, (("A", 0),), "positive_unate", "rise"),
        (arcs.DISABLE, (("A", 1),), "positive_unate", "fall"),
    }
    _, defaults = liberty.liberty_arcs(model)
    groups = {(arc.related, arc.kind, arc.sense) for arc, _ in defaults}
    assert groups == {("TE_B", arcs.ENABLE, "negative_unate"), ("TE_B", arcs.DISABLE, "positive_unate")}


def test_enable_edge_starts_at_the_opposite_rail(sky130_models, sky130_thresholds):
    model = sky130_models[EBUFN]
    arc = next(arc for arc in arcs.find_arcs(model) if arc.kind == arcs.ENABLE and dict(arc.side) == {"A": 1})
    edge = arcs.solve_edge(model, arc, sky130_thresholds, [50e-12], [5e-15], arc.input_rising)
    output = edge.waves.voltage[0][:, edge.network.output]
    assert output[0] < 0.01 * model.vdd
    assert output[-1] > 0.99 * model.vdd
    # the pull-up stack node is stranded near the devices' threshold once Z has been pulled low
    start = model.start_voltages((1, 1), "TE_B")
    assert 0.1 * model.vdd < start["a_320_309"] < 0.5 * model.vdd, start
    with pytest.raises(SolverError, match="one input edge"):
        arcs.solve_edge(model, arc, sky130_thresholds, [50e-12], [5e-15], not arc.input_rising)


AC_FREQUENCY = 100e6
AC_POINTS = 9


def ac_capacitance(kit, corner, path, levels):
    """Capacitance at Z from an AC analysis at evenly spaced output voltages, with TE_B high."""
    cell = netlist.parse_cell(path, EBUFN)
    voltages = np.linspace(0, corner.vdd, AC_POINTS)
    lines = [f".include {path}", f"VHI vhi 0 {corner.vdd}"]
    names = []
    for number, voltage in enumerate(voltages):
        tag = f"k{number}"
        lines.append(f"X{tag} {' '.join(netlist.instance_nets(cell, tag, levels))} {EBUFN}")
        lines.append(f"V{tag}DD {tag}_vdd 0 {corner.vdd}")
        lines.append(f"V{tag}Z {tag}_Z 0 dc {voltage:.6g} ac 1")
        names.append(f"c{number}")
    models, osdi = kit.model_files()
    header = ngspice.deck_header(f"ebufn_4 disabled output ac {corner.name}", list(models) + list(osdi) + [path])
    text = ngspice.render("cell_states.sp", header=header, options=kit.options(reltol=kit.reltol, **csm.FINE),
                          models="\n".join(kit.model_lines(corner)), temp=f"{corner.temp:g}",
                          netlist="\n".join(lines),
                          analysis=f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}",
                          control="\n".join(["set wr_singlescale", "set wr_vecnames"]
                                            + [f"let c{number} = imag(i(v{tag}z))" for number, tag in
                                               enumerate(f"k{n}" for n in range(len(voltages)))]
                                            + [f"wrdata ac.txt {' '.join(names)}"]))
    table = ngspice.run(text, kit.name, ["ac.txt"], init=kit.spice_init, keep={"ac.txt": names})["ac.txt"]
    # the source current flows out of Z, so the cell's admittance is its negative
    caps = np.array([-float(table[name][0]) for name in names]) / (2 * np.pi * AC_FREQUENCY)
    return voltages, caps


@pytest.mark.parametrize("a_level", [0, 1])
def test_disabled_capacitance_against_ac(sky130_kit, sky130_corner, sky130_netlists, sky130_models, a_level):
    model = sky130_models[EBUFN]
    voltages, caps = ac_capacitance(sky130_kit, sky130_corner, sky130_netlists[EBUFN], {"A": a_level, "TE_B": 1})
    swing = np.trapezoid(caps, voltages) / sky130_corner.vdd
    rise, fall = model.disabled_cap["Z"][(a_level, 1)]
    measured = 0.5 * (rise + fall)
    # the charge over the swing is the mean of the small-signal capacitance over the swing, and
    # 15% sits well inside a factor of 2 while leaving room for the stack node that a falling
    # ramp strands above the rail
    assert measured == pytest.approx(swing, rel=0.15), (
        f"A = {a_level}: charge over the swing {measured * 1e15:.3f} fF, ac mean {swing * 1e15:.3f} fF, "
        f"ac {np.round(caps * 1e15, 3)} fF")


@pytest.mark.parametrize("caps", [
    {(0, 1): (8e-15, 8.2e-15), (1, 1): (9.8e-15, 8.8e-15)},
    {(1, 1): (9.8e-15, 8.8e-15), (0, 1): (8e-15, 8.2e-15)},
])
def test_disabled_capacitance_takes_the_larger_state(caps):
    assert liberty.disabled_capacitance(EBUFN, "Z", caps) == pytest.approx(9.3e-15)


@pytest.mark.parametrize("caps", [None, {}, {(0, 1): (8e-15, np.nan)}, {(0, 1): (-1e-15, -1e-15)}])
def test_disabled_capacitance_refuses_a_missing_or_garbled_value(caps):
    with pytest.raises(liberty.LibertyError):
        liberty.disabled_capacitance(EBUFN, "Z", caps)
