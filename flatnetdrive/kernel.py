import hashlib
import os
import time
from pathlib import Path

import numpy as np
from numba import njit
from numba.core import caching


class _ContentLocator(caching._SourceFileBackedLocatorMixin, caching._CacheLocator):
    """Compiled kernels kept under the user's cache folder by the content of this file, so that a
    copy of the project elsewhere loads what the original compiled. A fault build in signoff's
    copy compiled them again beside the copy, in 46.5 s."""

    def __init__(self, py_func, py_file):
        self._py_file = py_file
        self._lineno = py_func.__code__.co_firstlineno
        digest = hashlib.sha256(Path(py_file).read_bytes()).hexdigest()[:20]
        root = Path(os.environ.get("XDG_CACHE_HOME") or Path.home() / ".cache")
        self._cache_path = str(root / "flatnetdrive" / "numba" / digest)

    def get_cache_path(self):
        return self._cache_path

    @classmethod
    def from_function(cls, py_func, py_file):
        if os.path.abspath(py_file) != os.path.abspath(__file__):
            return None
        try:
            locator = cls(py_func, py_file)
            locator.ensure_cache_path()
        except (OSError, RuntimeError):
            return None
        return locator


(getattr(caching, "CacheImpl", None) or caching._CacheImpl)._locator_classes.insert(0, _ContentLocator)

# status of a case
OK = 0
STEPS_EXHAUSTED = 1
SINGULAR = 2

# unsigned offsets within a coefficient row
ONE, TWO, THREE, FOUR, FIVE, SIX, SEVEN = (np.uint64(k) for k in range(1, 8))


# functions that allocate nothing run without the runtime's reference counts, whose atomic
# increments on every array argument took most of a table evaluation
leaf = njit(cache=True, _nrt=False)


def padded_width(quantities):
    return (int(quantities) + 7) // 8 * 8


def padded_rows(tables):
    """Coefficient rows of tables, each row padded to a multiple of eight quantities, which the
    kernel sums eight at a time, in one flat array, and the offset of each table in it."""
    parts = []
    offsets = []
    offset = 0
    for table in tables:
        padded = np.zeros((len(table.coefficients), padded_width(table.quantities)))
        padded[:, :table.quantities] = table.coefficients
        parts.append(padded.ravel())
        offsets.append(offset)
        offset += padded.size
    return (np.concatenate(parts) if parts else np.zeros(0)), offsets


def model_rows(model):
    """padded_rows of every branch table of a cell model, kept on the model while its tables
    are the same objects, because every arc of the cell reads them."""
    tables = tuple(record.combined for record in model.tables.values())
    kept = getattr(model, "_kernel_rows", None)
    if kept is None or len(kept[0]) != len(tables) or any(a is not b for a, b in zip(kept[0], tables)):
        coefficients, offsets = padded_rows(tables)
        kept = (tables, coefficients, {id(table): offset for table, offset in zip(tables, offsets)})
        model._kernel_rows = kept
    return kept[1], kept[2]


