import itertools

import numpy as np
import numpy.polynomial.polynomial as poly
import pytest

from flatnetdrive.tables import Table

AXES = {
    2: [0.5 + 0.3 * np.arange(6), -1.0 + 0.75 * np.arange(5)],
    3: [0.5 + 0.3 * np.arange(6), -1.0 + 0.75 * np.arange(5), 2.0 + 0.2 * np.arange(4)],
}
# degree two in each axis with cross terms up to x^2 y^2 (z^2), which the table holds exactly
COEFFICIENTS = {
    2: np.array([[1.0, -1.0, -0.3], [2.0, 0.7, 0.5], [0.4, -0.2, 0.1]]),
    3: np.random.default_rng(7).uniform(-1, 1, (3, 3, 3)),
}


def polynomial(c, points):
    points = np.asarray(points, float)
    if c.ndim == 2:
        return poly.polyval2d(points[:, 0], points[:, 1], c)
    return poly.polyval3d(points[:, 0], points[:, 1], points[:, 2], c)


def derivatives(c, points):
    """Analytic gradient, shape (n, axes)."""
    return np.stack([polynomial(poly.polyder(c, axis=k), points) for k in range(c.ndim)], 1)


def continued(c, axes, points):
    """f(xc) + grad f(xc) . (x - xc) with xc the point clipped into the axes."""
    points = np.asarray(points, float)
    inside = np.clip(points, [a[0] for a in axes], [a[-1] for a in axes])
    return polynomial(c, inside) + np.sum(derivatives(c, inside) * (points - inside), 1)


def build(dim, c=None):
    axes = AXES[dim]
    grid = np.stack(np.meshgrid(*axes, indexing="ij"), -1).reshape(-1, dim)
    values = polynomial(COEFFICIENTS[dim] if c is None else c, grid)
    return Table(axes, values.reshape([len(a) for a in axes]))


def points_inside(dim):
    axes = AXES[dim]
    off_grid = [a[0] + 1.37 * (a[1] - a[0]) for a in axes]
    last_interval = [a[-1] - 0.29 * (a[1] - a[0]) for a in axes]
    on_grid = [a[2] for a in axes]
    ends = [list(p) for p in itertools.product(*[(a[0], a[-1]) for a in axes])]
    return [off_grid, last_interval, on_grid] + ends


def points_outside(dim):
    axes = AXES[dim]
    middle = [a[0] + 1.37 * (a[1] - a[0]) for a in axes]
    points = []
    for k, a in enumerate(axes):
        for beyond in (a[0] - 0.4, a[-1] + 0.4, a[-1] + 1e-6):
            point = list(middle)
            point[k] = beyond
            points.append(point)
    points.append([axes[0][0] - 0.3, axes[1][-1] + 0.5] + middle[2:])
    points.append([a[-1] + 0.25 for a in axes])
    points.append([a[0] - 0.25 for a in axes])
    return points


@pytest.mark.parametrize("dim", [2, 3])
def test_corner_values_differ(dim):
    table = build(dim)
    corners = [table.values[c][0] for c in itertools.product((0, -1), repeat=dim)]
    assert len(set(corners)) == 2 ** dim


@pytest.mark.parametrize("dim", [2, 3])
def test_reproduces_polynomial_inside(dim):
    table = build(dim)
    points = points_inside(dim)
    value, _ = table.evaluate(points, gradient=False)
    assert np.allclose(value[:, 0], polynomial(COEFFICIENTS[dim], points), rtol=1e-10, atol=1e-10)
    assert np.allclose(table(*np.transpose(points)), value[:, 0], rtol=0, atol=1e-12)


@pytest.mark.parametrize("dim", [2, 3])
def test_past_the_axes_continues_linearly(dim):
    table = build(dim)
    points = points_outside(dim)
    expected = continued(COEFFICIENTS[dim], AXES[dim], points)
    assert np.allclose(table(*np.transpose(points)), expected, rtol=1e-10, atol=1e-10)


@pytest.mark.parametrize("dim", [2, 3])
def test_not_a_cubic(dim):
    # x^3 is beyond what the end slopes hold, so the table must miss it somewhere
    c = np.zeros((4,) + (1,) * (dim - 1))
    c[3] = 1.0
    table = build(dim, c)
    points = np.array(points_inside(dim) + points_outside(dim))
    assert np.max(np.abs(table(*points.T) - polynomial(c, points))) > 1e-4


@pytest.mark.parametrize("dim", [2, 3])
def test_gradient(dim):
    table = build(dim)
    c = COEFFICIENTS[dim]
    points = np.array(points_inside(dim) + points_outside(dim))
    inside = np.clip(points, [a[0] for a in AXES[dim]], [a[-1] for a in AXES[dim]])
    _, grad = table.evaluate(points)
    assert np.allclose(grad[:, :, 0], derivatives(c, inside), rtol=1e-9, atol=1e-9)
    per_axis = table.gradient(*points.T)
    assert np.allclose(np.stack(per_axis, 1), derivatives(c, inside), rtol=1e-9, atol=1e-9)


def several(dim):
    c = COEFFICIENTS[dim]
    return [c, -2 * c[::-1], np.roll(c, 1, axis=0) + 0.5]


