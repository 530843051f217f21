import functools

import numpy as np
from scipy.interpolate import make_interp_spline


class Table:
    """Cubic spline table over uniform axes, continued linearly past them.

    `values` has one axis per table axis and optionally a last axis of quantities that
    share the axes, so that one evaluation gives all of them.
    """

    def __init__(self, axes, values):
        self.axes = [np.asarray(axis, float) for axis in axes]
        self.dim = len(self.axes)
        if not 1 <= self.dim <= 3:
            raise ValueError(f"a table has one to three axes, not {self.dim}")
        values = np.asarray(values, float)
        shape = tuple(len(axis) for axis in self.axes)
        self.scalar = values.shape == shape
        if self.scalar:
            values = values[..., None]
        if values.shape[:self.dim] != shape or values.ndim != self.dim + 1:
            raise ValueError(f"table shape {values.shape} does not fit axes {' x '.join(map(str, shape))}")
        if not np.all(np.isfinite(values)):
            raise ValueError("table holds a NaN or infinite value")
        for axis in self.axes:
            if len(axis) < 4:
                raise ValueError(f"an axis needs four points or more, not {len(axis)}")
            step = np.diff(axis)
            if np.any(step <= 0) or np.ptp(step) > 1e-6 * step.mean():
                raise ValueError("table axes must rise in equal steps")
        self.values = values
        self.low = np.array([axis[0] for axis in self.axes])
        self.high = np.array([axis[-1] for axis in self.axes])
        self.step = np.array([axis[1] - axis[0] for axis in self.axes])
        self.count = np.array([len(axis) for axis in self.axes])

        coefficients = _fit(self.axes, values)
        self.quantities = values.shape[-1]
        self.coefficients = np.ascontiguousarray(coefficients.reshape(-1, self.quantities))
        coefficient_shape = coefficients.shape[:self.dim]
        self.strides = np.array([int(np.prod(coefficient_shape[k + 1:])) for k in range(self.dim)])

        # overlapping windows of four coefficients per axis, one per cell base index
        size = self.coefficients.itemsize
        bases = len(self.coefficients) - 3 * int(self.strides.sum())
        self._window_shape = (bases,) + (4,) * self.dim + (self.quantities,)
        self._window_strides = tuple(int(stride) * self.quantities * size for stride in [1, *self.strides]) + (size,)

        # which of its four weights (0 to 3) or slopes (4 to 7) each window entry takes along
        # each axis, for the value row and then for the row of the slope along each axis
        index = np.indices((4,) * self.dim).reshape(self.dim, -1)
        self._value_expansion = [np.eye(8)[index[k]].T for k in range(self.dim)]
        self._slope_expansion = [
            np.eye(8)[np.concatenate([index[k] + 4 * (row == k + 1) for row in range(self.dim + 1)])].T
            for k in range(self.dim)]
        self._divisor = np.repeat(np.stack([np.ones(self.dim), self.step], 1), 4, axis=1)

    def evaluate(self, points, gradient=True):
        """Values (n, quantities) and gradients (n, axes, quantities) at points (n, axes).

        `gradient` may be a count: then only the first that many quantities get gradients.
        """
        points = np.asarray(points, float).reshape(-1, self.dim)
        n = len(points)
        inside = np.clip(points, self.low, self.high)
        outside = points - inside
        beyond = bool(outside.any())
        slopes = bool(gradient) or beyond
        position = (inside - self.low) / self.step
        cell = np.minimum(position.astype(int), self.count - 2)
        t = position - cell
        powers = np.empty((n, self.dim, 4))
        powers[:, :, 0] = 1.0
        powers[:, :, 1] = t
        np.multiply(t, t, out=powers[:, :, 2])
        np.multiply(powers[:, :, 2], t, out=powers[:, :, 3])

        # divide the slopes by the step instead of folding it into the cubics, because the
        # gradients of nearly flat quantities cancel and would change in their last bits
        factors = (powers.reshape(-1, 4) @ _CUBICS).reshape(n, self.dim, 8)
        factors /= self._divisor

        # rebuilt on every call, because pickle and deepcopy would copy a view kept on the
        # table out in full, at 4 ** axes times the size of the coefficients
        windows = np.ndarray(self._window_shape, float, self.coefficients, 0, self._window_strides)
        base = cell @ self.strides

        # past the axes every quantity continues linearly, so every one needs its gradient
        wanted = self.quantities if gradient is True or not gradient or beyond else int(gradient)
        span = 4 ** self.dim
        value = np.empty((n, 1, self.quantities))
        grad = np.empty((n, self.dim, min(wanted, self.quantities))) if slopes else None

        # row 0 weighs the block for the value and row k + 1 for the slope along axis k. The
        # expansions hold only zeros and ones, so they copy the factors without rounding. The
        # axis order and the separate value and gradient products also keep those last bits.
        expansion = self._slope_expansion if slopes else self._value_expansion
        chunk = max(1, _CHUNK // (span * self.quantities))
        for start in range(0, n, chunk):
            part = slice(start, start + chunk)
            weights = factors[part, -1] @ expansion[-1]
            for k in range(self.dim - 2, -1, -1):
                weights *= factors[part, k] @ expansion[k]
            weights = weights.reshape(len(weights), -1, span)
            block = windows[base[part]].reshape(-1, span, self.quantities)
            np.matmul(weights[:, :1], block, out=value[part])
            if slopes:
                np.matmul(weights[:, 1:], block[:, :, :wanted], out=grad[part])
        value = value[:, 0]
        if not slopes:
            return value, None
        if beyond:
            value += np.einsum("ndq,nd->nq", grad, outside)
        return value, (grad if gradient else None)

    def on_grid(self, axes):
        """Values over the full grid of the given axes, shape (len(axis), ...) + (quantities,)."""
        result = self.coefficients.reshape(tuple(len(a) + 2 for a in self.axes) + (self.quantities,))
        for k, axis in enumerate(axes):
            matrix = self._axis_matrix(k, np.asarray(axis, float))
            result = np.moveaxis(np.tensordot(matrix, result, axes=([1], [k])), 0, k)
        return result

    def _axis_matrix(self, k, points):
        inside = np.clip(points, self.low[k], self.high[k])
        position = (inside - self.low[k]) / self.step[k]
        cell = np.minimum(position.astype(int), self.count[k] - 2)
        t = position - cell
        s = 1.0 - t
        t2 = t * t
        weights = np.stack([s * s * s, 3 * t2 * t - 6 * t2 + 4, -3 * t2 * t + 3 * t2 + 3 * t + 1, t2 * t], -1) / 6
        slopes = np.stack([-s * s, 3 * t2 - 4 * t, -3 * t2 + 2 * t + 1, t2], -1) / (2 * self.step[k])
        weights = weights + slopes * (points - inside)[:, None]
        matrix = np.zeros((len(points), self.count[k] + 2))
        rows = np.arange(len(points))[:, None]
        matrix[rows, cell[:, None] + np.arange(4)] = weights
        return matrix

    def __call__(self, *coordinates):
        """Value at broadcast coordinates, one per axis."""
        arrays = np.broadcast_arrays(*[np.asarray(c, float) for c in coordinates])
        value, _ = self.evaluate(np.stack([a.ravel() for a in arrays], 1), gradient=False)
        shape = arrays[0].shape
        return value[:, 0].reshape(shape) if self.scalar else value.reshape(shape + (self.quantities,))

    def gradient(self, *coordinates):
        arrays = np.broadcast_arrays(*[np.asarray(c, float) for c in coordinates])
        _, grad = self.evaluate(np.stack([a.ravel() for a in arrays], 1))
        shape = arrays[0].shape
        return [grad[:, k, 0].reshape(shape) if self.scalar else grad[:, k].reshape(shape + (self.quantities,))
                for k in range(self.dim)]


# uniform cubic B-spline weights of the four coefficients over [1, t, t^2, t^3]
_BASIS = np.array([[1, 4, 1, 0], [-3, 0, 3, 0], [3, -6, 3, 0], [-1, 3, -3, 1]]) / 6.0
# their slopes over the same powers
_SLOPE = np.array([[-3, 0, 3, 0], [6, -12, 6, 0], [-3, 9, -9, 3], [0, 0, 0, 0]]) / 6.0
_CUBICS = np.hstack([_BASIS, _SLOPE])
# window entries gathered and weighed per pass, so that the block stays in cache (1 MiB)
_CHUNK = 1 << 17


def _fit(axes, values):
    coefficients = values
    for k, axis in enumerate(axes):
        along = np.moveaxis(coefficients, k, 0)
        fitted = np.tensordot(_fit_matrix(len(axis)), along, axes=([1], [0]))
        coefficients = np.moveaxis(fitted, 0, k)
    return coefficients


@functools.lru_cache(maxsize=None)
def _fit_matrix(count):
    """Linear map from the values on a uniform axis of `count` points to the coefficients of
    its spline: uniform knots through the points, end slopes from one-sided second-order
    differences. The step cancels, so one map serves every axis of that length."""
    axis = np.arange(count, dtype=float)
    knots = np.concatenate([axis[0] - np.arange(3, 0, -1), axis, axis[-1] + np.arange(1, 4)])
    unit = np.eye(count)
    first = (-3 * unit[0] + 4 * unit[1] - unit[2]) / 2
    last = (3 * unit[-1] - 4 * unit[-2] + unit[-3]) / 2
    spline = make_interp_spline(axis, unit, k=3, t=knots, bc_type=([(1, first)], [(1, last)]))
    return spline.c
