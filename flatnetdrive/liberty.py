import itertools
from dataclasses import dataclass, field

import numpy as np

from . import __version__
from .arcs import COMBINATIONAL, DISABLE, ENABLE, Arc, find_arcs, solve_disable, solve_edge

HALF_BOUND_SHARE = 0.025
HALF_BOUND_FLOOR = 1e-12
MAX_POINTS = 24
START_POINTS = 7
TIMING = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
POWER = ("rise_power", "fall_power")


class LibertyError(RuntimeError):
    pass


@dataclass
class ArcTables:
    arc: object
    slews: np.ndarray
    loads: np.ndarray
    values: dict                    # name -> (slews, loads) array
    worst_centre: float = 0.0       # worst centre error as a share of the half bound
    input_cap: dict = field(default_factory=dict)
    # the arc with no `when`: per output edge, the tables of its slowest side state
    edges: dict = None

    @property
    def default(self):
        return self.edges is not None

    def table(self, name):
        """Index and values of one table: a default arc's come from the state chosen for its edge."""
        if self.edges is None:
            return self.slews, self.loads, self.values[name]
        state = self.edges["rise" if "rise" in name else "fall"]
        return state.slews, state.loads, state.values[name]

    def grids(self):
        if self.edges is None:
            return [(self.slews, self.loads)]
        return [(state.slews, state.loads) for state in self.edges.values()]


class ArcSolver:
    """Solves one arc at (slew, load) points, both input edges, and remembers the results."""

    def __init__(self, model, arc, thresholds, known=None, extra=()):
        self.model = model
        self.arc = arc
        self.thresholds = thresholds
        self.known = dict(known or {})
        # points solved along with the first batch
        self.extra = set(extra)

    def __call__(self, slews, loads):
        points = list(zip(np.ravel(slews), np.ravel(loads)))
        fresh = sorted({p for p in points + list(self.extra) if p not in self.known})
        self.extra = set()
        if fresh and self.arc.three_state:
            self._three_state(fresh)
        elif fresh:
            count = len(fresh)
            s = np.array([p[0] for p in fresh] * 2)
            c = np.array([p[1] for p in fresh] * 2)
            rising = np.repeat([True, False], count)
            edge = solve_edge(self.model, self.arc, self.thresholds, s, c, rising)
            results = {}
            for input_rising, part in ((True, slice(0, count)), (False, slice(count, None))):
                output_rising = input_rising == (self.arc.sense == "positive_unate")
                word = "rise" if output_rising else "fall"
                results[f"cell_{word}"] = edge.delay[part]
                results[f"{word}_transition"] = edge.transition[part]
                results[f"{word}_power"] = edge.energy[part]
                results[f"charge_{'rise' if input_rising else 'fall'}"] = edge.input_charge[part]
            for number, point in enumerate(fresh):
                self.known[point] = {name: float(values[number]) for name, values in results.items()}
        shape = np.shape(slews)
        names = self.known[points[0]].keys()
        return {name: np.array([self.known[p][name] for p in points]).reshape(shape) for name in names}

    def _three_state(self, fresh):
        """One input edge per point; a disable delay is solved once per slew, because the
        held output takes no load."""
        arc = self.arc
        word = arc.edge_word(self.model)
        charge = f"charge_{'rise' if arc.input_rising else 'fall'}"
        if arc.kind == DISABLE:
            slews = sorted({p[0] for p in fresh})
            edge = solve_disable(self.model, arc, self.thresholds, np.array(slews))
            by_slew = {slew: number for number, slew in enumerate(slews)}
            for point in fresh:
                number = by_slew[point[0]]
                self.known[point] = {f"cell_{word}": float(edge.delay[number]),
                                     charge: float(edge.input_charge[number])}
            return
        s = np.array([p[0] for p in fresh])
        c = np.array([p[1] for p in fresh])
        edge = solve_edge(self.model, arc, self.thresholds, s, c, arc.input_rising)
        for number, point in enumerate(fresh):
            self.known[point] = {f"cell_{word}": float(edge.delay[number]),
                                 f"{word}_transition": float(edge.transition[number]),
                                 f"{word}_power": float(edge.energy[number]),
                                 charge: float(edge.input_charge[number])}


