import itertools
import json
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline, RectBivariateSpline

from . import ngspice
from .netlist import POSITIVE, SUPPLIES, find_stages, instance_nets, parse_cell

GRID_DIVISIONS = 40          # table step is vdd / 40
CAP_HELD = 13                # held output values in the input bank
SWEEP_DIVISIONS = 80         # dc sweep along the ramps, vdd / 80 steps
RAMP_SPAN = (-0.2, 1.2)      # ramps start and end outside the tables
RAMP_ROUNDING = 40e-12       # parabolic corners, so that gear steps do not collapse
TABLE_SPAN = (-0.1, 1.1)
HIGH_Z_SHARE = 0.01


class ModelError(RuntimeError):
    pass


class Table2D:
    """Bicubic table that continues linearly past its axes."""

    def __init__(self, x, y, values, degree=3):
        self.x = np.asarray(x, float)
        self.y = np.asarray(y, float)
        self.values = np.asarray(values, float)
        if self.values.shape != (len(self.x), len(self.y)):
            raise ValueError(f"table shape {self.values.shape} does not fit axes "
                             f"{len(self.x)} x {len(self.y)}")
        if not np.all(np.isfinite(self.values)):
            raise ValueError("table holds a NaN or infinite value")
        degree_x = min(degree, len(self.x) - 1)
        degree_y = min(degree, len(self.y) - 1)
        self.spline = RectBivariateSpline(self.x, self.y, self.values, kx=degree_x, ky=degree_y, s=0)

    def evaluate(self, x, y):
        """Value and the derivatives by x and by y, continued linearly past the axes."""
        x = np.asarray(x, float)
        y = np.asarray(y, float)
        xc = np.clip(x, self.x[0], self.x[-1])
        yc = np.clip(y, self.y[0], self.y[-1])
        value = self.spline.ev(xc, yc)
        gradient_x = self.spline.ev(xc, yc, dx=1)
        gradient_y = self.spline.ev(xc, yc, dy=1)
        return value + gradient_x * (x - xc) + gradient_y * (y - yc), gradient_x, gradient_y

    def __call__(self, x, y, dx=0, dy=0):
        x = np.asarray(x, float)
        y = np.asarray(y, float)
        xc = np.clip(x, self.x[0], self.x[-1])
        yc = np.clip(y, self.y[0], self.y[-1])
        if dx or dy:
            return self.spline.ev(xc, yc, dx=dx, dy=dy)
        value = self.spline.ev(xc, yc)
        outside_x = x != xc
        outside_y = y != yc
        if outside_x.any():
            value = value + np.where(outside_x, self.spline.ev(xc, yc, dx=1) * (x - xc), 0.0)
        if outside_y.any():
            value = value + np.where(outside_y, self.spline.ev(xc, yc, dy=1) * (y - yc), 0.0)
        return value

    def gradient(self, x, y):
        _, gradient_x, gradient_y = self.evaluate(x, y)
        return gradient_x, gradient_y


@dataclass
class Bias:
    """A stage with one switching input and its other inputs held at logic levels."""
    cell: str
    stage: int
    switching: str
    held: dict

    @property
    def key(self):
        held = ",".join(f"{net}={level}" for net, level in sorted(self.held.items()))
        return f"{self.cell}/{self.stage}/{self.switching}/{held}"


