import json
import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import kits, libreader, ngspice
from .outcap import BOUNDS

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
SHARE = 0.1                  # of each bound, the largest move that the current step may cause
# benches whose printed figures each kit's study compares, with the figure and its reference
BENCHES = {"sky130hd": {"disable": {"model_0_to_z_ps": "held_0_to_z_ps",
                                    "model_1_to_z_ps": "held_1_to_z_ps"}}}


class StudyError(RuntimeError):
    pass


@dataclass
class Move:
    kind: str
    entry: str
    coarse: float
    fine: float
    bound: float

    @property
    def tenths(self):
        return abs(self.coarse - self.fine) / (SHARE * self.bound)


@dataclass
class Comparison:
    kit: str
    corner: str
    moves: list
    unmatched: dict              # liberty table -> index points found in one build only

    def worst(self, kind=None):
        found = [move for move in self.moves if kind is None or move.kind == kind]
        return max(found, key=lambda move: move.tenths) if found else None

    def kinds(self):
        return list(dict.fromkeys(move.kind for move in self.moves))

    @property
    def passed(self):
        return bool(self.moves) and all(move.tenths <= 1.0 for move in self.moves)


def arc_limits(kit_name, root=kits.ROOT):
    path = Path(root) / "signoff" / f"{kit_name}.limits.toml"
    try:
        with open(path, "rb") as handle:
            limits = tomllib.load(handle)["limits"]
        return float(limits["arc_error_pct"]) / 100, float(limits["arc_error_ps"]) * 1e-12
    except (OSError, KeyError, ValueError, tomllib.TOMLDecodeError) as error:
        raise StudyError(f"cannot read arc_error_pct and arc_error_ps from {path}: {error}") from None


def arc_bound(value, limits):
    share, floor = limits
    return max(share * abs(value), floor)


