import dataclasses
import subprocess

import pytest

from flatnetdrive import csm, kits, netlist, ngspice, outcap

EBUFN = "sky130_fd_sc_hd__ebufn_4"
LIMITS = (kits.ROOT / "signoff" / "sky130hd.limits.toml").read_text()


def project(tmp_path, *options):
    """A project root with the sky130 limits and one configuration per given options text."""
    folder = tmp_path / "project" / "signoff"
    folder.mkdir(parents=True)
    (folder / "sky130hd.limits.toml").write_text(LIMITS)
    for number, text in enumerate(options):
        name = "sky130hd" if number == 0 else f"nokit{number}"
        (folder / f"{name}.toml").write_text(f'include = "signoff/{name}.limits.toml"\n{text}')
    return folder.parent


# reading the configuration

def test_gmin_read_from_the_configuration(tmp_path):
    root = project(tmp_path, '[spice]\noptions = "gmin=3e-19"\n')
    kit = kits.load_kit("sky130hd", root)
    assert kit.gmin == 3e-19
    assert kit.options(reltol="1e-5") == ".options reltol=1e-5 gmin=3e-19"


def test_committed_configurations_agree():
    assert kits.project_gmin() == kits.load_kit("sky130hd").gmin == kits.load_kit("ihp-sg13g2").gmin


@pytest.mark.parametrize("text", [
    "",
    "[spice]\ninclude = []\n",
    '[spice]\noptions = 1e-20\n',
    '[spice]\noptions = "gmin="\n',
    '[spice]\noptions = "gmin=tiny"\n',
    '[spice]\noptions = "gmin=1e-20 gmin=1e-21"\n',
    '[spice]\noptions = "gmin=1e-20 reltol=1e-4"\n',
    '[spice]\noptions = "gmin 1e-20"\n',
    '[spice]\noptions = "gmin=-1e-20"\n',
    '[spice]\noptions = "gmin=1e-3"\n',
    '[spice\noptions = "gmin=1e-20"\n',
], ids=["no-table", "no-options", "not-a-string", "empty", "word", "twice", "other-option", "no-equals",
        "negative", "too-large", "garbled-toml"])
def test_missing_or_garbled_gmin_fails(tmp_path, text):
    root = project(tmp_path, text)
    with pytest.raises(kits.KitError):
        kits.load_kit("sky130hd", root)


@pytest.mark.parametrize("first, second", [("1e-20", "1e-21"), ("1e-21", "1e-20")])
def test_configurations_with_different_gmin_cannot_build(tmp_path, first, second):
    root = project(tmp_path, f'[spice]\noptions = "gmin={first}"\n', f'[spice]\noptions = "gmin={second}"\n')
    with pytest.raises(kits.KitError, match="different gmin"):
        kits.load_kit("sky130hd", root)


def test_a_caller_cannot_choose_a_gmin(sky130_kit):
    with pytest.raises(kits.KitError):
        sky130_kit.options(gmin="1e-12")


# every deck carries it

def deck_texts(kit, path):
    corner = kit.corner("tt_n40C_1v40")
    cell = netlist.parse_cell(path, EBUFN)
    truth = {(0, 0): (0,), (0, 1): ("z",), (1, 0): (1,), (1, 1): ("z",)}
    texts = {}
    for name, make in (("free", csm.FreeDeck), ("forced", csm.ForcedDeck)):
        deck = make(kit, corner)
        deck.add_cell(0, cell)
        texts[name] = deck.text([path])
    disabled = csm.DisabledDeck(kit, corner)
    disabled.add_cell(0, cell, truth)
    texts["disabled"] = disabled.text([path])
    branch = next(b for stage in netlist.find_stages(cell) for segment in netlist.stage_segments(stage)
                  for b in segment.branches)
    for kind in ("currents", "charges"):
        deck = csm.BranchDeck(kit, corner, kind)
        getattr(deck, f"add_{kind}")(0, branch)
        texts[kind] = deck.text()
    ac = outcap.AcDeck(kit, corner)
    ac.add("k0", EBUFN, cell.ports, {"A": 1, "TE_B": 0}, "Z", corner.vdd / 2)
    texts["ac"] = ac.text([path])
    return texts


def test_every_deck_runs_at_the_kit_gmin(sky130_kit, sky130_netlists):
    path = sky130_netlists[EBUFN]
    for name, text in deck_texts(sky130_kit, path).items():
        ngspice.check_gmin(text, sky130_kit.gmin)
    # and the value comes from the kit, not from the deck writers
    other = dataclasses.replace(sky130_kit, gmin=3e-19)
    for name, text in deck_texts(other, path).items():
        ngspice.check_gmin(text, 3e-19)
        with pytest.raises(ngspice.SpiceError):
            ngspice.check_gmin(text, sky130_kit.gmin)


# a state that fails

def test_a_failing_state_is_named(sky130_kit, sky130_netlists):
    # ebufn_4 disabled with A low needs a transient operating point at tt_n40C_1v80
    kit = dataclasses.replace(sky130_kit, transient_op_states={})
    corner = kit.corner("tt_n40C_1v80")
    cell = netlist.parse_cell(sky130_netlists[EBUFN], EBUFN)
    with pytest.raises(csm.ModelError) as error:
        csm.cell_states(kit, corner, {EBUFN: cell}, {EBUFN: sky130_netlists[EBUFN]})
    message = str(error.value)
    for word in (EBUFN, "{'A': 0, 'TE_B': 1}", "tt_n40C_1v80", f"gmin {kit.gmin:g}"):
        assert word in message, message
    assert "{'A': 1, 'TE_B': 0}" not in message


def test_a_named_exception_must_set_every_input(sky130_kit, sky130_netlists):
    kit = dataclasses.replace(sky130_kit, transient_op_states={EBUFN: ({"A": 0},)})
    cell = netlist.parse_cell(sky130_netlists[EBUFN], EBUFN)
    with pytest.raises(csm.ModelError, match="does not set"):
        csm.excepted_vectors(kit, cell)


# the named exception against an operating point found another way

def test_transient_operating_point_of_the_exception_is_a_dc_solution(sky130_kit, sky130_netlists, tmp_path):
    corner = sky130_kit.corner("tt_n40C_1v80")
    path = sky130_netlists[EBUFN]
    cell = netlist.parse_cell(path, EBUFN)
    voltages = csm.cell_states(sky130_kit, corner, {EBUFN: cell}, {EBUFN: path})[EBUFN][2][(0, 1)]

    # the cell alone, started from those voltages by nodesets, must converge without a transient
    # operating point and stay there
    deck = csm.FreeDeck(sky130_kit, corner)
    deck.add_cell(0, cell, [(0, 1)])
    text = deck.text([path])
    tag = "xc0v1f"
    nodesets = [f".nodeset v({tag}.{net})={value:.9g}" for net, value in voltages.items() if net != "Z"]
    nodesets.append(f".nodeset v(c0v1f_z)={voltages['Z']:.9g}")
    text = text.replace(".control", "\n".join(nodesets) + "\n.control", 1)
    result = ngspice.run(text, sky130_kit.name, deck.outputs(), cache=False, init=sky130_kit.spice_init,
                         keep=deck.keep(), refuse=csm.NOT_SETTLED)["free.raw"]
    found = {net: float(result[f"v({tag}.{net.lower()})" if net != "Z" else "v(c0v1f_z)"][0]) for net in voltages}
    for net, value in voltages.items():
        assert abs(found[net] - value) < 5e-3, f"{net}: {value:.4f} V by the transient, {found[net]:.4f} V by nodesets"
