import numpy as np
import numpy.polynomial.polynomial as poly
import pytest

from flatnetdrive import tables
from flatnetdrive.tables import Table

AXES = [0.5 + 0.3 * np.arange(6), -1.0 + 0.75 * np.arange(5), 2.0 + 0.2 * np.arange(4)]
LOW = np.array([a[0] for a in AXES])
HIGH = np.array([a[-1] for a in AXES])
# degree two in each axis, which the table holds exactly
QUANTITIES = np.random.default_rng(11).uniform(-1, 1, (4, 3, 3, 3))
# three full passes of the gather and part of a fourth
COUNT = 3 * (tables._CHUNK // (4 ** 3 * len(QUANTITIES))) + 5


def polynomial(c, points):
    return poly.polyval3d(points[:, 0], points[:, 1], points[:, 2], c)


def derivatives(c, points):
    return np.stack([polynomial(poly.polyder(c, axis=k), points) for k in range(3)], 1)


@pytest.fixture(scope="module")
def table():
    grid = np.stack(np.meshgrid(*AXES, indexing="ij"), -1).reshape(-1, 3)
    values = np.stack([polynomial(c, grid) for c in QUANTITIES], -1)
    return Table(AXES, values.reshape([len(a) for a in AXES] + [len(QUANTITIES)]))


def scattered(count, seed):
    """Points over the axes, with every third one moved up to half a span past an end."""
    rng = np.random.default_rng(seed)
    span = HIGH - LOW
    points = LOW + span * rng.uniform(size=(count, 3))
    points[::3] += span * rng.uniform(-0.5, 0.5, (len(points[::3]), 3))
    return points


def test_many_points_follow_the_polynomial(table):
    points = scattered(COUNT, 1)
    inside = np.clip(points, LOW, HIGH)
    expected = np.stack([polynomial(c, inside) + np.sum(derivatives(c, inside) * (points - inside), 1)
                         for c in QUANTITIES], -1)
    slopes = np.stack([derivatives(c, inside) for c in QUANTITIES], -1)

    value, grad = table.evaluate(points)
    assert np.allclose(value, expected, rtol=1e-10, atol=1e-10)
    assert np.allclose(grad, slopes, rtol=1e-9, atol=1e-9)

    value, grad = table.evaluate(points, gradient=False)
    assert grad is None
    assert np.allclose(value, expected, rtol=1e-10, atol=1e-10)

    # some points lie past the axes, so every quantity still gets its gradient
    value, grad = table.evaluate(points, gradient=1)
    assert grad.shape == slopes.shape
    assert np.allclose(value, expected, rtol=1e-10, atol=1e-10)

    value, grad = table.evaluate(inside, gradient=1)
    assert grad.shape == (COUNT, 3, 1)
    assert np.allclose(grad, slopes[:, :, :1], rtol=1e-9, atol=1e-9)


@pytest.mark.parametrize("gradient", [True, 1, False])
def test_batch_matches_single_points(table, gradient):
    points = scattered(COUNT, 2)
    value, grad = table.evaluate(points, gradient)
    for k in list(range(0, COUNT, 97)) + [COUNT - 1]:
        single, single_grad = table.evaluate(points[k], gradient)
        assert np.allclose(single[0], value[k], rtol=1e-12, atol=1e-15)
        if gradient:
            assert np.allclose(single_grad[0], grad[k, :, :single_grad.shape[2]], rtol=1e-12, atol=1e-15)


@pytest.mark.parametrize("dim", [1, 2, 3])
def test_empty_batch(dim):
    axis = np.linspace(0.0, 1.0, 5)
    table = Table([axis] * dim, np.ones((5,) * dim + (2,)))
    value, grad = table.evaluate(np.empty((0, dim)))
    assert value.shape == (0, 2)
    assert grad.shape == (0, dim, 2)
    value, grad = table.evaluate(np.empty((0, dim)), gradient=False)
    assert value.shape == (0, 2) and grad is None
