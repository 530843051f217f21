import itertools
from pathlib import Path

import numpy as np
import pytest
from scipy.interpolate import NdBSpline

from flatnetdrive import kernel, solver
from flatnetdrive.tables import Table

AXES = {
    2: [0.5 + 0.3 * np.arange(6), -1.0 + 0.75 * np.arange(5)],
    3: [0.5 + 0.3 * np.arange(6), -1.0 + 0.75 * np.arange(5), 2.0 + 0.2 * np.arange(7)],
}
# the solver's tables hold 7 (two axes) and 13 (three axes) quantities, neither a multiple of eight
QUANTITIES = {2: 7, 3: 13}


def random_table(dim):
    axes = AXES[dim]
    values = np.random.default_rng(11 + dim).uniform(-1.0, 1.0, tuple(len(a) for a in axes) + (QUANTITIES[dim],))
    return Table(axes, values)


def definition(table, points):
    """The table's spline from its own knots and coefficients (uniform cubic B-spline, three
    knots past each end of an axis), continued linearly from the point clipped into the axes."""
    axes = AXES[table.dim]
    knots = [axis[0] + (axis[1] - axis[0]) * np.arange(-3, len(axis) + 3) for axis in axes]
    shape = tuple(len(axis) + 2 for axis in axes) + (table.quantities,)
    spline = NdBSpline(tuple(knots), table.coefficients.reshape(shape), 3)
    inside = np.clip(points, [a[0] for a in axes], [a[-1] for a in axes])
    grads = np.stack([spline(inside, nu=np.eye(table.dim, dtype=int)[k]) for k in range(table.dim)], 1)
    values = spline(inside) + np.einsum("nkq,nk->nq", grads, points - inside)
    return values, grads


def sample_points(dim, rng):
    axes = AXES[dim]
    low = np.array([a[0] for a in axes])
    high = np.array([a[-1] for a in axes])
    step = np.array([a[1] - a[0] for a in axes])
    inside = rng.uniform(low, high, (40, dim))
    last = []
    for k in range(dim):
        points = rng.uniform(low, high, (8, dim))
        points[:, k] = rng.uniform(high[k] - step[k], high[k], 8)
        last.append(points)
    every_last = rng.uniform(high - step, high, (8, dim))
    past = []
    for k in range(dim):
        for edge, sign in ((low[k], -1.0), (high[k], 1.0)):
            points = rng.uniform(low, high, (4, dim))
            points[:, k] = edge + sign * rng.uniform(0.01, 2.0, 4) * step[k]
            past.append(points)
    corners_past = np.array([np.where(c, high + 0.3 * step, low - 0.3 * step)
                             for c in itertools.product((False, True), repeat=dim)])
    on_grid = np.array(list(itertools.product(*[a[[0, 2, -1]] for a in axes])), float)
    return np.concatenate([inside, *last, every_last, *past, corners_past, on_grid])


@pytest.mark.parametrize("dim", [2, 3])
def test_table_corners_differ(dim):
    table = random_table(dim)
    corners = {float(table.values[c][0]) for c in itertools.product((0, -1), repeat=dim)}
    assert len(corners) == 2 ** dim


@pytest.mark.parametrize("dim", [2, 3])
def test_compiled_table_against_the_spline(dim):
    table = random_table(dim)
    points = sample_points(dim, np.random.default_rng(dim))
    values, grads = kernel.evaluate_table(table, points)
    expected, expected_grads = definition(table, points)
    scale = np.max(np.abs(table.values))
    assert np.max(np.abs(values - expected)) <= 1e-12 * scale

    # inside the axes the kernel grades the current only; past them it grades every quantity
    axes = AXES[dim]
    beyond = np.any((points < [a[0] for a in axes]) | (points > [a[-1] for a in axes]), axis=1)
    assert beyond.sum() >= 4 * dim and (~beyond).sum() >= 40
    assert np.max(np.abs(grads[~beyond, :, 0] - expected_grads[~beyond, :, 0])) <= 1e-12 * scale
    assert np.max(np.abs(grads[beyond] - expected_grads[beyond])) <= 1e-12 * scale
    assert np.all(grads[~beyond, :, 1:] == 0.0)


