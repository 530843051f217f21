import numpy as np
import pytest

from flatnetdrive.liberty import TIMING, refine

SLEWS = np.linspace(10e-12, 1.6e-9, 5)
LOADS = np.linspace(0.5e-15, 50e-15, 5)


# delays of tens to hundreds of ps, bent in slew near 100 ps and in load near 3 fF
def curved(slews, loads):
    s = np.asarray(slews, float)
    c = np.asarray(loads, float)
    bend = 1e-12 * np.sqrt(20.0**2 + (s / 5e-12) ** 2)
    knee = 60e-12 * c / (c + 3e-15)
    return {"cell_rise": 15e-12 + 3.0e3 * c + bend + knee + 1e11 * s * c,
            "rise_transition": 10e-12 + 6.0e3 * c + 0.5 * bend,
            "cell_fall": 12e-12 + 2.5e3 * c + 0.8 * bend + 0.5 * knee,
            "fall_transition": 8e-12 + 5.0e3 * c + 0.4 * bend + 30e-12 * np.exp(-s / 80e-12)}


def bilinear(slews, loads):
    s = np.asarray(slews, float)
    c = np.asarray(loads, float)
    return {name: (10e-12 * (k + 1) + 0.1 * (k + 1) * s + 4e3 * c + 3e11 * s * c)
            for k, name in enumerate(TIMING)}


def centre_ratio(solver, slews, loads):
    """Worst bilinear centre error over the allowed one, max(2.5 %, 1 ps)."""
    grid = solver(*np.meshgrid(slews, loads, indexing="ij"))
    middle = solver(*np.meshgrid(0.5 * (slews[:-1] + slews[1:]), 0.5 * (loads[:-1] + loads[1:]),
                                 indexing="ij"))
    worst = 0.0
    for name in TIMING:
        v = grid[name]
        estimate = 0.25 * (v[:-1, :-1] + v[1:, :-1] + v[:-1, 1:] + v[1:, 1:])
        allowed = np.maximum(0.025 * np.abs(middle[name]), 1e-12)
        worst = max(worst, float(np.max(np.abs(estimate - middle[name]) / allowed)))
    return worst


def test_refined_grid_meets_the_bound():
    assert centre_ratio(curved, SLEWS, LOADS) > 1
    slews, loads, worst = refine(curved, SLEWS, LOADS)
    assert len(slews) > len(SLEWS) and len(loads) > len(LOADS)
    assert set(SLEWS) <= set(slews) and set(LOADS) <= set(loads)
    assert np.all(np.diff(slews) > 0) and np.all(np.diff(loads) > 0)
    assert centre_ratio(curved, slews, loads) <= 1
    assert worst == pytest.approx(centre_ratio(curved, slews, loads))


def test_unsorted_start():
    expected = refine(curved, SLEWS, LOADS)
    slews, loads, _ = refine(curved, SLEWS[::-1], LOADS[[2, 0, 4, 1, 3]])
    assert np.array_equal(slews, expected[0]) and np.array_equal(loads, expected[1])


@pytest.mark.parametrize("max_points", [6, 7, 8])
def test_max_points(max_points):
    unlimited, _, _ = refine(curved, SLEWS, LOADS)
    assert len(unlimited) > max_points
    slews, loads, worst = refine(curved, SLEWS, LOADS, max_points=max_points)
    assert len(slews) <= max_points and len(loads) <= max_points
    assert worst > 1
    assert worst == pytest.approx(centre_ratio(curved, slews, loads))


def test_max_points_already_reached():
    slews, loads, worst = refine(curved, SLEWS, LOADS, max_points=len(SLEWS))
    assert np.array_equal(slews, SLEWS) and np.array_equal(loads, LOADS)
    assert worst > 1


def test_bilinear_needs_no_point():
    slews, loads, worst = refine(bilinear, SLEWS, LOADS)
    assert np.array_equal(slews, SLEWS) and np.array_equal(loads, LOADS)
    assert worst < 1e-6


def bump(axis, base, peak, edges=(0.0, 1.0)):
    """`base` plus a parabola that is zero on `edges` and adds `peak` at their middle."""
    low, high = edges
    return base + 4 * peak * np.clip((axis - low) * (high - axis), 0, None) / (high - low) ** 2


def one_curved(name, axis, base, peak):
    """Bilinear in every table but `name`, which bends along slew or load on (0, 1)."""
    def solver(slews, loads):
        values = bilinear(slews, loads)
        along = np.asarray(slews if axis == "slew" else loads, float)
        values[name] = bump(along, base, peak)
        return values
    return solver


# peak error just under and just past max(2.5 % of the centre value, 1 ps)
@pytest.mark.parametrize("name", TIMING)
@pytest.mark.parametrize("axis", ["slew", "load"])
@pytest.mark.parametrize("base, allowed", [(200e-12, None), (10e-12, 1e-12)])
@pytest.mark.parametrize("ratio, added", [(0.99, 0), (1.01, 1)])
def test_bound_limit(name, axis, base, allowed, ratio, added):
    if allowed is None:
        peak = ratio * 0.025 * base / (1 - ratio * 0.025)
    else:
        peak = ratio * allowed
        assert 0.025 * (base + peak) < allowed
    solver = one_curved(name, axis, base, peak)
    slews, loads, worst = refine(solver, [0.0, 1.0], [0.0, 1.0])
    refined, other = (slews, loads) if axis == "slew" else (loads, slews)
    assert len(refined) == 2 + added and len(other) == 2
    if added:
        assert refined[1] == 0.5
        assert worst == pytest.approx(ratio / 4, rel=0.05)
    else:
        assert worst == pytest.approx(ratio)


def stepped(worse_first):
    """Bilinear but for two bent slew intervals of unequal error, the worse first or last."""
    edges = [(0.0, 1.0), (2.0, 3.0)]
    peaks = [3e-12, 2e-12] if worse_first else [2e-12, 3e-12]

    def solver(slews, loads):
        values = bilinear(slews, loads)
        s = np.asarray(slews, float)
        bent = sum(bump(s, 0.0, peak, span) for peak, span in zip(peaks, edges))
        values["cell_rise"] = 50e-12 + bent
        return values
    return solver


@pytest.mark.parametrize("worse_first, added", [(True, 0.5), (False, 2.5)])
def test_max_points_keeps_the_worst_interval(worse_first, added):
    start = [0.0, 1.0, 2.0, 3.0]
    slews, loads, worst = refine(stepped(worse_first), start, [0.0, 1.0], max_points=5)
    assert list(slews) == sorted(start + [added])
    assert worst == pytest.approx(2e-12 / (0.025 * 52e-12))