def finite(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise StudyError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise StudyError(f"{where}: {text!r} is not a finite number")
    return value


# liberty reading

def numbers(args, where):
    return [finite(word.strip(), where) for arg in args for word in arg.split(",")]


def table_entries(group, where):
    """Entries of one table by (slew, load); a scalar table has the one key (None, None)."""
    values = group.complex.get("values")
    if not values or len(values) != 1:
        raise StudyError(f"{where} has no single values attribute")
    if group.args == ["scalar"]:
        found = numbers(values[0], where)
        if len(found) != 1:
            raise StudyError(f"{where} is scalar but holds {len(found)} values")
        return {(None, None): found[0]}
    axes = []
    for name in ("index_1", "index_2"):
        lists = group.complex.get(name)
        if not lists or len(lists) != 1:
            raise StudyError(f"{where} has no single {name}")
        axis = numbers(lists[0], f"{where} {name}")
        if not axis or any(b <= a for a, b in zip(axis, axis[1:])):
            raise StudyError(f"{where} {name} is empty or not rising")
        axes.append(axis)
    slews, loads = axes
    rows = [numbers([row], f"{where} values") for row in values[0]]
    if len(rows) != len(slews) or any(len(row) != len(loads) for row in rows):
        raise StudyError(f"{where}: values are not {len(slews)} rows of {len(loads)}")
    return {(slew, load): row[column] for slew, row in zip(slews, rows) for column, load in enumerate(loads)}


def arc_label(pin, timing):
    related, kind = timing.simple.get("related_pin"), timing.simple.get("timing_type", "combinational")
    if not related:
        raise StudyError(f"pin {pin} has a timing group without related_pin")
    when = timing.simple.get("when")
    return f"{related}->{pin}" + (f" when {when}" if when else "") + f" {kind}"


def liberty_tables(path):
    """Every timing table of a Liberty file by (cell, arc, table), in seconds."""
    path = Path(path)
    try:
        library = libreader.read_liberty(path)
    except libreader.LibertyReadError as error:
        raise StudyError(str(error)) from None
    unit = re.fullmatch(r"1(ps|ns)", library.simple.get("time_unit", ""))
    if not unit:
        raise StudyError(f"{path}: time_unit {library.simple.get('time_unit')!r} is not 1ps or 1ns")
    scale = 1e-12 if unit.group(1) == "ps" else 1e-9
    load_unit = library.complex.get("capacitive_load_unit", [])
    if len(load_unit) != 1 or len(load_unit[0]) != 2 or load_unit[0][1].lower() not in ("ff", "pf"):
        raise StudyError(f"{path}: capacitive_load_unit {load_unit} is missing or unknown")
    load_scale = finite(load_unit[0][0], f"{path}: capacitive_load_unit") * (
        1e-15 if load_unit[0][1].lower() == "ff" else 1e-12)
    found = {}
    for cell in library.find("cell"):
        name = cell.args[0] if cell.args else None
        for pin in cell.find("pin"):
            for timing in pin.find("timing"):
                arc = arc_label(pin.args[0], timing)
                for table in (g for g in timing.groups if g.kind in TABLES):
                    key = (name, arc, table.kind)
                    if key in found:
                        raise StudyError(f"{path}: {' '.join(key)} is written twice")
                    entries = table_entries(table, f"{path}: {' '.join(key)}")
                    found[key] = {_scaled(point, scale, load_scale): value * scale
                                  for point, value in entries.items()}
    if not found:
        raise StudyError(f"{path} holds no timing table")
    return found


def _scaled(point, time_scale, load_scale):
    slew, load = point
    return point if slew is None else (slew * time_scale, load * load_scale)


def table_kind(arc, table):
    kind = arc.rsplit(" ", 1)[-1]
    return f"{kind} {table}" if kind.startswith("three_state") else table


def entry_name(cell, arc, table, index, point):
    where = "" if point == (None, None) else f" at {point[0] * 1e9:.4g} ns, {point[1] * 1e12:.4g} pF"
    return f"{cell.split('__')[-1]} {arc} {table} [{index[0]},{index[1]}]{where}"


def liberty_moves(coarse, fine, limits):
    """Moves of every entry that both builds hold, and the index points only one of them holds."""
    one_sided = sorted(set(coarse) ^ set(fine))
    if one_sided:
        raise StudyError(f"tables written in one build only: {'; '.join(' '.join(key) for key in one_sided)}")
    moves = []
    unmatched = {}
    for key in sorted(fine):
        cell, arc, table = key
        shared = [point for point in fine[key] if point in coarse[key]]
        if not shared:
            raise StudyError(f"{' '.join(key)} shares no index point between the builds")
        slews = sorted({point[0] for point in fine[key]}, key=lambda v: (v is None, v))
        loads = sorted({point[1] for point in fine[key]}, key=lambda v: (v is None, v))
        extra = len(set(fine[key]) ^ set(coarse[key]))
        if extra:
            unmatched[key] = extra
        for point in shared:
            index = (slews.index(point[0]), loads.index(point[1]))
            value = fine[key][point]
            moves.append(Move(table_kind(arc, table), entry_name(cell, arc, table, index, point),
                              coarse[key][point], value, arc_bound(value, limits)))
    return moves, unmatched


# output capacitance

def outcap_points(path, kit, corner):
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"output-capacitance report not found: {path}")
    try:
        report = json.loads(path.read_text())
        records = [point for point in report["points"] if point["kit"] == kit and point["corner"] == corner]
    except (ValueError, KeyError, TypeError) as error:
        raise StudyError(f"{path} is not an output-capacitance report: {error}") from None
    if not records:
        raise StudyError(f"{path} holds no point of {kit} at {corner}")
    found = {}
    for record in records:
        try:
            key = (record["cell"], record["output"], record["vector"], float(record["share"]))
            group = record["group"]
            where = f"{path}: {key[0]} {key[1]} {key[2]} at {key[3]:g} of the supply"
            if group not in BOUNDS:
                raise StudyError(f"{where} is of no known class ({group!r})")
            if record["c_model_ff"] is None:
                raise StudyError(f"{where} has no model value ({record.get('problem') or 'no result'})")
            value = finite(record["c_model_ff"], where) * 1e-15
            frequency = finite(record["frequency_hz"], where)
        except (KeyError, TypeError, ValueError) as error:
            raise StudyError(f"{path}: a point of {kit} at {corner} is unreadable: {error}") from None
        if key in found:
            raise StudyError(f"{where} is listed twice")
        found[key] = (group, value, frequency, float(record["voltage"]))
    return found


