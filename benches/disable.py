import math
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from flatnetdrive import libreader, ngspice

ROOT = Path(__file__).resolve().parent.parent
KIT = "sky130hd"
CELL = "sky130_fd_sc_hd__ebufn_4"
OUTPUT = "Z"
ENABLE = "TE_B"
SETTINGS = ("slew", "load", "input_pct", "slew_low_pct", "slew_high_pct", "slew_derate")
EDGES = ("0_to_z", "1_to_z")
DELAYS = ("held_0_to_z", "held_1_to_z", "pull_0_to_z", "pull_1_to_z")
THRESHOLDS = {
    "input_pct": "input_threshold_pct_rise",
    "slew_low_pct": "slew_lower_threshold_pct_rise",
    "slew_high_pct": "slew_upper_threshold_pct_rise",
    "slew_derate": "slew_derate_from_library",
}
TIME_UNITS = {"ps": 1e-12, "ns": 1e-9, "us": 1e-6}
CAP_UNITS = {"ff": 1e-15, "pf": 1e-12}


class BenchError(RuntimeError):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"{where}: {text!r} is not a finite number")
    return value


# deck figures

def read_figures(log, names):
    """The values that the deck printed as `name = number`, each exactly once or repeated equal."""
    try:
        return ngspice.printed_figures(log, names)
    except ngspice.SpiceError as error:
        raise BenchError(f"{error}; the deck failed or printed them otherwise" if " lacks " in str(error)
                         else str(error)) from None


# liberty reading

def parse_liberty(text, path="Liberty"):
    try:
        return libreader.parse_liberty(text, path)
    except libreader.LibertyReadError as error:
        raise BenchError(str(error)) from None


def read_liberty(path):
    try:
        return libreader.read_liberty(path)
    except libreader.LibertyReadError as error:
        raise BenchError(str(error)) from None


def liberty_path(corner):
    build = Path(os.environ.get("FLATNETDRIVE_BUILD") or ROOT / "build")
    return build / "lib" / KIT / f"flatnetdrive_{KIT}_{corner}.lib"


# units and thresholds

def units(library):
    time = re.fullmatch(r"\s*(\d+(?:\.\d*)?)\s*(ps|ns|us)\s*", library.simple.get("time_unit", ""))
    if not time:
        raise BenchError(f"library time_unit {library.simple.get('time_unit')!r} is missing or unknown")
    cap = library.complex.get("capacitive_load_unit", [])
    if len(cap) != 1 or len(cap[0]) != 2 or cap[0][1].lower() not in CAP_UNITS:
        raise BenchError(f"library capacitive_load_unit {cap} is missing or unknown")
    time_scale = float(time.group(1)) * TIME_UNITS[time.group(2)]
    cap_scale = number(cap[0][0], "capacitive_load_unit") * CAP_UNITS[cap[0][1].lower()]
    return time_scale, cap_scale


def check_thresholds(library, settings):
    for setting, attribute in THRESHOLDS.items():
        if attribute not in library.simple:
            raise BenchError(f"library header lacks {attribute}")
        written = number(library.simple[attribute], attribute)
        if abs(written - settings[setting]) > 1e-9 * max(1.0, abs(written)):
            raise BenchError(f"library {attribute} is {written:g}, the deck assumes {settings[setting]:g}")


# disable tables

@dataclass
class Table:
    slews: list
    loads: list
    values: list

    def at(self, slew, load):
        rows, row_weights = weights(self.slews, slew, "slew")
        columns, column_weights = weights(self.loads, load, "load")
        return sum(rw * cw * self.values[r][c]
                   for r, rw in zip(rows, row_weights) for c, cw in zip(columns, column_weights))