@dataclass
class StageTables:
    vdd: float
    axis: np.ndarray
    pull_down: np.ndarray     # current into the stage ground, over (vin, vout)
    pull_up: np.ndarray       # current out of the stage supply, over (vdd - vin, vdd - vout)
    cap_axes: dict
    caps: dict                # dQ_terminal / dV_driven, e.g. "out_out", "in_out", "vdd_in"

    def __post_init__(self):
        self.pd_table = Table2D(self.axis, self.axis, self.pull_down)
        self.pu_table = Table2D(self.axis, self.axis, self.pull_up)
        self.cap_tables = {}
        for name, values in self.caps.items():
            driven = name.split("_")[1]
            held_axis, swept_axis = self.cap_axes[driven]
            if driven == "out":
                self.cap_tables[name] = Table2D(held_axis, swept_axis, values)
            else:
                self.cap_tables[name] = Table2D(swept_axis, held_axis, values)

    def current(self, vin, vout):
        """Current into the load at the output, with its derivatives by vin and vout."""
        vdd = self.vdd
        pd, pd_in, pd_out = self.pd_table.evaluate(vin, vout)
        pu, pu_in, pu_out = self.pu_table.evaluate(vdd - vin, vdd - vout)
        return pu - pd, -pu_in - pd_in, -pu_out - pd_out

    def pull_up_current(self, vin, vout):
        return self.pu_table(self.vdd - vin, self.vdd - vout)

    def pull_down_current(self, vin, vout):
        return self.pd_table(vin, vout)

    def cap(self, name, vin, vout):
        return self.cap_tables[name](vin, vout)

    def arrays(self, prefix):
        out = {f"{prefix}axis": self.axis, f"{prefix}pull_down": self.pull_down,
               f"{prefix}pull_up": self.pull_up, f"{prefix}vdd": np.array(self.vdd)}
        for driven, (held, swept) in self.cap_axes.items():
            out[f"{prefix}capaxis_{driven}_held"] = held
            out[f"{prefix}capaxis_{driven}_swept"] = swept
        for name, values in self.caps.items():
            out[f"{prefix}cap_{name}"] = values
        return out

    @classmethod
    def from_arrays(cls, data, prefix):
        cap_axes = {}
        caps = {}
        for key in data:
            if key.startswith(f"{prefix}capaxis_") and key.endswith("_held"):
                driven = key[len(prefix) + 8:-5]
                cap_axes[driven] = (data[key], data[f"{prefix}capaxis_{driven}_swept"])
            elif key.startswith(f"{prefix}cap_"):
                caps[key[len(prefix) + 4:]] = data[key]
        return cls(float(data[f"{prefix}vdd"]), data[f"{prefix}axis"], data[f"{prefix}pull_down"],
                   data[f"{prefix}pull_up"], cap_axes, caps)


@dataclass
class CellModel:
    """Everything measured of one cell at one corner."""
    cell: str
    corner: str
    vdd: float
    temp: float
    ports: list
    inputs: list
    outputs: list
    truth: dict               # input vector -> output levels (0, 1 or "z")
    leakage_w: dict           # input vector -> static power
    stages: list              # (inputs, output, internal) per stage
    wiring: list              # (net, net, farad)
    biases: dict = field(default_factory=dict)   # bias key -> StageTables
    op_check: dict = field(default_factory=dict)

    def save(self, path):
        meta = dict(cell=self.cell, corner=self.corner, vdd=self.vdd, temp=self.temp,
                    ports=self.ports, inputs=self.inputs, outputs=self.outputs,
                    truth=[[list(k), list(v)] for k, v in self.truth.items()],
                    leakage_w=[[list(k), v] for k, v in self.leakage_w.items()],
                    stages=self.stages, wiring=self.wiring, biases=list(self.biases),
                    op_check=self.op_check)
        arrays = {"meta": np.array(json.dumps(meta))}
        for number, tables in enumerate(self.biases.values()):
            arrays.update(tables.arrays(f"b{number}_"))
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        temporary = path.with_suffix(".tmp.npz")
        np.savez_compressed(temporary, **arrays)
        temporary.replace(path)

    @classmethod
    def load(cls, path):
        data = dict(np.load(path))
        meta = json.loads(str(data["meta"]))
        model = cls(meta["cell"], meta["corner"], meta["vdd"], meta["temp"], meta["ports"],
                    meta["inputs"], meta["outputs"],
                    {tuple(k): tuple(v) for k, v in meta["truth"]},
                    {tuple(k): v for k, v in meta["leakage_w"]},
                    meta["stages"], [tuple(w) for w in meta["wiring"]], {}, meta["op_check"])
        for number, key in enumerate(meta["biases"]):
            model.biases[key] = StageTables.from_arrays(data, f"b{number}_")
        return model

    def output_level(self, vector, output):
        return self.truth[tuple(vector)][self.outputs.index(output)]


