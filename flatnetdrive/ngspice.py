import hashlib
import os
import re
import subprocess
import tempfile
from functools import lru_cache
from pathlib import Path
from string import Template

import numpy as np

from .kits import ROOT, KitError, project_gmin

PARSER_VERSION = 4
GMIN_CHECK = 10              # the leakage check's second operating point runs at gmin / GMIN_CHECK
GMIN_SETTING = re.compile(r"\bgmin\s*=\s*(\S+)", re.IGNORECASE)
DECKS = Path(__file__).resolve().parent / "decks"
ERROR_LINE = re.compile(r"^\s*(error|fatal|.*\berror:|.*\bnot found\b|.*could not find)", re.IGNORECASE)
IGNORED_LINES = re.compile(r"(Unknown model type|ignored|no dc path|ERROR: \(ignored\))", re.IGNORECASE)


class SpiceError(RuntimeError):
    def __init__(self, message, deck=None, log=None):
        where = "".join(f"\n  {label}: {path}" for label, path in (("deck", deck), ("log", log)) if path)
        super().__init__(message + where)
        self.deck = deck
        self.log = log


@lru_cache(maxsize=None)
def ngspice_version(binary="ngspice"):
    try:
        out = subprocess.run([binary, "--version"], capture_output=True, text=True)
    except FileNotFoundError as error:
        raise SpiceError(f"{binary} is not installed") from error
    match = re.search(r"ngspice-(\S+)", out.stdout)
    if not match:
        raise SpiceError(f"cannot read the version of {binary}: {out.stdout.strip()[:200]}")
    return match.group(1)


@lru_cache(maxsize=None)
def _digest_cached(path, mtime, size):
    digest = hashlib.sha256()
    with open(path, "rb") as handle:
        for block in iter(lambda: handle.read(1 << 20), b""):
            digest.update(block)
    return digest.hexdigest()


def file_digest(path):
    stat = os.stat(path)
    return _digest_cached(str(path), stat.st_mtime_ns, stat.st_size)


def render(template_name, **values):
    text = (DECKS / template_name).read_text()
    return Template(text).substitute(**values)


def deck_header(title, files):
    """Title line and the provenance comment that keys the cache."""
    lines = [title.replace("\n", " "), f"* ngspice {ngspice_version()} parser {PARSER_VERSION}"]
    for path in files:
        lines.append(f"* sha256 {file_digest(path)} {Path(path).name}")
    return "\n".join(lines)


def deck_key(text):
    """Cache key of a deck. Paths inside the project count from its root, so a copy of the
    project (a fault run) finds the runs of its unchanged netlists; the header's digests
    still tell their contents apart."""
    return hashlib.sha256(text.replace(str(ROOT), "$ROOT").encode()).hexdigest()


def cache_dir():
    return Path(os.environ.get("FLATNETDRIVE_BUILD", ROOT / "build")) / "cache"


def run_folder(kit):
    folder = cache_dir().parent / "run" / kit / f"w{os.getpid()}"
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def check_gmin(text, gmin):
    """Refuse a deck that does not run at the project's gmin.

    Every `.option` line that sets gmin must give it, at least one must, and a control line
    `option gmin=...` may only give the leakage check's tenth of it.
    """
    found = False
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.strip().lower()
        settings = GMIN_SETTING.findall(line)
        if not settings:
            continue
        if words.startswith(".option"):
            wanted, found = gmin, True
        elif words.startswith("option"):
            wanted = gmin / GMIN_CHECK
        else:
            raise SpiceError(f"deck line {number} sets gmin outside an option line: {line.strip()}")
        for value in settings:
            try:
                given = float(value)
            except ValueError:
                raise SpiceError(f"deck line {number}: gmin {value!r} is not a number") from None
            if abs(given - wanted) > 1e-9 * wanted:
                raise SpiceError(f"deck line {number} sets gmin {value}, where the project's runs take "
                                 f"{wanted:g}: {line.strip()}")
    if not found:
        raise SpiceError(f"the deck sets no gmin; the project's runs take {gmin:g} from the signoff "
                         f"configurations, not ngspice's own 1e-12")