def slowest(delays):
    """Index of the side state with the longest delay at each point; the first on a tie."""
    delays = np.asarray(delays, float)
    if delays.ndim < 1 or delays.shape[0] == 0:
        raise LibertyError("no side state to choose from")
    if not np.all(np.isfinite(delays)):
        raise LibertyError("a side state has no delay")
    return np.argmax(delays, axis=0)


def slowest_states(solvers, slews, loads, words=("rise", "fall")):
    """Index of the side state that each output edge of a default arc takes: the state whose
    delays, each as a share of the largest at its point, sum highest over a 3 x 3 probe of the
    slew and load ranges. One state per edge keeps the tables smooth where delays cross."""
    probe_s = np.geomspace(min(slews), max(slews), 3)
    probe_l = np.geomspace(min(loads), max(loads), 3)
    grid_s, grid_l = np.meshgrid(probe_s, probe_l, indexing="ij")
    results = [solver(grid_s, grid_l) for solver in solvers]
    chosen = {}
    for word in words:
        delays = np.stack([r[f"cell_{word}"] for r in results])
        share = delays / np.max(np.abs(delays), axis=0)
        chosen[word] = int(slowest(share.reshape(len(results), -1).sum(axis=1)))
    return chosen


def liberty_arcs(model):
    """Every arc of a cell, and a default arc for each pin that has several side states.

    A three-state arc has one output edge per side state, so its Liberty group is always a
    default arc that takes each edge from a state that drives it.
    """
    arcs = find_arcs(model)
    grouped = {}
    for arc in arcs:
        grouped.setdefault((arc.related, arc.output, arc.kind), []).append(arc)
    defaults = []
    for (related, output, kind), states in grouped.items():
        if len(states) < 2 and kind == COMBINATIONAL:
            continue
        # a select follows one data input up and the other down
        senses = {arc.sense for arc in states}
        sense = senses.pop() if len(senses) == 1 else "non_unate"
        defaults.append((Arc(related, output, (), sense, kind), states))
    return arcs, defaults


def half_bound(value):
    return np.maximum(HALF_BOUND_SHARE * np.abs(value), HALF_BOUND_FLOOR)