@pytest.mark.parametrize("dim", [2, 3])
def test_several_quantities(dim):
    axes = AXES[dim]
    grid = np.stack(np.meshgrid(*axes, indexing="ij"), -1).reshape(-1, dim)
    quantities = several(dim)
    values = np.stack([polynomial(c, grid) for c in quantities], -1)
    table = Table(axes, values.reshape([len(a) for a in axes] + [len(quantities)]))
    points = np.array(points_inside(dim) + points_outside(dim))
    inside = np.clip(points, [a[0] for a in axes], [a[-1] for a in axes])
    expected = np.stack([continued(c, axes, points) for c in quantities], -1)
    slopes = np.stack([derivatives(c, inside) for c in quantities], -1)

    value, grad = table.evaluate(points)
    assert np.allclose(value, expected, rtol=1e-10, atol=1e-10)
    assert np.allclose(grad, slopes, rtol=1e-9, atol=1e-9)
    assert np.allclose(table(*points.T), expected, rtol=1e-10, atol=1e-10)

    value, grad = table.evaluate(points[:len(points_inside(dim))], gradient=1)
    assert np.allclose(value, expected[:len(value)], rtol=1e-10, atol=1e-10)
    assert grad.shape == (len(value), dim, 1)
    assert np.allclose(grad, slopes[:len(value), :, :1], rtol=1e-9, atol=1e-9)

    # past the axes every quantity gets its gradient, so the values stay right
    value, grad = table.evaluate(points, gradient=1)
    assert np.allclose(value, expected, rtol=1e-10, atol=1e-10)
    assert np.allclose(grad[:, :, :1], slopes[:, :, :1], rtol=1e-9, atol=1e-9)

    value, grad = table.evaluate(points, gradient=False)
    assert grad is None
    assert np.allclose(value, expected, rtol=1e-10, atol=1e-10)


@pytest.mark.parametrize("dim", [2, 3])
def test_on_grid_matches_evaluate(dim):
    # inside the axes, and past the high end of the first axis alone
    table = build(dim)
    axes = [np.linspace(a[0], a[-1], 7) + [0, 0.013, 0, 0, 0, 0, 0] for a in AXES[dim]]
    axes[0] = np.append(axes[0], axes[0][-1] + 0.4)
    grid = np.stack(np.meshgrid(*axes, indexing="ij"), -1).reshape(-1, dim)
    value, _ = table.evaluate(grid, gradient=False)
    assert np.allclose(table.on_grid(axes).reshape(-1, 1), value, rtol=1e-12, atol=1e-12)


def test_on_grid_past_two_axes_adds_cross_term():
    table = build(2)
    c = COEFFICIENTS[2]
    x, y = AXES[2]
    edge = np.array([[x[-1], y[0]]])
    beyond = np.array([[x[-1] + 0.3, y[0] - 0.2]])
    value, _ = table.evaluate(beyond, gradient=False)
    cross = polynomial(poly.polyder(poly.polyder(c, axis=0), axis=1), edge)[0]
    on_grid = table.on_grid([beyond[:, 0], beyond[:, 1]])[0, 0, 0]
    assert on_grid == pytest.approx(value[0, 0] + cross * 0.3 * -0.2, rel=1e-10)
    assert abs(cross * 0.3 * 0.2) > 1e-3


def smooth(x, y):
    return np.tanh((x - 0.5) / 0.1) * (1 + 0.5 * y)


@pytest.mark.parametrize("points, fits", [(57, True), (15, False)])
def test_smooth_function(points, fits):
    x = np.linspace(0.0, 1.0, points)
    y = np.linspace(-1.0, 1.0, 4)
    table = Table([x, y], smooth(*np.meshgrid(x, y, indexing="ij")))
    fine_x, fine_y = np.meshgrid(np.linspace(0.0, 1.0, 1001), np.linspace(-1.0, 1.0, 9), indexing="ij")
    error = np.max(np.abs(table(fine_x, fine_y) - smooth(fine_x, fine_y)))
    assert (error < 5e-5) == fits


AXIS = np.linspace(0.0, 1.0, 5)


@pytest.mark.parametrize("axes, values, message", [
    ([AXIS, AXIS], np.where(np.eye(5), np.nan, 1.0), "NaN or infinite"),
    ([AXIS, AXIS], np.where(np.eye(5), np.inf, 1.0), "NaN or infinite"),
    ([AXIS, AXIS], np.where(np.eye(5), -np.inf, 1.0), "NaN or infinite"),
    ([AXIS, AXIS[:4]], np.ones((5, 5)), "does not fit"),
    ([AXIS, AXIS], np.ones((5, 5, 2, 2)), "does not fit"),
    ([AXIS, AXIS], np.ones(5), "does not fit"),
    ([AXIS, [0.0, 0.2, 0.5, 0.7, 1.0]], np.ones((5, 5)), "equal steps"),
    ([AXIS, AXIS[::-1]], np.ones((5, 5)), "equal steps"),
    ([AXIS, [0.0, 0.5, 1.0]], np.ones((5, 3)), "four points"),
    ([], np.ones(()), "one to three"),
    ([AXIS] * 4, np.ones((5,) * 4), "one to three"),
])
def test_rejects(axes, values, message):
    with pytest.raises(ValueError, match=message):
        Table(axes, values)
