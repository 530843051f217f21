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
        offsets = np.zeros((4,) * self.dim, int)
        for k in range(self.dim):
            shape = [1] * self.dim
            shape[k] = 4
            offsets = offsets + np.arange(4).reshape(shape) * self.strides[k]
        self.offsets = offsets.ravel()

    def evaluate(self, points, gradient=True):
        """Values (n, quantities) and gradients (n, axes, quantities) at points (n, axes).

        `gradient` may be a count: then only the first that many quantities get gradients.
        """
        points = np.asarray(points, float).reshape(-1, self.dim)
        n = len(points)
        inside = np.clip(points, self.low, self.high)
        position = (inside - self.low) / self.step
        cell = np.minimum(position.astype(int), self.count - 2)
        t = position - cell
        powers = np.stack([np.ones_like(t), t, t * t, t * t * t], -1)
        weights = powers @ _BASIS
        block = self.coefficients[(cell @ self.strides)[:, None] + self.offsets]
        per_axis = [weights[:, k] for k in range(self.dim)]
        value = (_outer(per_axis)[:, None, :] @ block)[:, 0]
        outside = points - inside
        if not gradient and not np.any(outside):
            return value, None

        # past the axes every quantity continues linearly, so every one needs its gradient
        wanted = self.quantities if gradient is True or not gradient or np.any(outside) else int(gradient)
        slopes = (powers[..., :3] @ _SLOPE) / self.step[:, None]
        rows = []
        for k in range(self.dim):
            varied = list(per_axis)
            varied[k] = slopes[:, k]
            rows.append(_outer(varied))
        grad = np.stack(rows, 1) @ block[:, :, :wanted]
        value[:, :wanted] += np.einsum("ndq,nd->nq", grad, outside)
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
# their slopes over [1, t, t^2]
_SLOPE = np.array([[-3, 0, 3, 0], [6, -12, 6, 0], [-3, 9, -9, 3]]) / 6.0


def _outer(per_axis):
    """Tensor product of per-axis weights (n, 4) flattened to (n, 4 ** axes)."""
    product = per_axis[-1]
    for weights in per_axis[-2::-1]:
        product = (weights[:, :, None] * product[:, None, :]).reshape(len(weights), -1)
    return product


def _fit(axes, values):
    # uniform knots through the grid points, end slopes from one-sided second-order differences
    coefficients = values
    for k, axis in enumerate(axes):
        step = axis[1] - axis[0]
        knots = np.concatenate([axis[0] - step * np.arange(3, 0, -1), axis, axis[-1] + step * np.arange(1, 4)])
        along = np.moveaxis(coefficients, k, 0)
        first = (-3 * along[0] + 4 * along[1] - along[2]) / (2 * step)
        last = (3 * along[-1] - 4 * along[-2] + along[-3]) / (2 * step)
        spline = make_interp_spline(axis, along, k=3, t=knots, bc_type=([(1, first)], [(1, last)]))
        coefficients = np.moveaxis(spline.c, 0, k)
    return coefficients