def refine(solver, slews, loads, max_points=MAX_POINTS):
    """Add index points until the bilinear value at every cell centre is within half the bound."""
    slews = np.array(sorted(slews), float)
    loads = np.array(sorted(loads), float)
    while True:
        grid_s, grid_l = np.meshgrid(slews, loads, indexing="ij")
        mid_s = 0.5 * (slews[:-1] + slews[1:])
        mid_l = 0.5 * (loads[:-1] + loads[1:])
        cs, cl = np.meshgrid(mid_s, mid_l, indexing="ij")
        # grid and centres in one batch
        solver(np.concatenate([grid_s.ravel(), cs.ravel()]), np.concatenate([grid_l.ravel(), cl.ravel()]))
        corners = solver(grid_s, grid_l)
        centre = solver(cs, cl)
        worst = np.zeros(cs.shape)
        names = [name for name in TIMING if name in corners]
        for name in names:
            v = corners[name]
            bilinear = 0.25 * (v[:-1, :-1] + v[1:, :-1] + v[:-1, 1:] + v[1:, 1:])
            worst = np.maximum(worst, np.abs(bilinear - centre[name]) / half_bound(centre[name]))
        failing = np.argwhere(worst > 1.0)
        if failing.size == 0:
            return slews, loads, float(worst.max())
        # choose the axis by the error at the edge midpoints of each failing cell
        add_s = set()
        add_l = set()
        edge_points = [(mid_s[i], loads[j]) for i, j in failing] + [(slews[i], mid_l[j]) for i, j in failing]
        solver(np.array([p[0] for p in edge_points]), np.array([p[1] for p in edge_points]))
        es, el = np.meshgrid(mid_s, loads, indexing="ij")
        fs, fl = np.meshgrid(slews, mid_l, indexing="ij")
        for i, j in failing:
            edge_s = solver(es[i:i + 1, j:j + 1], el[i:i + 1, j:j + 1])
            edge_l = solver(fs[i:i + 1, j:j + 1], fl[i:i + 1, j:j + 1])
            error_s = error_l = 0.0
            for name in names:
                v = corners[name]
                along_s = 0.5 * (v[i, j] + v[i + 1, j])
                error_s = max(error_s, abs(along_s - edge_s[name][0, 0]) / half_bound(edge_s[name][0, 0]))
                along_l = 0.5 * (v[i, j] + v[i, j + 1])
                error_l = max(error_l, abs(along_l - edge_l[name][0, 0]) / half_bound(edge_l[name][0, 0]))
            if error_s >= error_l:
                add_s.add(i)
            else:
                add_l.add(j)
        if len(slews) + len(add_s) > max_points:
            add_s = set(sorted(add_s, key=lambda i: -worst[i].max())[:max(0, max_points - len(slews))])
        if len(loads) + len(add_l) > max_points:
            add_l = set(sorted(add_l, key=lambda j: -worst[:, j].max())[:max(0, max_points - len(loads))])
        if not add_s and not add_l:
            return slews, loads, float(worst.max())
        slews = np.sort(np.concatenate([slews, mid_s[sorted(add_s)]]))
        loads = np.sort(np.concatenate([loads, mid_l[sorted(add_l)]]))


def start_index(low, high, points=START_POINTS):
    return np.geomspace(low, high, points)


def max_load(model, arc, thresholds, slew, target_transition, low=1e-15, high=20e-12, points=25):
    """Load at which the slower output transition reaches the target.

    Two batches, the second inside the bracket of the first, each interpolated on log scales.
    """
    if arc.kind == DISABLE:
        # a held output has no load of its own, so a disable table spans its enable's loads
        flipped = "negative_unate" if arc.sense == "positive_unate" else "positive_unate"
        arc = Arc(arc.related, arc.output, arc.side, flipped, ENABLE)
    for _ in range(2):
        loads = np.geomspace(low, high, points)
        if arc.kind == ENABLE:
            edge = solve_edge(model, arc, thresholds, np.full(points, slew), loads, arc.input_rising)
            worst = edge.transition
        else:
            edge = solve_edge(model, arc, thresholds, np.full(2 * points, slew), np.tile(loads, 2),
                              np.repeat([True, False], points))
            worst = np.maximum(edge.transition[:points], edge.transition[points:])
        above = np.flatnonzero(worst > target_transition)
        if above.size == 0 or above[0] == 0:
            raise LibertyError(f"{model.cell} {arc_name(arc)}: the output transition at {slew * 1e12:g} ps "
                               f"does not cross {target_transition * 1e12:g} ps between {low * 1e15:g} fF "
                               f"and {high * 1e15:g} fF")
        k = above[0]
        low, high = loads[k - 1], loads[k]
        share = (np.log(target_transition) - np.log(worst[k - 1])) / (np.log(worst[k]) - np.log(worst[k - 1]))
        found = float(np.exp(np.log(low) + share * (np.log(high) - np.log(low))))
    return found