class Packed:
    """Flat arrays of an arc's branch tables and node layout, in the form the kernel reads."""

    def __init__(self, arc, model=None):
        tables = []
        slots = {}
        branches = arc.branches
        for tables_record, _, _, _ in branches:
            if id(tables_record) not in slots:
                slots[id(tables_record)] = len(tables)
                tables.append(tables_record.combined)

        count = len(tables)
        self.table_dim = np.array([t.dim for t in tables], np.int64)
        self.table_quantities = np.array([t.quantities for t in tables], np.int64)
        self.table_low = np.zeros((count, 3))
        self.table_high = np.zeros((count, 3))
        self.table_step = np.ones((count, 3))
        self.table_count = np.ones((count, 3), np.int64)
        self.table_stride = np.zeros((count, 3), np.int64)
        self.table_offset = np.zeros(count, np.int64)
        coefficients, offsets = model_rows(model) if model is not None else (np.zeros(0), {})
        foreign = [table for table in tables if id(table) not in offsets]
        if foreign:
            extra, extra_offsets = padded_rows(foreign)
            offsets = dict(offsets)
            offsets.update({id(table): len(coefficients) + offset for table, offset in zip(foreign, extra_offsets)})
            coefficients = np.concatenate([coefficients, extra])
        for number, table in enumerate(tables):
            dim = table.dim
            self.table_low[number, :dim] = table.low
            self.table_high[number, :dim] = table.high
            self.table_step[number, :dim] = table.step
            self.table_count[number, :dim] = table.count
            self.table_stride[number, :dim] = table.strides
            self.table_offset[number] = offsets[id(table)]
        self.coefficients = coefficients
        self.quantities = max((padded_width(q) for q in self.table_quantities), default=8)

        size = len(branches)
        self.branch_table = np.zeros(size, np.int64)
        self.branch_pull_up = np.zeros(size, np.bool_)
        self.branch_nodes = np.zeros((size, 3), np.int64)
        self.branch_inner = np.full(size, -1, np.int64)
        self.branch_scatter = np.zeros((size, 9, 3), np.int64)
        self.branch_scatter_count = np.zeros(size, np.int64)
        self.branch_supply = np.zeros((size, 3, 2), np.int64)
        self.branch_supply_count = np.zeros(size, np.int64)
        for number, (tables_record, nodes, inner, scatter) in enumerate(branches):
            rows, columns, quantities, supply_columns, supply_quantities = scatter
            self.branch_table[number] = slots[id(tables_record)]
            self.branch_pull_up[number] = tables_record.network == "pull_up"
            self.branch_nodes[number, :len(nodes)] = nodes
            self.branch_inner[number] = -1 if inner is None else inner
            self.branch_scatter[number, :len(rows)] = np.stack([rows, columns, quantities], 1)
            self.branch_scatter_count[number] = len(rows)
            self.branch_supply[number, :len(supply_columns)] = np.stack(
                [np.asarray(supply_columns, np.int64), supply_quantities], 1).reshape(-1, 2)
            self.branch_supply_count[number] = len(supply_columns)

        self.wire = np.ascontiguousarray(arc.wire, float)
        self.wire_vdd = np.ascontiguousarray(arc.wire_vdd, float)
        self.output = int(arc.output)
        self.driven = int(arc.driven)
        self.vdd = float(arc.vdd)

    def arrays(self):
        return (self.table_dim, self.table_quantities, self.table_low, self.table_high, self.table_step,
                self.table_count, self.table_stride, self.table_offset, self.coefficients,
                self.branch_table, self.branch_pull_up, self.branch_nodes, self.branch_inner,
                self.branch_scatter, self.branch_scatter_count, self.branch_supply, self.branch_supply_count,
                self.wire, self.wire_vdd, self.output, self.vdd)


@leaf
def axis_weights(work, k, share, step):
    """The four B-spline weights of axis k at `share` of its cell, then their slopes."""
    t2 = share * share
    t3 = t2 * share
    work[k, 0] = (1.0 - 3.0 * share + 3.0 * t2 - t3) / 6.0
    work[k, 1] = (4.0 - 6.0 * t2 + 3.0 * t3) / 6.0
    work[k, 2] = (1.0 + 3.0 * share + 3.0 * t2 - 3.0 * t3) / 6.0
    work[k, 3] = t3 / 6.0
    work[k, 4] = (-3.0 + 6.0 * share - 3.0 * t2) / 6.0 / step
    work[k, 5] = (-12.0 * share + 9.0 * t2) / 6.0 / step
    work[k, 6] = (3.0 + 6.0 * share - 9.0 * t2) / 6.0 / step
    work[k, 7] = 3.0 * t2 / 6.0 / step