def test_a_wrong_coefficient_is_seen():
    table = random_table(3)
    points = sample_points(3, np.random.default_rng(5))
    expected, _ = definition(table, points)
    table.coefficients = table.coefficients.copy()
    table.coefficients[len(table.coefficients) // 2, 4] += 1e-6
    values, _ = kernel.evaluate_table(table, points)
    assert np.max(np.abs(values - expected)) > 1e-12 * np.max(np.abs(table.values))


@pytest.fixture(scope="module")
def inverter_network(inverter_model, inverter_arc):
    return solver.ArcModel(inverter_model, inverter_arc.related, inverter_arc.output, dict(inverter_arc.side))


def two_cases(network, until):
    vdd = network.vdd
    initial = solver.initial_state(network, 0.0, network.guess(1))
    ramp = solver.Ramp(np.zeros(2), np.full(2, vdd), np.full(2, 5e-12), np.full(2, 20e-12))
    return dict(waveform=ramp, load=np.full(2, 1e-15), initial=np.tile(initial, (2, 1)),
                settle_level=0.005 * vdd, final_level=np.zeros(2), until=np.asarray(until))


def test_step_limit_names_the_case(inverter_network):
    # the first case ends within a few steps, the second runs on to 2 ns
    with pytest.raises(solver.SolverError) as raised:
        solver.simulate(inverter_network, **two_cases(inverter_network, [2e-12, 2e-9]), max_steps=30)
    message = str(raised.value)
    assert "case 1 (load 1 fF" in message and "did not settle within 30 steps" in message
    assert "case 0" not in message


def test_step_limit_just_past_the_steps_taken(inverter_network):
    cases = two_cases(inverter_network, [2e-12, 2e-9])
    waves = solver.simulate(inverter_network, **cases)

    # the limit counts attempted steps, rejected ones too, so the least limit is searched from
    # the accepted count up
    limit = max(len(time) - 1 for time in waves.time)
    while True:
        try:
            again = solver.simulate(inverter_network, **cases, max_steps=limit)
            break
        except solver.SolverError:
            limit += 1
            assert limit < 2 * len(waves.time[1]), "no step limit lets the case settle"
    assert [len(t) for t in again.time] == [len(t) for t in waves.time]
    with pytest.raises(solver.SolverError, match=f"case 1 .* within {limit - 1} steps"):
        solver.simulate(inverter_network, **cases, max_steps=limit - 1)


@pytest.mark.parametrize("added", [
    (np.array([0.0, 1e-9]), np.zeros((2, 1))),
    (np.array([1e-9, 0.0]), np.zeros((2, 2))),
    (np.zeros(0), np.zeros((0, 2))),
], ids=["one column", "falling times", "empty"])
def test_garbled_added_current_fails(inverter_network, added):
    network = solver.ArcModel.__new__(solver.ArcModel)
    network.__dict__.update(inverter_network.__dict__)
    network.added_current = added
    with pytest.raises(solver.SolverError, match="added current"):
        network.evaluate(np.zeros((1, network.size)), np.zeros(1), time=np.zeros(1))


def test_kernel_cache_follows_the_source_content(tmp_path, monkeypatch):
    monkeypatch.setenv("XDG_CACHE_HOME", str(tmp_path / "cache"))
    source = Path(kernel.__file__).read_bytes()
    copy = tmp_path / "copy" / "kernel.py"
    copy.parent.mkdir()
    copy.write_bytes(source)
    changed = tmp_path / "changed" / "kernel.py"
    changed.parent.mkdir()
    changed.write_bytes(source + b"\n")

    original = kernel._ContentLocator(kernel.warm, kernel.__file__).get_cache_path()
    assert kernel._ContentLocator(kernel.warm, str(copy)).get_cache_path() == original
    assert kernel._ContentLocator(kernel.warm, str(changed)).get_cache_path() != original
    assert original.startswith(str(tmp_path / "cache"))


def test_kernel_cache_falls_back_where_it_cannot_write(tmp_path, monkeypatch):
    blocked = tmp_path / "blocked"
    blocked.write_text("a file, not a folder")
    monkeypatch.setenv("XDG_CACHE_HOME", str(blocked))
    assert kernel._ContentLocator.from_function(kernel.warm, kernel.__file__) is None
    monkeypatch.setenv("XDG_CACHE_HOME", str(tmp_path / "cache"))
    assert kernel._ContentLocator.from_function(kernel.warm, kernel.__file__) is not None
    assert kernel._ContentLocator.from_function(kernel.warm, str(tmp_path / "other.py")) is None