def characterise_arcs(model, thresholds, index=None, slew_range=None, load_range=None, known=None):
    """Liberty tables of every arc of a cell, default arcs included.

    `index` maps an arc's name to a starting index, and `known` to points already solved on
    this very model. A default arc takes, for each output edge, the tables of its slowest side
    state as they are, with their own index.
    """
    arcs, defaults = liberty_arcs(model)

    def starting(arc):
        name = arc_name(arc)
        if index and name in index:
            return index[name]
        return start_index(*slew_range), start_index(*load_range)

    solvers = {}
    tables = {}
    for arc in arcs:
        solver = solvers[arc] = ArcSolver(model, arc, thresholds, (known or {}).get(arc_name(arc)),
                                          [(REFERENCE_SLEW, REFERENCE_LOAD)])
        slews, loads = starting(arc)
        slews, loads, worst = refine(solver, slews, loads)
        grid_s, grid_l = np.meshgrid(slews, loads, indexing="ij")
        values = solver(grid_s, grid_l)
        reference = solver(np.array([REFERENCE_SLEW]), np.array([REFERENCE_LOAD]))
        cap = {}
        if "charge_rise" in reference:
            cap["rise"] = float(reference["charge_rise"][0]) / model.vdd
        if "charge_fall" in reference:
            cap["fall"] = -float(reference["charge_fall"][0]) / model.vdd
        tables[arc] = ArcTables(arc, slews, loads, values, worst, cap)
    found = list(tables.values())
    for arc, states in defaults:
        edges = {}
        for word in ("rise", "fall"):
            # a three-state edge comes from the states that drive or leave that level
            takers = [state for state in states
                      if not state.three_state or state.edge_word(model) == word]
            if not takers:
                raise LibertyError(f"{model.cell}: no side state of {arc.related} to {arc.output} "
                                   f"gives a {word} edge of its {arc.kind} group")
            slews = np.concatenate([tables[state].slews for state in takers])
            loads = np.concatenate([tables[state].loads for state in takers])
            number = (0 if len(takers) == 1 else
                      slowest_states([solvers[state] for state in takers], slews, loads, (word,))[word])
            edges[word] = tables[takers[number]]
        worst = max(state.worst_centre for state in edges.values())
        found.append(ArcTables(arc, None, None, {}, worst, {}, edges))
    return found


REFERENCE_SLEW = 0.1e-9
REFERENCE_LOAD = 5e-15


def arc_name(arc):
    side = "".join(f"_{pin}{level}" for pin, level in arc.side)
    kind = {ENABLE: "_enable", DISABLE: "_disable"}.get(arc.kind, "")
    return f"{arc.related}_{arc.output}{side}{kind}"


def function_string(inputs, outputs, truth, output, value=1):
    """Sum of products of the vectors where the output is `value`, merged by the Quine-McCluskey
    method. Vectors where the output is high impedance are free to merge into any term."""
    column = outputs.index(output)
    vectors = set(itertools.product((0, 1), repeat=len(inputs)))
    if set(map(tuple, truth)) != vectors or any(len(levels) != len(outputs) for levels in truth.values()):
        raise LibertyError(f"the truth table of {output} does not hold every input vector exactly once")
    ones = [v for v, levels in truth.items() if levels[column] == value]
    free = [] if value == "z" else [v for v, levels in truth.items() if levels[column] == "z"]
    if not ones:
        return "0"
    if len(ones) + len(free) == 2 ** len(inputs):
        return "1"
    terms = {tuple(v) for v in ones + free}
    primes = set()
    while terms:
        merged = set()
        used = set()
        for a, b in itertools.combinations(sorted(terms, key=str), 2):
            diff = [k for k in range(len(a)) if a[k] != b[k]]
            if len(diff) == 1 and "-" not in (a[diff[0]], b[diff[0]]):
                term = list(a)
                term[diff[0]] = "-"
                merged.add(tuple(term))
                used.update((a, b))
        primes |= terms - used
        terms = merged
    cover = _cover(sorted(primes, key=lambda t: (-t.count("-"), str(t))), ones)
    products = []
    for term in cover:
        literals = [name if value == 1 else f"!{name}" for name, value in zip(inputs, term) if value != "-"]
        products.append(literals[0] if len(literals) == 1 else "(" + " & ".join(literals) + ")")
    text = " | ".join(products)
    return f"({text})" if len(products) > 1 else text