@leaf
def table_point(coefficients, offset, dim, quantities, low, high, step, count, stride, t, x, value, grad,
                graded, work, width):
    """Value of every quantity and the gradient of the first `graded` at one point of a uniform
    cubic B-spline table, continued linearly past its axes (then every quantity is graded).
    Each coefficient row is `width` long. `work` (3, 9) holds the weights, the slopes and the
    distance past the axis per axis."""
    base = 0
    beyond = False
    spans = (1, 1, 1)
    strides = (0, 0, 0)
    for k in range(3):
        for column in range(9):
            work[k, column] = 0.0
        if k >= dim:
            work[k, 0] = 1.0
            continue
        inside = min(max(x[k], low[t, k]), high[t, k])
        work[k, 8] = x[k] - inside
        if work[k, 8] != 0.0:
            beyond = True
        position = (inside - low[t, k]) / step[t, k]
        cell = min(int(position), count[t, k] - 2)
        axis_weights(work, k, position - cell, step[t, k])
        base += cell * stride[t, k]
    if dim >= 1:
        spans = (4, 1, 1)
        strides = (stride[t, 0], 0, 0)
    if dim >= 2:
        spans = (4, 4, 1)
        strides = (stride[t, 0], stride[t, 1], 0)
    if dim >= 3:
        spans = (4, 4, 4)
        strides = (stride[t, 0], stride[t, 1], stride[t, 2])
    if beyond:
        graded = quantities

    for q in range(quantities):
        value[q] = 0.0
    for k in range(dim):
        for q in range(graded):
            grad[k, q] = 0.0

    for i in range(spans[0]):
        for j in range(spans[1]):
            for m in range(spans[2]):
                row = offset + (base + i * strides[0] + j * strides[1] + m * strides[2]) * width
                weight = work[0, i] * work[1, j] * work[2, m]
                for q in range(quantities):
                    value[q] += weight * coefficients[row + q]
                if graded == 0:
                    continue
                for k in range(dim):
                    if k == 0:
                        along = work[0, 4 + i] * work[1, j] * work[2, m]
                    elif k == 1:
                        along = work[0, i] * work[1, 4 + j] * work[2, m]
                    else:
                        along = work[0, i] * work[1, j] * work[2, 4 + m]
                    for q in range(graded):
                        grad[k, q] += along * coefficients[row + q]

    if beyond:
        for k in range(dim):
            if work[k, 8] != 0.0:
                for q in range(quantities):
                    value[q] += grad[k, q] * work[k, 8]


@njit(cache=True, _nrt=False, fastmath={"contract"})
def table_inside(coefficients, offset, dim, width, low, high, step, count, stride, t, x, value, grad, work):
    """Every quantity and the gradient of the first at a point inside a table's axes, eight
    quantities at a time from rows padded to a multiple of eight; False, with nothing written,
    for a point past an axis."""
    base = 0
    for k in range(3):
        if k >= dim:
            work[k, 0] = 1.0
            for column in range(1, 8):
                work[k, column] = 0.0
            continue
        if not low[t, k] <= x[k] <= high[t, k]:
            return False
        position = (x[k] - low[t, k]) / step[t, k]
        cell = min(int(position), count[t, k] - 2)
        axis_weights(work, k, position - cell, step[t, k])
        base += cell * stride[t, k]
    spans0 = 4 if dim > 0 else 1
    spans1 = 4 if dim > 1 else 1
    spans2 = 4 if dim > 2 else 1
    stride0 = stride[t, 0] if dim > 0 else 0
    stride1 = stride[t, 1] if dim > 1 else 0
    stride2 = stride[t, 2] if dim > 2 else 0

    # eight running sums in registers, because sums kept in an array stall on its stores
    slope0 = 0.0
    slope1 = 0.0
    slope2 = 0.0
    for chunk in range(0, width, 8):
        sum0 = 0.0
        sum1 = 0.0
        sum2 = 0.0
        sum3 = 0.0
        sum4 = 0.0
        sum5 = 0.0
        sum6 = 0.0
        sum7 = 0.0
        for i in range(spans0):
            for j in range(spans1):
                pair = work[0, i] * work[1, j]
                for m in range(spans2):
                    # an unsigned index skips the wraparound test of a negative one
                    row = np.uint64(offset + (base + i * stride0 + j * stride1 + m * stride2) * width + chunk)
                    weight = pair * work[2, m]
                    sum0 += weight * coefficients[row]
                    sum1 += weight * coefficients[row + ONE]
                    sum2 += weight * coefficients[row + TWO]
                    sum3 += weight * coefficients[row + THREE]
                    sum4 += weight * coefficients[row + FOUR]
                    sum5 += weight * coefficients[row + FIVE]
                    sum6 += weight * coefficients[row + SIX]
                    sum7 += weight * coefficients[row + SEVEN]
                    if chunk == 0:
                        first = coefficients[row]
                        slope0 += work[0, 4 + i] * work[1, j] * work[2, m] * first
                        slope1 += work[0, i] * work[1, 4 + j] * work[2, m] * first
                        slope2 += pair * work[2, 4 + m] * first
        value[chunk] = sum0
        value[chunk + 1] = sum1
        value[chunk + 2] = sum2
        value[chunk + 3] = sum3
        value[chunk + 4] = sum4
        value[chunk + 5] = sum5
        value[chunk + 6] = sum6
        value[chunk + 7] = sum7
    grad[0, 0] = slope0
    grad[1, 0] = slope1
    grad[2, 0] = slope2
    return True


