from pathlib import Path

import numpy as np
import pytest

from flatnetdrive import kits, netlist, ngspice

FIXTURES = Path(__file__).parent / "fixtures"

# the swinging node is the side whose diffusion differs between fingers: buf_8's X5 is turned
# round with its large diffusion on VGND, and nor2_2's X3 has 0.3808 against 0.2128 pm2 on net1
BRANCHES = [
    ("sky130hd", "tt_025C_1v80", "sky130_fd_sc_hd__buf_8", None, "a_27_47", ("VGND", "X")),
    ("ihp-sg13g2", "typ_1p20V_25C", "sg13g2_nor2_2", FIXTURES / "sg13g2_nor2_2.spice", "B", ("net1", "Y")),
]


def fingers_of(kit, cell_name, path, gate, nodes):
    path = path or netlist.extract(kit, [cell_name])[cell_name]
    cell = netlist.parse_cell(path, cell_name)
    found = [t for t in cell.transistors if t.gate == gate and {t.drain, t.source} == set(nodes)]
    assert len({t.polarity for t in found}) == 1 and len(found) > 1, f"{cell_name}: fingers {found}"
    return found


def device_lines(devices, suffix, rename):
    lines = []
    for device in devices:
        name, rest = device.line(rename).split(" ", 1)
        lines.append(f"{name}{suffix} {rest}")
    return lines


def run_pair(kit, corner, fingers, nodes):
    """Drain current of the fingers and of their merged form: the drain swings with the
    device off (charge only), then the gate turns it on (channel current)."""
    vdd = corner.vdd
    swinging, held = nodes
    pull_up = fingers[0].polarity == "p"
    rail = "vhi" if pull_up else "0"

    def level(share):
        return vdd * (1 - share) if pull_up else vdd * share

    lines = [f"VHI vhi 0 {vdd}",
             f"VD d 0 pwl(0 {level(0)} 1n {level(1)} 2n {level(1)})",
             f"VG g 0 pwl(0 {level(0)} 1n {level(0)} 2n {level(1)})"]
    for tag, devices in (("s", fingers), ("m", netlist.merged_fingers(fingers))):
        lines.append(f"VM{tag} d {tag}_d 0")
        rename = {swinging: f"{tag}_d", held: rail, fingers[0].gate: "g", fingers[0].bulk: rail}
        lines += device_lines(devices, tag, rename)
    models, osdi = kit.model_files()
    header = ngspice.deck_header(f"flatnetdrive finger merge {kit.name} {corner.name}", list(models) + list(osdi))
    text = "\n".join([header, *kit.model_lines(corner), f".temp {corner.temp:g}",
                      kit.options(reltol=kit.reltol, method="gear"), *lines,
                      ".control", "set num_threads=1", "tran 2p 2n 0 2p", "write fingers.raw", "quit",
                      ".endc", ".end"])
    table = ngspice.run(text, kit.name, ["fingers.raw"], init=kit.spice_init)["fingers.raw"]
    return table["time"], table["i(vms)"], table["i(vmm)"]


@pytest.mark.parametrize("kit_name, corner_name, cell, path, gate, nodes", BRANCHES, ids=[b[0] for b in BRANCHES])
def test_merged_fingers_carry_the_same_current_and_charge(kit_name, corner_name, cell, path, gate, nodes):
    kit = kits.load_kit(kit_name)
    corner = kit.corner(corner_name)
    time, separate, merged = run_pair(kit, corner, fingers_of(kit, cell, path, gate, nodes), nodes)
    # the first steps of the run differ by the start-up of two circuits of different size
    for phase, chosen in (("drain swing, device off", (time > 10e-12) & (time < 1e-9)),
                          ("gate swing", time >= 1e-9)):
        scale = np.max(np.abs(separate[chosen]))
        difference = np.max(np.abs(merged[chosen] - separate[chosen]))
        assert scale > 1e-6, f"{phase}: the fingers carry only {scale:.3g} A"
        assert difference <= 1e-4 * scale, f"{phase}: merged fingers differ by {difference:.3g} A of {scale:.3g} A"


def test_merged_fingers_keep_the_summed_diffusion():
    cell = netlist.parse_cell(FIXTURES / "sg13g2_nor2_2.spice", "sg13g2_nor2_2")
    fingers = [t for t in cell.transistors if t.gate == "B" and t.polarity == "p"]
    (merged,) = netlist.merged_fingers(fingers)
    values = netlist.device_parameters(merged)
    assert values["m"] == len(fingers) == 2
    # X2 drains to Y and X3 sources to it: 0.2128 pm2 each at Y, 0.2128 and 0.3808 at net1
    at_first_drain = {merged.drain: (values["ad"], values["pd"]), merged.source: (values["as"], values["ps"])}
    assert at_first_drain["Y"][0] * 2 == pytest.approx(4.256e-13)
    assert at_first_drain["net1"][0] * 2 == pytest.approx(5.936e-13)


def test_fingers_of_different_width_stay_apart():
    cell = netlist.parse_cell(FIXTURES / "sg13g2_nor2_2.spice", "sg13g2_nor2_2")
    fingers = [t for t in cell.transistors if t.gate == "B" and t.polarity == "p"]
    wider = netlist.Transistor("X9", fingers[0].drain, "B", fingers[0].source, fingers[0].bulk, fingers[0].model,
                               fingers[0].params.replace("w=1.12u", "w=2.24u"))
    merged = netlist.merged_fingers(fingers + [wider])
    assert sorted(netlist.device_parameters(t).get("m", 1) for t in merged) == [1, 2]


def test_a_finger_with_its_own_multiplier_is_refused():
    cell = netlist.parse_cell(FIXTURES / "sg13g2_nor2_2.spice", "sg13g2_nor2_2")
    finger = cell.transistors[0]
    doubled = netlist.Transistor(finger.name, finger.drain, finger.gate, finger.source, finger.bulk, finger.model,
                                 finger.params + " m=2")
    with pytest.raises(netlist.NetlistError):
        netlist.merged_fingers([doubled])