def outcap_moves(coarse, fine):
    if set(coarse) != set(fine):
        one_sided = sorted(set(coarse) ^ set(fine))
        raise StudyError(f"output-capacitance points in one report only: {one_sided[:4]}")
    moves = []
    for key, (group, value, frequency, voltage) in sorted(fine.items()):
        other_group, other, other_frequency, _ = coarse[key]
        cell, output, vector, _ = key
        name = f"{cell.split('__')[-1]} {output} {vector} at {voltage:.4g} V"
        if other_group != group or abs(other_frequency / frequency - 1) > 1e-6:
            raise StudyError(f"{name} is compared at {other_frequency:g} and {frequency:g} Hz "
                             f"or in two classes, not at one")
        moves.append(Move(f"outcap {group}", name, other, value, BOUNDS[group]))
    return moves


# bench figures

def bench_figures(path, names):
    """The `name = number` lines of a bench's printed output."""
    try:
        return ngspice.printed_figures(path, names)
    except ngspice.SpiceError as error:
        raise StudyError(f"bench figures: {error}") from None


def bench_moves(coarse_root, fine_root, kit, corner, limits):
    moves = []
    for bench, figures in BENCHES.get(kit, {}).items():
        names = list(figures) + list(figures.values())
        coarse = bench_figures(Path(coarse_root) / "reports" / bench / f"{corner}.txt", names)
        fine = bench_figures(Path(fine_root) / "reports" / bench / f"{corner}.txt", names)
        for figure, reference in figures.items():
            moves.append(Move(f"bench {bench}", figure, coarse[figure] * 1e-12, fine[figure] * 1e-12,
                              arc_bound(fine[reference] * 1e-12, limits)))
    return moves


# study

def compare(coarse_root, fine_root, kit_name, corner_name, root=kits.ROOT):
    """Moves of every Liberty entry, output-capacitance point and bench figure of one kit and
    corner between two builds, each against the finer build's bound."""
    kit = kits.load_kit(kit_name, root)
    kit.corner(corner_name)
    limits = arc_limits(kit_name, root)
    name = f"{kit.lib_name}_{corner_name}.lib"
    coarse = liberty_tables(Path(coarse_root) / "lib" / kit_name / name)
    fine = liberty_tables(Path(fine_root) / "lib" / kit_name / name)
    moves, unmatched = liberty_moves(coarse, fine, limits)
    moves += outcap_moves(outcap_points(Path(coarse_root) / "reports" / "outcap.json", kit_name, corner_name),
                          outcap_points(Path(fine_root) / "reports" / "outcap.json", kit_name, corner_name))
    moves += bench_moves(coarse_root, fine_root, kit_name, corner_name, limits)
    return Comparison(kit_name, corner_name, moves, unmatched)


def _value(move):
    if move.kind.startswith("outcap"):
        return f"{move.coarse * 1e15:.4g} / {move.fine * 1e15:.4g} fF"
    return f"{move.coarse * 1e12:.4g} / {move.fine * 1e12:.4g} ps"


def study_table(comparison, labels=("coarse", "fine")):
    rows = [("kind", "compared", "largest move", "entry", f"{labels[0]} / {labels[1]}")]
    for kind in comparison.kinds():
        count = sum(1 for move in comparison.moves if move.kind == kind)
        worst = comparison.worst(kind)
        rows.append((kind, str(count), f"{worst.tenths:.3f}", worst.entry, _value(worst)))
    widths = [max(len(row[k]) for row in rows) for k in range(len(rows[0]))]
    lines = [f"{comparison.kit} {comparison.corner}, {labels[0]} against {labels[1]}, "
             f"moves in tenths of each bound"]
    lines += ["  " + "  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    if comparison.unmatched:
        count = sum(comparison.unmatched.values())
        lines.append(f"  {count} index points of {len(comparison.unmatched)} tables are in one build only "
                     f"and not compared")
    worst = comparison.worst()
    if worst is None:
        raise StudyError(f"{comparison.kit} {comparison.corner}: nothing was compared")
    verdict = "within" if comparison.passed else "past"
    lines.append(f"  largest move {worst.tenths:.3f} ({worst.kind}, {worst.entry}): {verdict} a tenth of its bound")
    return "\n".join(lines)


def _label(root):
    path = Path(root).resolve()
    return path.parent.name if path.name == "build" else path.name


def run(coarse_root, fine_root, kit_name, corners, log=print):
    """Print the study of each corner; 0 when every move is within a tenth of its bound, 1 when
    one is past it."""
    labels = tuple(_label(root) for root in (coarse_root, fine_root))
    comparisons = [compare(coarse_root, fine_root, kit_name, corner) for corner in corners]
    for comparison in comparisons:
        log(study_table(comparison, labels))
    return 0 if all(comparison.passed for comparison in comparisons) else 1
