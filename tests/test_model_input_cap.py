import math

import pytest

from flatnetdrive import arcs, liberty, transient

FREQUENCIES = (1e5, 1e6)


@pytest.fixture(scope="module")
def model_cap(inverter_model, inverter_arc, thresholds):
    # as the Liberty writer takes it
    caps = {}
    for input_rising, sign in ((True, 1), (False, -1)):
        edge = arcs.solve_edge(inverter_model, inverter_arc, thresholds, [liberty.REFERENCE_SLEW],
                               [liberty.REFERENCE_LOAD], input_rising)
        caps["rise" if input_rising else "fall"] = sign * float(edge.input_charge[0]) / inverter_model.vdd
    return caps


@pytest.fixture(scope="module")
def ac_caps(spice, reference_models, inverter_netlist, corner):
    vdd = corner.vdd
    lines = [f"VDD vdd 0 {vdd}"]
    names = []
    for level in (0.0, vdd):
        for output in ("loaded", "antiphase"):
            name = f"{output}{int(level > 0)}"
            lines.append(f"X{name} y{name} a{name} vdd 0 sg13g2_inv_4")
            lines.append(f"VA{name} a{name} 0 dc {level} ac 1")
            if output == "loaded":
                lines.append(f"C{name} y{name} 0 {liberty.REFERENCE_LOAD:g}")
            else:
                lines.append(f"VY{name} y{name} 0 dc {vdd - level} ac 1 180")
            names.append(name)
    deck = "\n".join([
        "* input capacitance by ac analysis",
        reference_models,
        f".include {inverter_netlist}",
        *lines,
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"ac dec 1 {FREQUENCIES[0]:g} {FREQUENCIES[1]:g}",
        "wrdata ac.txt " + " ".join(f"i(va{name})" for name in names),
        "quit",
        ".endc",
        ".end",
    ])
    _, rows = spice(deck, "ac.txt")
    frequency = rows[:, 0]
    caps = {}
    for number, name in enumerate(names):
        # real and imaginary columns
        caps[name] = -rows[:, 2 + 2 * number] / (2 * math.pi * frequency)
    return caps


def mean_over_levels(caps, output):
    return 0.5 * (caps[f"{output}0"] + caps[f"{output}1"])


def test_ac_is_at_low_frequency(ac_caps):
    for name, values in ac_caps.items():
        assert abs(values[1] / values[0] - 1) < 1e-3, \
            f"{name}: {values[0] * 1e15:.3f} fF at 100 kHz, {values[1] * 1e15:.3f} fF at 1 MHz"


def test_liberty_cap_against_ac(model_cap, ac_caps):
    # the swing moves the output against the input, so its charge sees the gate-drain
    # coupling twice: the reference drives the output in anti-phase
    model = 0.5 * (model_cap["rise"] + model_cap["fall"])
    reference = float(mean_over_levels(ac_caps, "antiphase")[0])
    assert abs(model / reference - 1) < 0.10, \
        f"Liberty C_in {model * 1e15:.3f} fF, ac with the output in anti-phase {reference * 1e15:.3f} fF"


def test_ac_with_the_output_held_misses_the_coupling(model_cap, ac_caps):
    # a loaded output stays at its rail and leaves out one count of the coupling
    model = 0.5 * (model_cap["rise"] + model_cap["fall"])
    loaded = float(mean_over_levels(ac_caps, "loaded")[0])
    assert abs(model / loaded - 1) > 0.10, \
        f"Liberty C_in {model * 1e15:.3f} fF, ac with the output loaded {loaded * 1e15:.3f} fF"


@pytest.fixture(scope="module")
def transistor_charge(kit, corner, inverter_netlist, inverter_arc, thresholds):
    cases = [(liberty.REFERENCE_SLEW, liberty.REFERENCE_LOAD, rising) for rising in (True, False)]
    rise, fall = transient.arc_edges(kit, corner, str(inverter_netlist), "sg13g2_inv_4", inverter_arc,
                                     thresholds, cases)
    return {"rise": rise["input_charge"], "fall": fall["input_charge"]}


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_liberty_cap_against_transistors(model_cap, transistor_charge, corner, edge):
    sign = 1 if edge == "rise" else -1
    reference = sign * transistor_charge[edge] / corner.vdd
    model = model_cap[edge]
    assert reference > 0 and model > 0, f"{edge}: model {model:.4e} F, transistors {reference:.4e} F"
    assert abs(model / reference - 1) < 0.05, \
        f"{edge}: model {model * 1e15:.3f} fF, transistors {reference * 1e15:.3f} fF"


def test_transistor_edges_need_the_netlist(kit, corner, inverter_arc, thresholds, tmp_path):
    with pytest.raises(FileNotFoundError):
        transient.arc_edges(kit, corner, str(tmp_path / "sg13g2_inv_4.spice"), "sg13g2_inv_4", inverter_arc,
                            thresholds, [(liberty.REFERENCE_SLEW, liberty.REFERENCE_LOAD, True)])
