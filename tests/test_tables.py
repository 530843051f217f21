import numpy as np
import pytest

from flatnetdrive.csm import Table2D

X = np.array([0.0, 0.3, 1.0, 1.6, 3.0])
Y = np.array([-1.0, -0.2, 0.5, 2.0])


# cubic in each axis with cross terms, so the bicubic spline holds it exactly
def surface(x, y):
    return 1 + 2 * x - y + 0.7 * x * y + 0.5 * x**2 * y - 0.2 * y**3 + 0.3 * x**3 + 0.1 * x**3 * y**2


def surface_dx(x, y):
    return 2 + 0.7 * y + x * y + 0.9 * x**2 + 0.3 * x**2 * y**2


def surface_dy(x, y):
    return -1 + 0.7 * x + 0.5 * x**2 - 0.6 * y**2 + 0.2 * x**3 * y


def continued(x, y):
    xc = np.clip(x, X[0], X[-1])
    yc = np.clip(y, Y[0], Y[-1])
    return surface(xc, yc) + surface_dx(xc, yc) * (x - xc) + surface_dy(xc, yc) * (y - yc)


@pytest.fixture
def table():
    grid_x, grid_y = np.meshgrid(X, Y, indexing="ij")
    return Table2D(X, Y, surface(grid_x, grid_y))


def test_corner_values_differ(table):
    corners = [table.values[i, j] for i in (0, -1) for j in (0, -1)]
    assert len(set(corners)) == 4


@pytest.mark.parametrize("x, y", [(0.77, 1.3), (2.5, 1.1), (2.999, 1.999), (0.0, -1.0), (3.0, 2.0)])
def test_inside(table, x, y):
    assert table(x, y) == pytest.approx(surface(x, y), rel=1e-10, abs=1e-10)


@pytest.mark.parametrize("x, y", [
    (-0.4, 0.7),      # low x
    (3.5, 0.7),       # high x
    (1.2, -1.6),      # low y
    (1.2, 2.8),       # high y
    (3.0 + 1e-6, 0.7),
    (1.2, -1.0 - 1e-6),
    (-0.4, 2.5),      # past a corner
    (3.5, -1.6),
])
def test_past_edge_continues_linearly(table, x, y):
    assert table(x, y) == pytest.approx(continued(x, y), rel=1e-10, abs=1e-10)


def test_past_edge_leaves_edge_value(table):
    edge = surface(3.0, 0.7)
    assert table(3.5, 0.7) == pytest.approx(continued(3.5, 0.7), rel=1e-10)
    assert abs(table(3.5, 0.7) - edge) > 1.0
    assert abs(table(-0.4, 2.5) - surface(0.0, 2.0)) > 0.1


def test_arrays(table):
    x = np.array([[0.77, 3.5], [-0.4, 1.2]])
    y = np.array([[1.3, 0.7], [2.5, -1.6]])
    assert np.allclose(table(x, y), continued(x, y), rtol=1e-10, atol=1e-10)


def test_gradient(table):
    gradient_x, gradient_y = table.gradient(np.array([0.77, 3.5]), np.array([1.3, 0.7]))
    assert np.allclose(gradient_x, surface_dx(np.array([0.77, 3.0]), np.array([1.3, 0.7])), rtol=1e-9)
    assert np.allclose(gradient_y, surface_dy(np.array([0.77, 3.0]), np.array([1.3, 0.7])), rtol=1e-9)


def test_shape_mismatch():
    grid_x, grid_y = np.meshgrid(X, Y, indexing="ij")
    with pytest.raises(ValueError, match="shape"):
        Table2D(X, Y, surface(grid_x, grid_y).T)
    with pytest.raises(ValueError, match="shape"):
        Table2D(X[:-1], Y, surface(grid_x, grid_y))


@pytest.mark.parametrize("bad", [np.nan, np.inf])
def test_not_finite(bad):
    values = np.ones((len(X), len(Y)))
    values[2, 1] = bad
    with pytest.raises(ValueError, match="NaN or infinite"):
        Table2D(X, Y, values)


def test_axis_not_increasing():
    with pytest.raises(ValueError):
        Table2D(X[::-1], Y, np.ones((len(X), len(Y))))
