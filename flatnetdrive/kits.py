import os
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class KitError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    @property
    def extrapolated(self):
        return not -40.0 <= self.temp <= 125.0


@dataclass
class Kit:
    name: str
    pdk: str
    library: str
    lib_name: str
    cells: list
    corners: list
    nominal: str
    slew_range_ns: tuple
    load_min_pf: float
    max_transition_ns: float
    shipped_pattern: str
    verilog_files: tuple
    process_sections: dict = field(default_factory=dict)
    reltol: str = "1e-6"
    spice_init: tuple = ()
    transient_op_states: dict = field(default_factory=dict)
    slew_top_ns: dict = field(default_factory=dict)
    section_includes: bool = False
    gmin: float = None
    current_divisions: int = 40

    def options(self, **settings):
        """The `.options` line of a deck, with the project's gmin."""
        if "gmin" in settings:
            raise KitError("a deck takes its gmin from the signoff configuration, not from its caller")
        if self.gmin is None:
            raise KitError(f"{self.name} has no gmin; load the kit with load_kit")
        words = [f"{key}={value}" for key, value in settings.items() if value is not None]
        return ".options " + " ".join(words + [f"gmin={self.gmin:g}"])

    @property
    def pdk_root(self):
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise KitError("PDK_ROOT is not set")
        return Path(root) / self.pdk

    def slew_range(self, cell):
        """First and last point of a cell's slew axis in seconds."""
        low, high = self.slew_range_ns
        return low * 1e-9, self.slew_top_ns.get(cell, high) * 1e-9

    def corner(self, name):
        for corner in self.corners:
            if corner.name == name:
                return corner
        raise KitError(f"{self.name} has no corner {name!r}")

    def model_files(self):
        """Model libraries, with every file that their process sections include, and OSDI files."""
        base = self.pdk_root / "libs.tech"
        if self.name == "ihp-sg13g2":
            return [base / "ngspice/models/cornerMOSlv.lib"], [
                base / "ngspice/osdi" / f for f in
                ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
        library = base / "combined/sky130.lib.spice"
        included = []
        for section in sorted(set(self.process_sections.values())):
            for line in section_lines(library, section):
                if line.startswith(".include "):
                    path = Path(line.split(None, 1)[1])
                    if path not in included:
                        included.append(path)
        return [library, *included], []

    def model_lines(self, corner):
        libs, osdi = self.model_files()
        lines = []
        if osdi:
            lines.append(".control")
            lines += [f"pre_osdi {path}" for path in osdi]
            lines.append(".endc")
        section = self.process_sections[corner.process]
        if self.section_includes:
            lines += section_lines(libs[0], section)
        else:
            lines.append(f".lib {libs[0]} {section}")
        return lines

    def shipped_liberty(self):
        folder = self.pdk_root / "libs.ref" / self.library / "lib"
        path = folder / self.shipped_pattern.format(library=self.library, corner=self.nominal)
        if not path.exists():
            raise KitError(f"shipped Liberty header not found: {path}")
        return path

    def lef(self):
        path = self.pdk_root / "libs.ref" / self.library / "lef" / f"{self.library}.lef"
        if not path.exists():
            raise KitError(f"cell LEF not found: {path}")
        return path

    def verilog(self):
        folder = self.pdk_root / "libs.ref" / self.library / "verilog"
        files = [folder / name.format(library=self.library) for name in self.verilog_files]
        missing = [str(path) for path in files if not path.exists()]
        if missing:
            raise KitError(f"Verilog models not found: {', '.join(missing)}")
        return files


def section_lines(library, section):
    """The parameter and include lines of one section of a SPICE model library, with each
    include made absolute.

    sky130's combined library took 7 to 9 s to load through `.lib`, against 0.2 to 0.5 s for
    a deck that holds its section's own lines.
    """
    library = Path(library)
    lines = []
    inside = False
    for number, line in enumerate(library.read_text().splitlines(), start=1):
        words = line.split()
        if words[:1] == [".lib"] and len(words) == 2:
            if inside:
                raise KitError(f"{library}:{number}: section {words[1]} opens inside {section}")
            inside = words[1] == section
        elif words[:1] == [".endl"]:
            if inside:
                return lines
        elif inside and words[:1] == [".include"] and len(words) == 2:
            path = library.parent / words[1].strip("'\"")
            if not path.exists():
                raise KitError(f"{library}:{number}: {path} not found")
            lines.append(f".include {path}")
        elif inside and words[:1] == [".param"]:
            lines.append(line.strip())
        elif inside and words and not words[0].startswith("*"):
            raise KitError(f"{library}:{number}: unexpected line in section {section}: {line.strip()}")
    raise KitError(f"{library} has no complete section {section!r}")


def _corners(limits):
    return [Corner(c["name"], c["process"], float(c["vdd"]), float(c["temp"]))
            for c in limits["corner"]]


def configuration_gmin(path):
    """The gmin of a signoff configuration, the one option that its `[spice] options` may hold."""
    try:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise KitError(f"cannot read {path}: {error}") from None
    options = config.get("spice", {}).get("options") if isinstance(config.get("spice"), dict) else None
    if not isinstance(options, str):
        raise KitError(f"{path} has no [spice] options string with the project's gmin")
    found = {}
    for word in options.split():
        key, equals, value = word.partition("=")
        if not equals or key.lower() in found:
            raise KitError(f"{path}: [spice] options {options!r} is not a list of distinct key=value words")
        found[key.lower()] = value
    if set(found) != {"gmin"}:
        raise KitError(f"{path}: [spice] options must set gmin and nothing else, not {options!r}")
    try:
        gmin = float(found["gmin"])
    except ValueError:
        raise KitError(f"{path}: gmin {found['gmin']!r} is not a number") from None
    if not 0 < gmin < 1e-6:
        raise KitError(f"{path}: gmin {found['gmin']} is not a conductance between 0 and 1 uS")
    return gmin


def project_gmin(root=ROOT):
    """The one gmin of every signoff configuration of the project."""
    paths = sorted(p for p in (Path(root) / "signoff").glob("*.toml") if not p.name.endswith(".limits.toml"))
    if not paths:
        raise KitError(f"no signoff configuration under {Path(root) / 'signoff'}")
    values = {path.name: configuration_gmin(path) for path in paths}
    if len(set(values.values())) != 1:
        listed = ", ".join(f"{name} {value:g}" for name, value in values.items())
        raise KitError(f"the signoff configurations set different gmin values ({listed}); "
                       f"the project and signoff run at one")
    return next(iter(values.values()))


def load_kit(name, root=ROOT):
    if name not in _KITS:
        raise KitError(f"unknown kit {name!r}; known kits: {', '.join(sorted(_KITS))}")
    limits_path = Path(root) / "signoff" / f"{name}.limits.toml"
    if not limits_path.exists():
        raise KitError(f"locked limits not found: {limits_path}")
    with open(limits_path, "rb") as handle:
        limits = tomllib.load(handle)
    if limits.get("kit") != name:
        raise KitError(f"{limits_path} is for kit {limits.get('kit')!r}, not {name!r}")
    return Kit(cells=list(limits["library"]["cells"]), corners=_corners(limits), gmin=project_gmin(root),
               **_KITS[name])


_KITS = {
    "ihp-sg13g2": dict(
        name="ihp-sg13g2", pdk="ihp-sg13g2", library="sg13g2_stdcell",
        lib_name="flatnetdrive_sg13g2", nominal="typ_1p20V_25C",
        slew_range_ns=(0.01, 2.6), load_min_pf=0.0005, max_transition_ns=1.3,
        shipped_pattern="{library}_{corner}.lib",
        verilog_files=("{library}.v", "sg13g2_udp.v"),
        process_sections={"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff"},
        # current sweep step, vdd / 40
        current_divisions=40),
    "sky130hd": dict(
        name="sky130hd", pdk="sky130A", library="sky130_fd_sc_hd",
        lib_name="flatnetdrive_sky130hd", nominal="tt_025C_1v80",
        slew_range_ns=(0.01, 1.6), load_min_pf=0.0005, max_transition_ns=0.8,
        shipped_pattern="{library}__{corner}.lib",
        verilog_files=("primitives.v", "{library}.v"),
        process_sections={"tt": "tt", "ss": "ss", "ff": "ff"},
        # current sweep step, vdd / 40
        current_divisions=40,
        # the stack nodes of a dc sweep stall at 1e-6 and fall back to gmin and source stepping
        reltol="1e-5",
        # the kit's own ngspice settings; without hsa every device instance takes tens of
        # milliseconds to expand, growing with the instance count
        spice_init=("set ngbehavior=hsa", "set ng_nomodcheck"),
        # ngspice's operating point fails at -40 C on ebufn_4's disabled output stage with A
        # low, where Z and both stack nodes float between off devices, so these states alone
        # accept its transient operating point
        transient_op_states={"sky130_fd_sc_hd__ebufn_4": ({"A": 0, "TE_B": 1},)},
        # the kit's own buf_8 tables run to 5 ns, where its cell_rise turns negative
        slew_top_ns={"sky130_fd_sc_hd__buf_8": 5.0},
        section_includes=True),
}

KIT_NAMES = sorted(_KITS)


def liberty_header(path):
    """Threshold attributes of a Liberty header, read up to the first cell."""
    wanted = ("input_threshold_pct_rise", "input_threshold_pct_fall",
              "output_threshold_pct_rise", "output_threshold_pct_fall",
              "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
              "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
              "slew_derate_from_library")
    found = {}
    with open(path, errors="replace") as handle:
        for line in handle:
            if re.match(r"\s*cell\s*\(", line):
                break
            match = re.match(r"\s*(\w+)\s*:\s*([-0-9.eE+]+)\s*;", line)
            if match and match.group(1) in wanted:
                found[match.group(1)] = float(match.group(2))
    missing = [key for key in wanted if key not in found]
    if missing:
        raise KitError(f"{path} header lacks {', '.join(missing)}")
    return Thresholds(**found)


@dataclass(frozen=True)
class Thresholds:
    input_threshold_pct_rise: float
    input_threshold_pct_fall: float
    output_threshold_pct_rise: float
    output_threshold_pct_fall: float
    slew_lower_threshold_pct_rise: float
    slew_lower_threshold_pct_fall: float
    slew_upper_threshold_pct_rise: float
    slew_upper_threshold_pct_fall: float
    slew_derate_from_library: float

    def slew_levels(self, rising):
        if rising:
            return self.slew_lower_threshold_pct_rise / 100, self.slew_upper_threshold_pct_rise / 100
        return self.slew_lower_threshold_pct_fall / 100, self.slew_upper_threshold_pct_fall / 100

    def input_level(self, rising):
        return (self.input_threshold_pct_rise if rising else self.input_threshold_pct_fall) / 100

    def output_level(self, rising):
        return (self.output_threshold_pct_rise if rising else self.output_threshold_pct_fall) / 100


def lef_sizes(path):
    sizes = {}
    macro = None
    properties = False
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if words[:1] == ["PROPERTYDEFINITIONS"]:
                properties = True
            elif words[:2] == ["END", "PROPERTYDEFINITIONS"]:
                properties = False
            if properties:
                continue
            if len(words) >= 2 and words[0] == "MACRO":
                macro = words[1]
            elif macro and len(words) >= 4 and words[0] == "SIZE" and words[2] == "BY":
                sizes[macro] = (float(words[1]), float(words[3].rstrip(";")))
            elif macro and words[:2] == ["END", macro]:
                macro = None
    return sizes