def grid(vdd, divisions, span=TABLE_SPAN):
    count = int(round((span[1] - span[0]) * divisions)) + 1
    return np.linspace(span[0] * vdd, span[1] * vdd, count)


def sensitising_states(inputs, outputs, truth):
    """Every (output, input, side state, positive) for which the output follows the input."""
    for output in outputs:
        column = outputs.index(output)
        for pin in inputs:
            others = [p for p in inputs if p != pin]
            for side in itertools.product((0, 1), repeat=len(others)):
                state = dict(zip(others, side))
                low = truth[tuple(state.get(p, 0) for p in inputs)][column]
                high = truth[tuple(state.get(p, 1) for p in inputs)][column]
                if low != high and "z" not in (low, high):
                    yield output, pin, state, high == 1


def arc_biases(cell_name, stages, inputs, outputs, truth):
    """Biases needed by every arc: each sensitising side state of each input."""
    biases = []
    for output, pin, state, _ in sensitising_states(inputs, outputs, truth):
        path = stage_path(stages, pin, output)
        if len(path) != 1:
            raise ModelError(f"{cell_name}: arc {pin} to {output} crosses {len(path)} stages; "
                             "multi-stage arcs are not modelled yet")
        stage = path[0]
        held = {net: state[net] for net in stage.inputs if net != pin}
        biases.append(Bias(cell_name, stage.index, pin, held))
    unique = {}
    for bias in biases:
        unique.setdefault(bias.key, bias)
    return list(unique.values())


def stage_path(stages, pin, output):
    by_output = {s.output: s for s in stages}
    path = []
    net = output
    while net in by_output:
        stage = by_output[net]
        path.insert(0, stage)
        if pin in stage.inputs:
            return path
        driven = [i for i in stage.inputs if i in by_output]
        if len(driven) != 1:
            break
        net = driven[0]
    raise ModelError(f"no stage path from {pin} to {output}")