def _cover(primes, ones):
    def covers(term, vector):
        return all(t == "-" or t == v for t, v in zip(term, vector))
    chosen = []
    left = set(map(tuple, ones))
    while left:
        best = max(primes, key=lambda p: sum(covers(p, v) for v in left))
        chosen.append(best)
        left = {v for v in left if not covers(best, v)}
    return chosen


def _fmt(value):
    return f"{value:.6g}"


def _row_text(values, scale):
    return ", ".join(_fmt(v * scale) for v in values)


def write_library(path, kit, corner, thresholds, cells, extrapolated=False):
    """Write one corner's Liberty. `cells` is a list of (model, arc tables, area)."""
    name = f"{kit.lib_name}_{corner.name}"
    note = "extrapolation: the temperature lies outside -40 to 125 C; " if extrapolated else ""
    lines = [
        f"/* flatnetdrive {__version__}, {kit.name} {corner.name}, written by `flatnetdrive build --kit {kit.name}`;"
        " every value comes from the project's ngspice runs */",
        f"library ({name}) {{",
        f'  comment : "{note}current-source models of {kit.library} solved with straight ramps";',
        "  delay_model : table_lookup;",
        "  in_place_swap_mode : match_footprint;",
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        '  current_unit : "1uA";',
        '  pulling_resistance_unit : "1kohm";',
        '  leakage_power_unit : "1pW";',
        "  capacitive_load_unit (1, pf);",
        "  nom_process : 1;",
        f"  nom_temperature : {_fmt(corner.temp)};",
        f"  nom_voltage : {_fmt(corner.vdd)};",
    ]
    for key, value in sorted(vars(thresholds).items()):
        lines.append(f"  {key} : {_fmt(value)};")
    lines += [
        f"  operating_conditions ({corner.name}) {{",
        "    process : 1;",
        f"    temperature : {_fmt(corner.temp)};",
        f"    voltage : {_fmt(corner.vdd)};",
        "  }",
        f"  default_operating_conditions : {corner.name};",
    ]
    shapes = sorted({(len(slews), len(loads)) for _, arcs, _ in cells for t in arcs for slews, loads in t.grids()})
    for rows, columns in shapes:
        lines += [
            f"  lu_table_template (delay_{rows}x{columns}) {{",
            "    variable_1 : input_net_transition;",
            "    variable_2 : total_output_net_capacitance;",
            f'    index_1 ("{", ".join(str(k + 1) for k in range(rows))}");',
            f'    index_2 ("{", ".join(str(k + 1) for k in range(columns))}");',
            "  }",
            f"  power_lut_template (energy_{rows}x{columns}) {{",
            "    variable_1 : input_transition_time;",
            "    variable_2 : total_output_net_capacitance;",
            f'    index_1 ("{", ".join(str(k + 1) for k in range(rows))}");',
            f'    index_2 ("{", ".join(str(k + 1) for k in range(columns))}");',
            "  }",
        ]
    for model, arc_tables, area in cells:
        lines += _cell_lines(model, arc_tables, area)
    lines.append("}")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def _cell_lines(model, arc_tables, area):
    leakage = model.leakage_w
    lines = [f"  cell ({model.cell}) {{", f"    area : {_fmt(area)};",
             f"    cell_leakage_power : {_fmt(np.mean(list(leakage.values())) * 1e12)};"]
    for vector, power in sorted(leakage.items()):
        when = " & ".join(p if v else f"!{p}" for p, v in zip(model.inputs, vector))
        lines += ["    leakage_power () {", f'      when : "{when}";',
                  f"      value : {_fmt(power * 1e12)};", "    }"]
    for pin in model.inputs:
        caps = [t.input_cap for t in arc_tables if t.arc.related == pin and not t.default]
        rises = [c["rise"] for c in caps if "rise" in c]
        falls = [c["fall"] for c in caps if "fall" in c]
        if not rises or not falls:
            raise LibertyError(f"{model.cell}: input {pin} has no arc to measure its capacitance on")
        rise = float(np.mean(rises))
        fall = float(np.mean(falls))
        slew_max = max(float(slews[-1]) for t in arc_tables if t.arc.related == pin for slews, _ in t.grids())
        lines += [f"    pin ({pin}) {{", "      direction : input;",
                  f"      capacitance : {_fmt(0.5 * (rise + fall) * 1e12)};",
                  f"      rise_capacitance : {_fmt(rise * 1e12)};",
                  f"      fall_capacitance : {_fmt(fall * 1e12)};",
                  f"      max_transition : {_fmt(slew_max * 1e9)};", "    }"]
    for output in model.outputs:
        function = function_string(model.inputs, model.outputs, model.truth, output)
        mine = [t for t in arc_tables if t.arc.output == output]
        load_max = min(float(loads[-1]) for t in mine for _, loads in t.grids())
        lines += [f"    pin ({output}) {{", "      direction : output;",
                  f'      function : "{function}";',
                  f"      max_capacitance : {_fmt(load_max * 1e12)};"]
        if any(model.output_level(vector, output) == "z" for vector in model.truth):
            cap = disabled_capacitance(model.cell, output, model.disabled_cap.get(output))
            enable = function_string(model.inputs, model.outputs, model.truth, output, "z")
            lines += [f'      three_state : "{enable}";', f"      capacitance : {_fmt(cap * 1e12)};"]
        # a three-state side state holds one edge, and only its group is written
        order = {COMBINATIONAL: 0, ENABLE: 1, DISABLE: 2}
        groups = sorted((t for t in mine if t.default or not t.arc.three_state), key=lambda t: order[t.arc.kind])
        for tables in groups:
            lines += _timing_lines(tables)
        lines.append("    }")
    lines.append("  }")
    return lines