@njit(cache=True)
def table_points(coefficients, dim, quantities, low, high, step, count, stride, points):
    """One table's values (n, quantities) and gradients (n, dim, quantities) by the solver's own
    path, rows padded as padded_rows gives them; inside the axes only the first quantity has
    gradients and the others are zero."""
    n = points.shape[0]
    width = (quantities + 7) // 8 * 8
    values = np.zeros((n, quantities))
    grads = np.zeros((n, dim, quantities))
    value = np.zeros(width)
    grad = np.zeros((3, width))
    work = np.zeros((3, 9))
    for p in range(n):
        for k in range(3):
            for q in range(width):
                grad[k, q] = 0.0
        graded = 1
        if not table_inside(coefficients, 0, dim, width, low, high, step, count, stride, 0, points[p], value,
                            grad, work):
            table_point(coefficients, 0, dim, quantities, low, high, step, count, stride, 0, points[p], value,
                        grad, 1, work, width)
            graded = quantities
        for q in range(quantities):
            values[p, q] = value[q]
            if q < graded:
                for k in range(dim):
                    grads[p, k, q] = grad[k, q]
    return values, grads


def evaluate_table(table, points):
    """Values and gradients of a tables.Table at points (n, axes) through the compiled kernel."""
    coefficients, _ = padded_rows([table])
    low, high, step = np.zeros((1, 3)), np.zeros((1, 3)), np.ones((1, 3))
    count, stride = np.ones((1, 3), np.int64), np.zeros((1, 3), np.int64)
    dim = table.dim
    low[0, :dim], high[0, :dim], step[0, :dim] = table.low, table.high, table.step
    count[0, :dim], stride[0, :dim] = table.count, table.strides
    points = np.array(np.asarray(points, float).reshape(-1, dim), order="C")
    return table_points(coefficients, dim, table.quantities, low, high, step, count, stride, points)


@leaf
def _interp(at, times, values):
    n = times.shape[0]
    if at <= times[0]:
        return values[0]
    if at >= times[n - 1]:
        return values[n - 1]
    low = 0
    high = n - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= at:
            low = middle
        else:
            high = middle
    share = (at - times[low]) / (times[high] - times[low])
    return values[low] + share * (values[high] - values[low])


