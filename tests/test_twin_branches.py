from pathlib import Path

import pytest

from flatnetdrive import csm, netlist
from test_segment_tables import outer_sources

FIXTURE = Path(__file__).parent / "fixtures" / "sg13g2_mux2_1.spice"
# shares of vdd in the network's frame: on, in saturation, and off with the inner node high
POINTS = [dict(gate=1.0, outer=0.5, inner=0.0), dict(gate=0.6, outer=0.9, inner=0.1),
          dict(gate=0.0, outer=1.0, inner=0.7)]


@pytest.fixture(scope="module")
def twins():
    cell = netlist.parse_cell(FIXTURE, "sg13g2_mux2_1")
    groups = {}
    for stage in netlist.find_stages(cell):
        for segment in netlist.stage_segments(stage):
            for branch in segment.branches:
                groups.setdefault(csm.current_key(branch.key), []).append(branch)
    return [group for group in groups.values() if len(group) > 1]


def test_mux_data_devices_pair_up(twins):
    # A0 and A1 in each network: same device and outer node, different inner diffusion
    assert sorted((b.network, b.gate, b.outer) for group in twins for b in group) == [
        ("pull_down", "A0", "net6"), ("pull_down", "A1", "net6"),
        ("pull_up", "A0", "net6"), ("pull_up", "A1", "net6")]
    for first, second in twins:
        assert first.key != second.key and first.floating and second.floating


def test_current_key_drops_only_the_inner_diffusion():
    key = "nch w=1e-06 l=1.3e-07 nf=1 outer=2e-13/1e-06 inner=3e-13/2e-06 floating pre_layout=0"
    assert csm.current_key(key) == "nch w=1e-06 l=1.3e-07 nf=1 outer=2e-13/1e-06 floating pre_layout=0"
    assert csm.current_key("nch w=1e-06 l=1.3e-07") == "nch w=1e-06 l=1.3e-07"


@pytest.fixture(scope="module")
def outer_currents(spice, reference_models, corner, twins):
    vdd = corner.vdd
    copies = {}
    for group_number, group in enumerate(twins):
        for member, branch in enumerate(group):
            for point_number, point in enumerate(POINTS):
                levels = {role: share * vdd for role, share in point.items()}
                copies[f"t{group_number}m{member}p{point_number}"] = (branch, levels)
    return outer_sources(spice, reference_models, copies, vdd)


def test_twins_carry_the_same_outer_current(twins, outer_currents):
    for group_number, group in enumerate(twins):
        for point_number, point in enumerate(POINTS):
            first, second = (outer_currents[f"t{group_number}m{member}p{point_number}"] for member in (0, 1))
            assert first != 0.0, point
            assert abs(first - second) <= 1e-9 * abs(first), \
                f"{group[0].network} {point}: {first:.6e} A against {second:.6e} A"