class SessionDeck:
    """Netlist and vector lists of one corner's characterisation session."""

    def __init__(self, kit, corner):
        self.kit = kit
        self.corner = corner
        self.vdd = corner.vdd
        self.lines = []
        self.state_vectors = []
        self.vectors = []
        self.held_out = grid(self.vdd, (CAP_HELD - 1) / (TABLE_SPAN[1] - TABLE_SPAN[0]))
        self.axis = grid(self.vdd, GRID_DIVISIONS)

    def add_cell_states(self, number, cell):
        """Whole-cell instances at every input vector: free output, and outputs forced."""
        vectors = list(itertools.product((0, 1), repeat=len(cell.inputs)))
        for index, vector in enumerate(vectors):
            levels = dict(zip(cell.inputs, vector))
            for mode, forced in (("f", None), ("l", 0.3), ("h", 0.7), ("m", 0.5)):
                tag = f"c{number}v{index}{mode}"
                named = {}
                if mode == "f":
                    # own sources, so that gate leakage from a high input counts as leakage
                    for port in cell.inputs:
                        if levels[port]:
                            named[port] = f"{tag}_{port}"
                            self.lines.append(f"V{tag}I{port} {tag}_{port} 0 {self.vdd}")
                            self.state_vectors.append(f"i(V{tag}I{port})")
                nets = instance_nets(cell, tag, levels, named)
                self.lines.append(f"X{tag} {' '.join(nets)} {cell.name}")
                self.lines.append(f"V{tag}DD {tag}_vdd 0 {self.vdd}")
                self.state_vectors.append(f"i(V{tag}DD)")
                for output in cell.outputs:
                    if forced is None:
                        self.lines.append(f"R{tag}{output} {tag}_{output} 0 1e15")
                        self.state_vectors.append(f"v({tag}_{output})")
                    else:
                        self.lines.append(f"V{tag}{output} {tag}_{output} 0 {forced * self.vdd}")
                        self.state_vectors.append(f"i(V{tag}{output})")
        return vectors

    def add_bias(self, number, cell, stage, bias):
        """Output bank (input held on the table axis) and input bank (output held)."""
        for bank, held_values in (("o", self.axis), ("i", self.held_out)):
            for k, held in enumerate(held_values):
                tag = f"b{number}{bank}{k}"
                rename = {}
                for net in {t.drain for t in stage.transistors} | {t.source for t in stage.transistors} \
                        | {t.gate for t in stage.transistors} | {t.bulk for t in stage.transistors}:
                    if net in POSITIVE:
                        rename[net] = f"{tag}_vdd"
                    elif net in SUPPLIES:
                        rename[net] = f"{tag}_vss"
                    elif net == bias.switching:
                        rename[net] = f"{tag}_in"
                    elif net == stage.output:
                        rename[net] = f"{tag}_out"
                    elif net in bias.held:
                        rename[net] = "vhi" if bias.held[net] else "0"
                    else:
                        rename[net] = f"{tag}_{net}"
                for transistor in stage.transistors:
                    line = transistor.line(rename)
                    name, rest = line.split(" ", 1)
                    self.lines.append(f"{name}_{tag} {rest}")
                self.lines.append(f"V{tag}DD {tag}_vdd 0 {self.vdd}")
                self.lines.append(f"V{tag}SS {tag}_vss 0 0")
                if bank == "o":
                    self.lines.append(f"V{tag}IN {tag}_in 0 {held:.9g}")
                    self.lines.append(f"V{tag}OUT {tag}_out ramp 0")
                else:
                    self.lines.append(f"V{tag}IN {tag}_in ramp 0")
                    self.lines.append(f"V{tag}OUT {tag}_out 0 {held:.9g}")
                self.vectors += [f"i(V{tag}{terminal})" for terminal in ("IN", "OUT", "DD", "SS")]

    def ramp(self):
        """Timing of the slow ramps: hold, ramp, hold."""
        low, high = RAMP_SPAN[0] * self.vdd, RAMP_SPAN[1] * self.vdd
        duration = 1e-9
        start = 0.1e-9
        return low, high, start, duration

    def pwl(self):
        low, high, start, duration = self.ramp()
        slope = (high - low) / duration
        r = RAMP_ROUNDING
        points = [(0.0, low)]
        for share in np.linspace(0, 1, 9):
            t = start - r + 2 * r * share
            points.append((t, low + slope * (t - start + r) ** 2 / (4 * r)))
        for share in np.linspace(0, 1, 9):
            t = start + duration - r + 2 * r * share
            points.append((t, high - slope * (start + duration + r - t) ** 2 / (4 * r)))
        points.append((start + duration + 1e-9, high))
        return "pwl(" + " ".join(f"{t:.9g} {v:.9g}" for t, v in points) + ")"

    def text(self, cell_paths):
        low, high, start, duration = self.ramp()
        stop = start + duration + 2 * RAMP_ROUNDING
        pwl = self.pwl()
        netlist = [f".include {path}" for path in cell_paths]
        netlist += [f"VHI vhi 0 {self.vdd}", f"VRAMP ramp 0 dc 0 {pwl}"]
        netlist += self.lines
        models, osdi = self.kit.model_files()
        header = ngspice.deck_header(
            f"flatnetdrive characterisation {self.kit.name} {self.corner.name}",
            list(models) + list(osdi) + list(cell_paths))
        step = self.vdd / SWEEP_DIVISIONS
        return ngspice.render(
            "corner_session.sp", header=header, models="\n".join(self.kit.model_lines(self.corner)),
            temp=f"{self.corner.temp:g}", netlist="\n".join(netlist),
            state_vectors=" ".join(self.state_vectors) or "v(vhi)",
            low=f"{RAMP_SPAN[0] * self.vdd:.9g}", high=f"{RAMP_SPAN[1] * self.vdd:.9g}",
            step=f"{step:.9g}", vectors=" ".join(self.vectors),
            tstep="5p", tstop=f"{stop:.6g}", tmax="5p")