@leaf
def evaluate_point(table_dim, table_quantities, table_low, table_high, table_step, table_count, table_stride,
                   table_offset, coefficients, branch_table, branch_pull_up, branch_nodes, branch_inner,
                   branch_scatter, branch_scatter_count, branch_supply, branch_supply_count, wire, wire_vdd,
                   output, vdd, voltage, load, want_jacobian, at, added_time, added_value,
                   current, jacobian, cap, supply, value, grad, x, work):
    """Channel currents, their jacobian, capacitance matrix and supply row of one case; returns
    the channel current out of the supply."""
    size = voltage.shape[0]
    for row in range(size):
        current[row] = 0.0
        supply[row] = wire_vdd[row]
        for column in range(size):
            cap[row, column] = wire[row, column]
            if want_jacobian:
                jacobian[row, column] = 0.0
    cap[output, output] += load
    pull_up = 0.0

    for b in range(branch_table.shape[0]):
        t = branch_table[b]
        dim = table_dim[t]
        flip = branch_pull_up[b]
        width = (table_quantities[t] + 7) // 8 * 8
        for k in range(dim):
            node = branch_nodes[b, k]
            x[k] = vdd - voltage[node] if flip else voltage[node]
        if not table_inside(coefficients, table_offset[t], dim, width, table_low, table_high, table_step,
                            table_count, table_stride, t, x, value, grad, work):
            table_point(coefficients, table_offset[t], dim, table_quantities[t], table_low, table_high, table_step,
                        table_count, table_stride, t, x, value, grad, 1 if want_jacobian else 0, work, width)
        flow = -value[0] if flip else value[0]
        outer = branch_nodes[b, 1]
        inner = branch_inner[b]
        current[outer] -= flow
        if inner >= 0:
            current[inner] += flow
        elif flip:
            pull_up += value[0]
        if want_jacobian:
            # the frame's sign and the flow's sign cancel
            for k in range(dim):
                node = branch_nodes[b, k]
                jacobian[outer, node] -= grad[k, 0]
                if inner >= 0:
                    jacobian[inner, node] += grad[k, 0]
        for m in range(branch_scatter_count[b]):
            cap[branch_scatter[b, m, 0], branch_scatter[b, m, 1]] += value[branch_scatter[b, m, 2]]
        for m in range(branch_supply_count[b]):
            supply[branch_supply[b, m, 0]] += value[branch_supply[b, m, 1]]

    if added_time.shape[0] > 0:
        for node in range(size):
            current[node] += _interp(at, added_time, added_value[:, node])
    return pull_up


@njit(cache=True)
def evaluate_cases(table_dim, table_quantities, table_low, table_high, table_step, table_count, table_stride,
                   table_offset, coefficients, branch_table, branch_pull_up, branch_nodes, branch_inner,
                   branch_scatter, branch_scatter_count, branch_supply, branch_supply_count, wire, wire_vdd,
                   output, vdd, quantity_count, voltages, loads, want_jacobian, times, added_time, added_value):
    batch, size = voltages.shape
    current = np.zeros((batch, size))
    jacobian = np.zeros((batch, size, size))
    cap = np.zeros((batch, size, size))
    supply = np.zeros((batch, size))
    pull_up = np.zeros(batch)
    value = np.zeros(quantity_count)
    grad = np.zeros((3, quantity_count))
    x = np.zeros(3)
    work = np.zeros((3, 9))
    for case in range(batch):
        pull_up[case] = evaluate_point(
            table_dim, table_quantities, table_low, table_high, table_step, table_count, table_stride,
            table_offset, coefficients, branch_table, branch_pull_up, branch_nodes, branch_inner,
            branch_scatter, branch_scatter_count, branch_supply, branch_supply_count, wire, wire_vdd, output,
            vdd, voltages[case], loads[case], want_jacobian, times[case], added_time, added_value,
            current[case], jacobian[case], cap[case], supply[case], value, grad, x, work)
    return current, jacobian, cap, supply, pull_up


@leaf
def solve_small(a, b, n, out):
    """Gaussian elimination with partial pivoting, in place on `a` and `b`; returns False on a
    singular matrix."""
    for column in range(n):
        pivot = column
        largest = abs(a[column, column])
        for row in range(column + 1, n):
            if abs(a[row, column]) > largest:
                largest = abs(a[row, column])
                pivot = row
        if not 0.0 < largest < np.inf:
            return False
        if pivot != column:
            for k in range(n):
                held = a[column, k]
                a[column, k] = a[pivot, k]
                a[pivot, k] = held
            held = b[column]
            b[column] = b[pivot]
            b[pivot] = held
        for row in range(column + 1, n):
            factor = a[row, column] / a[column, column]
            if factor != 0.0:
                for k in range(column, n):
                    a[row, k] -= factor * a[column, k]
                b[row] -= factor * b[column]
    for row in range(n - 1, -1, -1):
        total = b[row]
        for k in range(row + 1, n):
            total -= a[row, k] * out[k]
        out[row] = total / a[row, row]
    return True