def disabled_capacitance(cell, output, caps):
    """Pin capacitance of a three-state output: the largest over its disabled states of the
    mean of the rising and falling charge over the swing, as a bus sees the worst."""
    if not caps:
        raise LibertyError(f"{cell}: three-state output {output} has no disabled capacitance")
    values = [0.5 * (rise + fall) for rise, fall in caps.values()]
    if not all(np.isfinite(values)) or min(values) <= 0:
        raise LibertyError(f"{cell}: the disabled capacitance of {output} is {values}")
    return max(values)


def _table(kind, name, tables, scale):
    slews, loads, values = tables.table(name)
    rows, columns = len(slews), len(loads)
    out = [f"        {name} ({kind}_{rows}x{columns}) {{",
           f'          index_1 ("{_row_text(slews, 1e9)}");',
           f'          index_2 ("{_row_text(loads, 1e12)}");',
           "          values ( \\"]
    for row in range(rows):
        end = ", \\" if row < rows - 1 else " \\"
        out.append(f'            "{_row_text(values[row], scale)}"{end}')
    out += ["          );", "        }"]
    return out


def _timing_lines(tables):
    arc = tables.arc
    lines = ["      timing () {", f'        related_pin : "{arc.related}";',
             f"        timing_sense : {arc.sense};", f"        timing_type : {arc.kind};"]
    if arc.side:
        lines += [f'        when : "{arc.when}";', f'        sdf_cond : "{arc.when}";']
    for name in TIMING:
        if arc.kind == DISABLE and "transition" in name:
            # the output leaves the level, and no slew follows
            lines += [f"        {name} (scalar) {{", '          values ("0");', "        }"]
        else:
            lines += _table("delay", name, tables, 1e9)
    lines.append("      }")
    if arc.kind == DISABLE:
        return lines
    lines += ["      internal_power () {", f'        related_pin : "{arc.related}";']
    if arc.side:
        lines.append(f'        when : "{arc.when}";')
    for name in POWER:
        lines += _table("energy", name, tables, 1e12)
    lines.append("      }")
    return lines