def weights(axis, point, name):
    """Neighbours of a point on an axis and their linear weights; a one-point axis is constant."""
    if len(axis) == 1:
        return [0], [1.0]
    span = axis[-1] - axis[0]
    if not axis[0] - 1e-9 * span <= point <= axis[-1] + 1e-9 * span:
        raise BenchError(f"bench {name} {point:g} lies outside the table's {axis[0]:g} to {axis[-1]:g}")
    upper = next(k for k in range(1, len(axis)) if point <= axis[k] or k == len(axis) - 1)
    share = (point - axis[upper - 1]) / (axis[upper] - axis[upper - 1])
    return [upper - 1, upper], [1.0 - share, share]


def numbers(args, where):
    out = []
    for arg in args:
        out += [number(word.strip(), where) for word in arg.split(",")]
    return out


def axis(table, template, key, where):
    lists = table.complex.get(key) or (template.complex.get(key) if template else None)
    if not lists or len(lists) != 1:
        raise BenchError(f"{where} has no single {key}")
    values = numbers(lists[0], f"{where} {key}")
    if not values or any(b <= a for a, b in zip(values, values[1:])):
        raise BenchError(f"{where} {key} is empty or not increasing: {values}")
    return values


def read_table(library, timing, kind, where):
    found = timing.find(kind)
    if len(found) != 1:
        raise BenchError(f"{where} has {len(found)} {kind} tables, expected one")
    table = found[0]
    where = f"{where} {kind}"
    name = table.args[0] if table.args else ""
    values_lists = table.complex.get("values")
    if not values_lists or len(values_lists) != 1:
        raise BenchError(f"{where} has no single values attribute")
    if name == "scalar":
        values = numbers(values_lists[0], f"{where} values")
        if len(values) != 1:
            raise BenchError(f"{where} is scalar but holds {len(values)} values")
        return Table([0.0], [0.0], [values])

    templates = library.find("lu_table_template", [name])
    if len(templates) != 1:
        raise BenchError(f"{where}: template {name!r} not found")
    template = templates[0]
    variables = (template.simple.get("variable_1"), template.simple.get("variable_2"))
    if variables != ("input_net_transition", "total_output_net_capacitance"):
        raise BenchError(f"{where}: template {name} has variables {variables}, expected input_net_transition "
                         "then total_output_net_capacitance")
    slews = axis(table, template, "index_1", where)
    loads = axis(table, template, "index_2", where)
    rows = [numbers([row], f"{where} values") for row in values_lists[0]]
    if len(rows) != len(slews) or any(len(row) != len(loads) for row in rows):
        raise BenchError(f"{where}: values are not {len(slews)} rows of {len(loads)}")
    return Table(slews, loads, rows)


def disable_tables(library, cell=CELL):
    """cell_rise (0 to Z) and cell_fall (1 to Z) of the output's three_state_disable group."""
    cells = library.find("cell", [cell])
    if len(cells) != 1:
        raise BenchError(f"library has {len(cells)} cells named {cell}, expected one")
    pins = cells[0].find("pin", [OUTPUT])
    if len(pins) != 1:
        raise BenchError(f"{cell} has {len(pins)} pins {OUTPUT}, expected one")
    groups = [g for g in pins[0].find("timing") if g.simple.get("related_pin") == ENABLE
              and g.simple.get("timing_type") == "three_state_disable"]
    if len(groups) != 1:
        raise BenchError(f"{cell} pin {OUTPUT} has {len(groups)} three_state_disable groups from {ENABLE}, "
                         "expected one")
    where = f"{cell} {ENABLE} to {OUTPUT} three_state_disable"
    return read_table(library, groups[0], "cell_rise", where), read_table(library, groups[0], "cell_fall", where)


# comparison

def bound(kit=KIT):
    path = ROOT / "signoff" / f"{kit}.limits.toml"
    try:
        with open(path, "rb") as handle:
            limits = tomllib.load(handle)["limits"]
        return limits["arc_error_pct"] / 100, limits["arc_error_ps"] * 1e-12
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"cannot read arc_error_pct and arc_error_ps from {path}: {error}") from None


def ratio(model, truth, share, floor):
    return abs(model - truth) / max(share * abs(truth), floor)