def run(deck_text, kit, outputs, cache=True, binary="ngspice", init=(), keep=None, refuse=(), gmin=None):
    """Run one deck in batch mode and return {output name: table}.

    `outputs` names the wrdata (.txt) or binary raw (.raw) files that the deck writes into
    its folder. Each is parsed into a dict of column name to array, and `keep`, where given,
    names the columns of each output that are returned and cached. `init` lines are written
    to the folder's .spiceinit, which ngspice reads before it parses the deck. A log line
    that matches one of the `refuse` patterns fails the run. A deck that does not run at
    the project's gmin, or at the `gmin` given for the one view that runs off it, is refused
    before it runs.
    """
    try:
        check_gmin(deck_text, gmin or project_gmin())
    except KitError as error:
        raise SpiceError(str(error)) from None
    init_text = "".join(f"{line}\n" for line in init)
    key = deck_key(init_text + deck_text + "".join(f"\n* refuse {pattern}" for pattern in refuse))
    cached = cache_dir() / key[:2] / f"{key}.npz"
    if cache and cached.exists():
        tables = _load_cached(cached, outputs)
        # an entry cached with fewer kept columns is run again
        if all(column in tables[name] for name, columns in (keep or {}).items() for column in columns):
            return tables

    folder = run_folder(kit) / key[:16]
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "deck.sp"
    log = folder / "deck.log"
    for name in outputs:
        (folder / name).unlink(missing_ok=True)
    spiceinit = folder / ".spiceinit"
    spiceinit.unlink(missing_ok=True)
    if init_text:
        spiceinit.write_text(init_text)
    deck.write_text(deck_text)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        proc = subprocess.run([binary, "-b", str(deck)], cwd=folder, stdout=open(log, "w"),
                              stderr=subprocess.STDOUT, env=env)
    except FileNotFoundError as error:
        raise SpiceError(f"{binary} is not installed", deck) from error
    log_text = log.read_text(errors="replace")
    if proc.returncode != 0:
        raise SpiceError(f"ngspice exited with {proc.returncode}", deck, log)
    check_log(log_text, deck, log)
    for line in log_text.splitlines():
        if any(re.search(pattern, line, re.IGNORECASE) for pattern in refuse):
            raise SpiceError(f"ngspice reported: {line.strip()}", deck, log)

    tables = {}
    for name in outputs:
        reader = parse_raw if name.endswith(".raw") else parse_wrdata
        table = reader(folder / name, deck, log)
        if keep is not None and name in keep:
            missing = [column for column in keep[name] if column not in table]
            if missing:
                raise SpiceError(f"{name} lacks {', '.join(missing[:5])}", deck, log)
            table = {column: table[column] for column in keep[name]}
        tables[name] = table
    for name in outputs:
        (folder / name).unlink()
    if cache:
        cached.parent.mkdir(parents=True, exist_ok=True)
        flat = {f"{name}\x1f{column}": values for name, table in tables.items()
                for column, values in table.items()}
        flat["\x1flog_tail"] = np.array("\n".join(log_text.splitlines()[-20:]))
        handle, temporary = tempfile.mkstemp(dir=cached.parent, suffix=".npz")
        os.close(handle)
        np.savez(temporary, **flat)
        os.replace(temporary, cached)
    return tables


def _load_cached(path, outputs):
    data = np.load(path)
    tables = {name: {} for name in outputs}
    for key in data.files:
        name, column = key.split("\x1f")
        if name in tables:
            tables[name][column] = data[key]
    for name in outputs:
        if not tables[name]:
            raise SpiceError(f"cache entry {path} lacks {name}")
    return tables


def check_log(text, deck=None, log=None):
    for line in text.splitlines():
        if ERROR_LINE.match(line) and not IGNORED_LINES.search(line):
            raise SpiceError(f"ngspice reported: {line.strip()}", deck, log)
        if "simulation(s) aborted" in line or "Transient solution failed" in line:
            raise SpiceError(f"ngspice reported: {line.strip()}", deck, log)


def parse_wrdata(path, deck=None, log=None):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.exists():
        raise SpiceError(f"ngspice wrote no {path.name}", deck, log)
    lines = path.read_text().splitlines()
    if len(lines) < 2:
        raise SpiceError(f"{path.name} holds no data", deck, log)
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise SpiceError(f"{path.name}:{number}: {len(fields)} fields, header has {len(names)}",
                             deck, log)
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise SpiceError(f"{path.name}:{number}: {error}", deck, log) from error
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise SpiceError(f"{path.name} holds a NaN or infinite value", deck, log)
    return {name.lower(): data[:, column] for column, name in enumerate(names)}


def printed_figures(path, names):
    """The values that a run printed as `name = number`, each once or repeated equal."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"printed figures not found: {path}")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match or match.group(1) not in names:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise SpiceError(f"{path}: {match.group(1)}: {match.group(2)!r} is not a number") from None
        if not np.isfinite(value):
            raise SpiceError(f"{path}: {match.group(1)}: {match.group(2)!r} is not a finite number")
        if found.setdefault(match.group(1), value) != value:
            raise SpiceError(f"{path}: {match.group(1)} printed twice with different values")
    missing = [name for name in names if name not in found]
    if missing:
        raise SpiceError(f"{path} lacks {', '.join(missing)}")
    return found


def parse_raw(path, deck=None, log=None):
    """Columns of a binary raw file written by `write` with filetype=binary, complex for an
    ac analysis."""
    path = Path(path)
    if not path.exists():
        raise SpiceError(f"ngspice wrote no {path.name}", deck, log)
    blob = path.read_bytes()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise SpiceError(f"{path.name} is not a binary raw file", deck, log)
    header = blob[:marker].decode(errors="replace").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) < 3 or not parts[0].isdigit() or int(parts[0]) != len(names):
                raise SpiceError(f"{path.name}: unreadable variable line {line!r}", deck, log)
            names.append(parts[1].lower())
            continue
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
        if key.strip() == "Variables":
            in_variables = True
    flags = fields.get("Flags")
    if flags not in ("real", "complex"):
        raise SpiceError(f"{path.name}: flags {flags!r}, neither real nor complex", deck, log)
    width = 2 if flags == "complex" else 1
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError) as error:
        raise SpiceError(f"{path.name}: header lacks its sizes", deck, log) from error
    if count != len(names):
        raise SpiceError(f"{path.name}: {len(names)} variables listed, header says {count}", deck, log)
    body = blob[marker + len("Binary:\n"):]
    if len(body) != 8 * width * count * points:
        raise SpiceError(f"{path.name}: {len(body)} bytes, not {points} points of {count}", deck, log)
    data = np.frombuffer(body, dtype="<f8" if width == 1 else "<c16")
    data = data.reshape(points, count)
    if not np.all(np.isfinite(data)):
        raise SpiceError(f"{path.name} holds a NaN or infinite value", deck, log)
    return {name: data[:, column].copy() for column, name in enumerate(names)}