def characterise(kit, corner, cell_paths, verilog_truths, cache=True):
    """Run one session for all cells at a corner and return their CellModels."""
    deck = SessionDeck(kit, corner)
    cells = {}
    plans = {}
    for number, (name, path) in enumerate(cell_paths.items()):
        cell = parse_cell(path, name)
        stages = find_stages(cell)
        cells[name] = (number, cell, stages)
        deck.add_cell_states(number, cell)
    # biases are planned from the verilog truth table, which the session's own dc states
    # must then reproduce
    bias_number = 0
    for name, (number, cell, stages) in cells.items():
        truth = verilog_truths.get(name)
        if truth is None:
            raise ModelError(f"no reference truth table for {name}")
        biases = arc_biases(name, stages, cell.inputs, cell.outputs, truth)
        plans[name] = []
        for bias in biases:
            deck.add_bias(bias_number, cell, stages[bias.stage], bias)
            plans[name].append((bias_number, bias))
            bias_number += 1

    text = deck.text(list(cell_paths.values()))
    tables = ngspice.run(text, kit.name, ["states.txt", "banks.txt", "ramps.txt"], cache=cache)

    models = {}
    for name, (number, cell, stages) in cells.items():
        truth, leakage, op_currents = _read_states(tables["states.txt"], number, cell, corner.vdd)
        expected = verilog_truths[name]
        for vector, levels in truth.items():
            want = tuple("z" if v in ("z", "x") else v for v in expected[vector])
            if levels != want:
                raise ModelError(f"{name} at {corner.name}: transistors give {levels} for "
                                 f"{dict(zip(cell.inputs, vector))}, the Verilog model {want}")
        model = CellModel(name, corner.name, corner.vdd, corner.temp, cell.ports, cell.inputs,
                          cell.outputs, truth, leakage,
                          [(s.inputs, s.output, s.internal) for s in stages], cell.capacitors)
        for bias_number_, bias in plans[name]:
            model.biases[bias.key] = _stage_tables(deck, tables, bias_number_, corner.vdd)
        model.op_check = _op_check(model, op_currents, plans[name], stages)
        models[name] = model
    return models


def _read_states(table, number, cell, vdd):
    vectors = list(itertools.product((0, 1), repeat=len(cell.inputs)))
    free = {}
    forced = {}
    leakage = {}
    for index, vector in enumerate(vectors):
        tag = f"c{number}v{index}"
        supply = -float(table[f"i(v{tag}fdd)"][0])
        supply -= sum(float(table[f"i(v{tag}fi{pin.lower()})"][0])
                      for pin, level in zip(cell.inputs, vector) if level)
        leakage[vector] = supply * vdd
        free[vector] = [float(table[f"v({tag}f_{o.lower()})"][0]) for o in cell.outputs]
        forced[vector] = {mode: [-float(table[f"i(v{tag}{mode}{o.lower()})"][0]) for o in cell.outputs]
                          for mode in ("l", "h", "m")}
    drive = max(abs(c) for f in forced.values() for mode in ("l", "h") for c in f[mode])
    truth = {}
    for vector in vectors:
        levels = []
        for column, voltage in enumerate(free[vector]):
            low_current = abs(forced[vector]["l"][column])
            high_current = abs(forced[vector]["h"][column])
            if max(low_current, high_current) < HIGH_Z_SHARE * drive:
                levels.append("z")
            elif voltage >= 0.9 * vdd:
                levels.append(1)
            elif voltage <= 0.1 * vdd:
                levels.append(0)
            else:
                raise ModelError(f"{cell.name}: output settles at {voltage:.3f} V for "
                                 f"{dict(zip(cell.inputs, vector))}, neither a level nor high impedance")
        truth[vector] = tuple(levels)
    op_currents = {vector: forced[vector]["m"] for vector in vectors}
    return truth, leakage, op_currents


def _currents(table, tag):
    # device terminal currents: ngspice gives the current into a source's positive node
    return {terminal: -table[f"i(v{tag}{terminal})"] for terminal in ("in", "out", "dd", "ss")}