@leaf
def _wave_value(times, values, at):
    return _interp(at, times, values)


@leaf
def _wave_slope(times, values, at):
    """Slope after `at`, so that a step starting on a corner sees the new segment."""
    for k in range(times.shape[0] - 1):
        if times[k] <= at < times[k + 1]:
            return (values[k + 1] - values[k]) / (times[k + 1] - times[k])
    return 0.0


@leaf
def _rates(cap, current, slope, driven, size, rates, matrix, rhs, solution):
    n = size - driven
    for row in range(n):
        rhs[row] = current[driven + row] - cap[driven + row, 0] * slope
        for column in range(n):
            matrix[row, column] = cap[driven + row, driven + column]
    for k in range(size):
        rates[k] = 0.0
    rates[0] = slope
    if not solve_small(matrix, rhs, n, solution):
        return False
    for row in range(n):
        rates[driven + row] = solution[row]
    return True


@njit(cache=True)
def simulate_cases(table_dim, table_quantities, table_low, table_high, table_step, table_count, table_stride,
                   table_offset, coefficients, branch_table, branch_pull_up, branch_nodes, branch_inner,
                   branch_scatter, branch_scatter_count, branch_supply, branch_supply_count, wire, wire_vdd,
                   output, vdd, quantity_count, driven, levels, wave_time, wave_value, restart, loads, initial,
                   settle_level, final_level, tolerance, max_steps, until, added_time, added_value,
                   newton_iterations, newton_tolerance):
    """Trapezoidal integration with Newton iteration and truncation-error step control, case by
    case. Returns the point offsets per case, the accepted points (time, voltages, supply and
    input charge), the leakage at the start, and per case a status and the counts of attempted
    steps and table evaluations."""
    batch = loads.shape[0]
    size = wire.shape[0]
    states = size - driven
    capacity = 256 * batch
    out_time = np.empty(capacity)
    out_voltage = np.empty((capacity, size))
    out_supply = np.empty(capacity)
    out_input = np.empty(capacity)
    offsets = np.zeros(batch + 1, np.int64)
    leakage = np.zeros(batch)
    status = np.zeros(batch, np.int64)
    attempts = np.zeros(batch, np.int64)
    evaluations = np.zeros(batch, np.int64)

    value = np.zeros(quantity_count)
    grad = np.zeros((3, quantity_count))
    x = np.zeros(3)
    work = np.zeros((3, 9))
    current0 = np.zeros(size)
    jacobian0 = np.zeros((size, size))
    cap0 = np.zeros((size, size))
    supply0 = np.zeros(size)
    current1 = np.zeros(size)
    jacobian1 = np.zeros((size, size))
    cap1 = np.zeros((size, size))
    supply1 = np.zeros(size)
    rate = np.zeros(size)
    previous_rate = np.zeros(size)
    rate1 = np.zeros(size)
    voltage = np.zeros(size)
    predicted = np.zeros(size)
    v1 = np.zeros(size)
    matrix = np.zeros((states, states))
    residual = np.zeros(states)
    delta = np.zeros(states)
    count = 0

    for case in range(batch):
        times = wave_time[case]
        values = wave_value[case]
        load = loads[case]
        end_time = times[times.shape[0] - 1]
        stop = until[case]

        t = 0.0
        voltage[0] = _wave_value(times, values, t)
        for k in range(1, driven):
            voltage[k] = levels[k - 1]
        for k in range(states):
            voltage[driven + k] = initial[case, k]
        pull_up0 = evaluate_point(
            table_dim, table_quantities, table_low, table_high, table_step, table_count, table_stride,
            table_offset, coefficients, branch_table, branch_pull_up, branch_nodes, branch_inner,
            branch_scatter, branch_scatter_count, branch_supply, branch_supply_count, wire, wire_vdd, output,
            vdd, voltage, load, False, t, added_time, added_value, current0, jacobian0, cap0, supply0,
            value, grad, x, work)
        if not _rates(cap0, current0, _wave_slope(times, values, t), driven, size, rate, matrix, residual, delta):
            status[case] = SINGULAR
            offsets[case + 1] = count
            continue
        leakage[case] = pull_up0
        step = min(max(restart[case] / 50.0, 1e-14), 1e-12)
        previous_step = step
        for k in range(size):
            previous_rate[k] = rate[k]
        fresh = True
        supply_total = 0.0
        input_total = 0.0

        if count + 1 > capacity:
            capacity *= 2
            out_time, out_voltage, out_supply, out_input = _grow(out_time, out_voltage, out_supply, out_input,
                                                                 capacity)
        out_time[count] = 0.0
        for k in range(size):
            out_voltage[count, k] = voltage[k]
        out_supply[count] = 0.0
        out_input[count] = 0.0
        count += 1

        finished = False
        for _ in range(max_steps):
            attempts[case] += 1
            h = step
            upcoming = np.inf
            for k in range(times.shape[0]):
                if times[k] > t + 1e-18 and times[k] < upcoming:
                    upcoming = times[k]
            if stop == stop and stop > t + 1e-18 and stop < upcoming:
                upcoming = stop
            if t + h > upcoming:
                h = upcoming - t
            t1 = t + h
            u1 = _wave_value(times, values, t1)
            du = u1 - voltage[0]

            # second-order predictor, which also serves the truncation error
            for k in range(size):
                if fresh:
                    predicted[k] = voltage[k] + h * rate[k]
                else:
                    predicted[k] = (voltage[k] + h * rate[k]
                                    + 0.5 * h * h * (rate[k] - previous_rate[k]) / previous_step)
                v1[k] = predicted[k]
            v1[0] = u1

            converged = False
            singular = False
            pull_up1 = 0.0
            for _ in range(newton_iterations):
                evaluations[case] += 1
                pull_up1 = evaluate_point(
                    table_dim, table_quantities, table_low, table_high, table_step, table_count, table_stride,
                    table_offset, coefficients, branch_table, branch_pull_up, branch_nodes, branch_inner,
                    branch_scatter, branch_scatter_count, branch_supply, branch_supply_count, wire, wire_vdd,
                    output, vdd, v1, load, True, t1, added_time, added_value, current1, jacobian1, cap1,
                    supply1, value, grad, x, work)
                # charge by the mean of the capacitances at both ends of the step
                for row in range(states):
                    r = driven + row
                    total = 0.5 * (cap0[r, 0] + cap1[r, 0]) * du - 0.5 * h * (current0[r] + current1[r])
                    for column in range(states):
                        c = driven + column
                        mean = 0.5 * (cap0[r, c] + cap1[r, c])
                        total += mean * (v1[c] - voltage[c])
                        matrix[row, column] = mean - 0.5 * h * jacobian1[r, c]
                    residual[row] = -total
                if not solve_small(matrix, residual, states, delta):
                    singular = True
                    break
                largest = 0.0
                for row in range(states):
                    change = min(max(delta[row], -0.2 * vdd), 0.2 * vdd)
                    v1[driven + row] += change
                    largest = max(largest, abs(change))
                if largest < newton_tolerance:
                    converged = True
                    break
            if singular:
                status[case] = SINGULAR
                break

            # the last evaluation lies within the newton tolerance of v1 and stands for it
            if not _rates(cap1, current1, _wave_slope(times, values, t1), driven, size, rate1, matrix, residual, delta):
                status[case] = SINGULAR
                break

            # local truncation error against the predictor
            factor = 0.5 if fresh else 1.0 / 6.0
            error = 0.0
            for k in range(driven, size):
                error = max(error, abs(v1[k] - predicted[k]))
            error *= factor
            accept = converged and error <= tolerance
            if converged:
                grow = min(max(0.9 * (tolerance / max(error, 1e-30)) ** (1.0 / 3.0), 0.25), 2.0)
            else:
                grow = 0.25
            at_break = abs(t1 - upcoming) <= 1e-18
            step = max(h * grow, 1e-16)

            if accept:
                # charges by the step's own rule, so that the sums hold across ramp corners
                for k in range(size):
                    change = v1[k] - voltage[k]
                    supply_total += 0.5 * (supply0[k] + supply1[k]) * change
                    input_total += 0.5 * (cap0[0, k] + cap1[0, k]) * change
                supply_total += 0.5 * h * (pull_up0 + pull_up1)
                for k in range(size):
                    previous_rate[k] = rate[k]
                    rate[k] = rate1[k]
                    voltage[k] = v1[k]
                    current0[k] = current1[k]
                    supply0[k] = supply1[k]
                    for column in range(size):
                        cap0[k, column] = cap1[k, column]
                pull_up0 = pull_up1
                previous_step = h
                t = t1
                fresh = at_break
                if at_break:
                    # keep the step that was cut short by the breakpoint
                    step = max(step, restart[case] / 50.0)
                if count + 1 > capacity:
                    capacity *= 2
                    out_time, out_voltage, out_supply, out_input = _grow(out_time, out_voltage, out_supply,
                                                                         out_input, capacity)
                out_time[count] = t
                for k in range(size):
                    out_voltage[count, k] = voltage[k]
                out_supply[count] = supply_total
                out_input[count] = input_total
                count += 1

            if stop != stop:
                done = t >= end_time and abs(voltage[output] - final_level[case]) <= settle_level
            else:
                done = t >= stop
            if done:
                finished = True
                break
        if not finished and status[case] == OK:
            status[case] = STEPS_EXHAUSTED
        offsets[case + 1] = count

    return (offsets, out_time[:count], out_voltage[:count], out_supply[:count], out_input[:count], leakage, status,
            attempts, evaluations)