def worst(pairs, share, floor):
    return max(ratio(model, truth, share, floor) for model, truth in pairs)


def held_ratio(model, figures, share, floor):
    return worst([(model[edge], figures[f"held_{edge}"]) for edge in EDGES], share, floor)


def model_delays(figures, corner_name):
    """Both disable delays of the corner's written Liberty at the deck's slew and load."""
    library = read_liberty(liberty_path(corner_name))
    check_thresholds(library, figures)
    time_scale, cap_scale = units(library)
    tables = dict(zip(EDGES, disable_tables(library)))
    slew, load = figures["slew"] / time_scale, figures["load"] / cap_scale
    return {edge: table.at(slew, load) * time_scale for edge, table in tables.items()}


def leaving_row(corner_name):
    """The signoff/pending row that leaves the cell out of the corner's Liberty, or None."""
    from flatnetdrive import build
    try:
        rows = build.read_pending(ROOT / "signoff" / "pending")
    except (OSError, build.BuildError) as error:
        raise BenchError(f"cannot read signoff/pending: {error}") from None
    return build.leaving_row(rows, KIT, CELL, corner_name)


def written(corner_name):
    """Whether signoff/pending lets the cell into the corner's Liberty."""
    return leaving_row(corner_name) is None


def report(figures, corner_name):
    """The printed figures: ngspice's delays, and at a written corner the model's and the held ratio."""
    lines = [f"{name}_ps = {figures[name] * 1e12:.4f}" for name in DELAYS]
    row = leaving_row(corner_name)
    if row:
        key, reason = row
        print(f"disable.py: signoff/pending leaves {CELL} out at {corner_name}, so no model is compared "
              f"({key}: {reason})", file=sys.stderr)
        return lines
    model = model_delays(figures, corner_name)
    value = held_ratio(model, figures, *bound())

    # rounded up, so that a ratio just past 1 never prints as 1.0000
    printed = math.ceil(value * 1e4) / 1e4
    return [f"model_{edge}_ps = {model[edge] * 1e12:.4f}" for edge in EDGES] + lines + [f"held_ratio = {printed:.4f}"]


# ngspice run

def deck_text(kit, corner, netlist):
    """The bench deck at one corner, with the kit's models, the project's options and the extracted cell."""
    body = (ROOT / "benches" / "disable.sp").read_text().splitlines()
    return "\n".join([body[0], *kit.model_lines(corner), kit.options(), f".temp {corner.temp:g}",
                      f".param vdd={corner.vdd:g}", f".include {netlist}", *body[1:]]) + "\n"


def simulate(kit, corner, folder):
    from flatnetdrive import netlist as netlists
    try:
        path = netlists.extract(kit, [CELL])[CELL]
    except netlists.NetlistError as error:
        raise BenchError(str(error)) from None
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "disable.sp").write_text(deck_text(kit, corner, path))
    (folder / ".spiceinit").write_text("".join(f"{line}\n" for line in kit.spice_init))
    with open(folder / "run.log", "w") as log:
        proc = subprocess.run(["ngspice", "-b", "disable.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if proc.returncode != 0:
        raise BenchError(f"ngspice exited with {proc.returncode} at {corner.name}: {folder / 'run.log'}")
    return read_figures(folder / "run.log", SETTINGS + DELAYS)


def main():
    from flatnetdrive import kits
    try:
        folder, corner_name = os.environ.get("SIGNOFF_DIR"), os.environ.get("SIGNOFF_CORNER")
        if not folder or not corner_name:
            raise BenchError("SIGNOFF_DIR and SIGNOFF_CORNER must be set")
        try:
            kit = kits.load_kit(KIT)
            corner = kit.corner(corner_name)
        except kits.KitError as error:
            raise BenchError(str(error)) from None
        lines = report(simulate(kit, corner, Path(folder)), corner_name)
    except BenchError as error:
        sys.exit(f"disable.py: {error}")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