def _stage_tables(deck, tables, number, vdd):
    axis = deck.axis
    banks = tables["banks.txt"]
    ramps = tables["ramps.txt"]
    swept = banks["v(ramp)"]

    pull_down = np.empty((len(axis), len(axis)))
    pull_up = np.empty((len(axis), len(axis)))
    for k in range(len(axis)):
        current = _currents(banks, f"b{number}o{k}")
        pull_down[k] = np.interp(axis, swept, -current["ss"])
        pull_up[k] = np.interp(axis, swept, current["dd"])
    # pull-up table in its own rail-referenced coordinates (vdd - vin, vdd - vout)
    pull_up = pull_up[::-1, ::-1]

    low, high, start, duration = deck.ramp()
    slope = (high - low) / duration
    time = ramps["time"]
    margin = 1.5 * RAMP_ROUNDING
    inside = (time > start + margin) & (time < start + duration - margin)
    cap_axis = grid(vdd, 2 * GRID_DIVISIONS)
    window = 0.5 * (cap_axis[1] - cap_axis[0])

    caps = {}
    cap_axes = {}
    voltage = ramps["v(ramp)"][inside]
    for bank, driven, held_values in (("o", "out", deck.axis), ("i", "in", deck.held_out)):
        result = {t: np.empty((len(held_values), len(cap_axis))) for t in ("in", "out", "vdd", "vss")}
        for k in range(len(held_values)):
            tag = f"b{number}{bank}{k}"
            transient = _currents(ramps, tag)
            static = _currents(banks, tag)
            for terminal, label in (("in", "in"), ("out", "out"), ("dd", "vdd"), ("ss", "vss")):
                dc_line = CubicSpline(swept, static[terminal])(voltage)
                samples = (transient[terminal][inside] - dc_line) / slope
                result[label][k] = _window_average(voltage, samples, cap_axis, window)
        for terminal, values in result.items():
            # every table is indexed (vin, vout)
            caps[f"{terminal}_{driven}"] = values if driven == "out" else values.T
        cap_axes[driven] = (np.asarray(held_values, float), cap_axis)
    return StageTables(vdd, axis, pull_down, pull_up, cap_axes, caps)


def _window_average(voltage, samples, centres, half_width):
    out = np.empty(len(centres))
    for j, centre in enumerate(centres):
        chosen = np.abs(voltage - centre) <= half_width
        if not np.any(chosen):
            raise ModelError(f"no ramp sample within {half_width * 1e3:.1f} mV of {centre:.3f} V")
        out[j] = samples[chosen].mean()
    return out


def _op_check(model, op_currents, plan, stages):
    """Model current at vin = vdd, vout = vdd / 2 against an ngspice operating point."""
    results = {}
    vdd = model.vdd
    for _, bias in plan:
        stage = stages[bias.stage]
        if stage.output not in model.outputs:
            continue
        tables = model.biases[bias.key]
        vector = tuple(1 if p == bias.switching else bias.held.get(p, 0) for p in model.inputs)
        column = model.outputs.index(stage.output)
        ngspice_current = op_currents[vector][column]
        current, _, _ = tables.current(np.array(vdd), np.array(vdd / 2))
        model_current = -float(current)
        results[bias.key] = dict(vector=list(vector), model_a=model_current, ngspice_a=ngspice_current)
    return results


def recheck_operating_point(model):
    """Model currents of the operating-point check taken afresh from the tables as they are now."""
    vdd = np.array(model.vdd)
    for key, entry in model.op_check.items():
        current, _, _ = model.biases[key].current(vdd, vdd / 2)
        entry["model_a"] = -float(current)
    return model


def op_check_error(model):
    """Worst relative difference of the operating-point check."""
    worst = 0.0
    for entry in model.op_check.values():
        reference = entry["ngspice_a"]
        if reference == 0:
            raise ModelError(f"{model.cell}: the operating point carries no current")
        worst = max(worst, abs(entry["model_a"] - reference) / abs(reference))
    if not model.op_check:
        raise ModelError(f"{model.cell}: no operating-point check was made")
    return worst