@njit(cache=True)
def _grow(out_time, out_voltage, out_supply, out_input, capacity):
    size = out_voltage.shape[1]
    time = np.empty(capacity)
    voltage = np.empty((capacity, size))
    supply = np.empty(capacity)
    charge = np.empty(capacity)
    for row in range(out_time.shape[0]):
        time[row] = out_time[row]
        supply[row] = out_supply[row]
        charge[row] = out_input[row]
        for k in range(size):
            voltage[row, k] = out_voltage[row, k]
    return time, voltage, supply, charge


def warm():
    """Compile or load every kernel on a one-node table, and return the seconds it took."""
    start = time.perf_counter()
    coefficients = np.zeros(48)
    low, high, step = np.zeros(3), np.full(3, 3.0), np.ones(3)
    count, stride = np.array([4, 1, 1]), np.array([1, 0, 0])
    table_points(coefficients, 1, 1, low[None], high[None], step[None], count[None], stride[None],
                 np.array([[1.5], [4.0]]))
    ints = np.zeros(1, np.int64)
    arrays = (ints + 1, ints + 1, low[None], high[None], step[None], count[None], stride[None], ints,
              coefficients, ints, np.zeros(1, np.bool_), np.array([[1, 1, 0]]), ints - 1,
              np.zeros((1, 9, 3), np.int64), ints, np.zeros((1, 3, 2), np.int64), ints,
              np.eye(2) * 1e-15, np.zeros(2), 1, 1.0)
    none = (np.zeros(0), np.zeros((0, 2)))
    evaluate_cases(*arrays, 8, np.zeros((1, 2)), np.zeros(1), True, np.zeros(1), *none)
    simulate_cases(*arrays, 8, 1, np.zeros(0), np.array([[0.0, 1e-11]]), np.array([[0.0, 1.0]]),
                   np.array([1e-11]), np.zeros(1), np.zeros((1, 1)), 0.1, np.zeros(1), 1e-4, 10,
                   np.array([2e-11]), *none, 12, 1e-6)
    return time.perf_counter() - start
