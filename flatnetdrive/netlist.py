import itertools
import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from .kits import ROOT

SUPPLIES = ("VDD", "VSS", "VPWR", "VGND", "VPB", "VNB")
POSITIVE = ("VDD", "VPWR", "VPB")
GROUNDS = ("VSS", "VGND", "VNB")


class NetlistError(ValueError):
    pass


@dataclass
class Transistor:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    params: str

    @property
    def polarity(self):
        return "p" if "pmos" in self.model or "pfet" in self.model else "n"

    def line(self, rename):
        nets = [rename.get(net, net) for net in (self.drain, self.gate, self.source, self.bulk)]
        return f"{self.name} {' '.join(nets)} {self.model} {self.params}"


@dataclass
class Cell:
    name: str
    ports: list
    transistors: list
    capacitors: list
    path: Path = None

    @property
    def inputs(self):
        driven = {t.drain for t in self.transistors} | {t.source for t in self.transistors}
        return [p for p in self.ports if p not in SUPPLIES and p not in driven]

    @property
    def outputs(self):
        driven = {t.drain for t in self.transistors} | {t.source for t in self.transistors}
        return [p for p in self.ports if p not in SUPPLIES and p in driven]

    @property
    def supply(self):
        return next(p for p in self.ports if p in POSITIVE)

    @property
    def ground(self):
        return next(p for p in self.ports if p in SUPPLIES and p not in POSITIVE)


@dataclass
class Stage:
    index: int
    inputs: list
    output: str
    internal: list
    transistors: list = field(repr=False)


@dataclass
class Branch:
    """Fingers of one network that share their gate and both nodes."""
    network: str          # "pull_down" or "pull_up"
    gate: str
    outer: str            # node away from the rail
    inner: str            # node towards the rail, or the rail
    rail: str
    fingers: list = field(repr=False)
    key: str = ""

    @property
    def floating(self):
        return self.inner != self.rail

    @property
    def roles(self):
        """Table axes: gate, outer node and, off the rail, the inner node."""
        return ("gate", "outer", "inner") if self.floating else ("gate", "outer")

    def net(self, role):
        return {"gate": self.gate, "outer": self.outer, "inner": self.inner, "rail": self.rail}[role]


@dataclass
class Segment:
    """Parallel branches between two nodes of a network."""
    network: str
    outer: str
    inner: str
    rail: str
    branches: list

    @property
    def axes(self):
        gates = sorted({b.gate for b in self.branches})
        return gates + [self.outer] + ([self.inner] if self.inner != self.rail else [])


def parse_cell(path, name):
    text = Path(path).read_text()
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    inside = False
    cell = None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt" and words[1] == name:
            inside = True
            cell = Cell(name, words[2:], [], [], Path(path))
        elif head == ".ends" and inside:
            break
        elif inside and head.startswith(("x", "m")) and len(words) >= 6:
            params = " ".join(words[6:])
            cell.transistors.append(Transistor(words[0], *words[1:6], params))
        elif inside and head.startswith("c") and len(words) >= 4:
            cell.capacitors.append((words[1], words[2], _spice_number(words[3])))
    if cell is None:
        raise NetlistError(f"{path} has no subcircuit {name}")
    if not cell.transistors:
        raise NetlistError(f"{name} in {path} has no transistors")
    return cell


_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def _spice_number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?\w*", text.lower())
    if not match:
        raise NetlistError(f"not a SPICE number: {text}")
    return float(match.group(1)) * _SCALE.get(match.group(2) or "", 1.0)


def instance_nets(cell, tag, levels=None, named=None):
    """Nets of an instance's ports: named ports first, logic levels on the rails,
    the supply on the instance's own node, grounds on 0, the rest on tagged nodes."""
    levels = levels or {}
    named = named or {}
    nets = []
    for port in cell.ports:
        if port in named:
            nets.append(named[port])
        elif port in levels:
            nets.append("vhi" if levels[port] else "0")
        elif port in POSITIVE:
            nets.append(f"{tag}_vdd")
        elif port in SUPPLIES:
            nets.append("0")
        else:
            nets.append(f"{tag}_{port}")
    return nets


def find_stages(cell):
    """Channel-connected stages: transistors joined through drain and source, never a supply."""
    parent = {}

    def find(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    for transistor in cell.transistors:
        ends = [n for n in (transistor.drain, transistor.source) if n not in SUPPLIES]
        for net in ends:
            find(net)
        if len(ends) == 2:
            parent[find(ends[0])] = find(ends[1])

    groups = {}
    for transistor in cell.transistors:
        ends = [n for n in (transistor.drain, transistor.source) if n not in SUPPLIES]
        if not ends:
            continue
        groups.setdefault(find(ends[0]), []).append(transistor)

    gates = {t.gate for t in cell.transistors}
    stages = []
    for members in groups.values():
        nets = {n for t in members for n in (t.drain, t.source) if n not in SUPPLIES}
        driving = sorted(n for n in nets if n in gates or n in cell.ports)
        if len(driving) != 1:
            raise NetlistError(f"{cell.name}: a stage drives {driving or 'nothing'}")
        inputs = sorted({t.gate for t in members})
        stages.append(Stage(0, inputs, driving[0], sorted(nets - set(driving)), members))

    order = _topological(stages, cell.inputs)
    for index, stage in enumerate(order):
        stage.index = index
    return order


def stage_segments(stage, max_axes=3):
    """Split both networks of a stage into segments at their internal nodes.

    Fingers that share gate and both nodes form one branch with their diffusion summed.
    Branches between the same two nodes are one segment when one node is the rail, and
    segments of their own otherwise.
    """
    segments = []
    for network, polarity, rails in (("pull_down", "n", GROUNDS), ("pull_up", "p", POSITIVE)):
        devices = [t for t in stage.transistors if t.polarity == polarity]
        if not devices:
            raise NetlistError(f"stage {stage.output} has no {network.replace('_', '-')} network")
        rail_nets = {n for t in devices for n in (t.drain, t.source) if n in rails}
        if len(rail_nets) != 1:
            raise NetlistError(f"stage {stage.output}: the {network.replace('_', '-')} network reaches "
                               f"{sorted(rail_nets) or 'no rail'}, not one rail")
        rail = rail_nets.pop()
        for t in devices:
            wrong = {t.drain, t.source, t.bulk} & (set(SUPPLIES) - set(rails))
            if wrong or t.bulk not in rails:
                raise NetlistError(f"{t.name} of stage {stage.output} is tied to {t.bulk} and "
                                   f"{sorted(wrong)}, outside its network's rail")
        depth = _rail_distance(devices, rail)
        groups = {}
        for t in devices:
            first, second = sorted((t.drain, t.source), key=lambda n: (-depth[n], n != stage.output, n))
            groups.setdefault((t.gate, first, second), []).append(t)
        branches = [Branch(network, gate, outer, inner, rail, fingers, branch_key(fingers, outer, rail))
                    for (gate, outer, inner), fingers in sorted(groups.items())]
        by_nodes = {}
        for branch in branches:
            if branch.floating:
                segments.append(Segment(network, branch.outer, branch.inner, rail, [branch]))
            else:
                by_nodes.setdefault(branch.outer, []).append(branch)
        for outer, members in sorted(by_nodes.items()):
            segments.append(Segment(network, outer, rail, rail, members))
    for segment in segments:
        if len(segment.axes) > max_axes:
            raise NetlistError(f"stage {stage.output}: segment {segment.outer}-{segment.inner} needs "
                               f"{len(segment.axes)} axes ({', '.join(segment.axes)}), more than {max_axes}")
    return segments


def _rail_distance(devices, rail):
    neighbours = {}
    for t in devices:
        neighbours.setdefault(t.drain, set()).add(t.source)
        neighbours.setdefault(t.source, set()).add(t.drain)
    depth = {rail: 0}
    frontier = [rail]
    while frontier:
        following = []
        for net in frontier:
            for other in sorted(neighbours.get(net, ())):
                if other not in depth:
                    depth[other] = depth[net] + 1
                    following.append(other)
        frontier = following
    return depth


def device_parameters(transistor):
    values = {}
    for word in transistor.params.split():
        name, _, value = word.partition("=")
        values[name.lower()] = _spice_number(value) if value else None
    return values


DIFFUSION = ("ad", "as", "pd", "ps")


def merged_fingers(transistors):
    """Parallel fingers as one instance each, with the finger count as ngspice's `m`.

    Fingers merge when they share model, gate, bulk, both nodes and every parameter but
    their diffusion. The merged instance has its drain on the first finger's drain and the
    mean diffusion of each side, so that the summed junction areas and perimeters are kept.
    """
    groups = {}
    for finger in transistors:
        values = device_parameters(finger)
        if "m" in values:
            raise NetlistError(f"{finger.name} already has a multiplier")
        others = " ".join(word for word in finger.params.split()
                          if word.partition("=")[0].lower() not in DIFFUSION)
        ends = frozenset((finger.drain, finger.source))
        groups.setdefault((finger.model, finger.gate, finger.bulk, ends, others), []).append((finger, values))
    merged = []
    for (model, gate, bulk, _, others), members in groups.items():
        first = members[0][0]
        sums = dict.fromkeys(DIFFUSION, 0.0)
        for finger, values in members:
            flipped = finger.drain != first.drain
            for name in DIFFUSION:
                # a finger turned round has its drain diffusion on the first finger's source
                side = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[name] if flipped else name
                sums[name] += values.get(side) or 0.0
        count = len(members)
        diffusion = " ".join(f"{name}={sums[name] / count:.9g}" for name in DIFFUSION)
        params = f"{others} {diffusion}" + (f" m={count}" if count > 1 else "")
        merged.append(Transistor(first.name, first.drain, gate, first.source, bulk, model, params))
    return merged


def branch_key(fingers, outer, rail):
    """Identity of a branch's tables: model, width, length, diffusion per node and finger count."""
    sizes = []
    area = {"outer": 0.0, "inner": 0.0}
    perimeter = {"outer": 0.0, "inner": 0.0}
    others = set()
    for finger in fingers:
        values = device_parameters(finger)
        sizes.append((values.get("w"), values.get("l")))
        for node, side in ((finger.drain, "d"), (finger.source, "s")):
            place = "outer" if node == outer else "inner"
            area[place] += values.get(f"a{side}") or 0.0
            perimeter[place] += values.get(f"p{side}") or 0.0
        others |= {f"{k}={v:g}" for k, v in values.items() if k not in ("w", "l", "ad", "as", "pd", "ps")}
    widths = sorted({w for w, _ in sizes})
    lengths = sorted({l for _, l in sizes})
    kind = "rail" if {fingers[0].drain, fingers[0].source} & {rail} else "floating"
    words = [fingers[0].model, "w=" + ",".join(f"{w:.4g}" for w in widths),
             "l=" + ",".join(f"{l:.4g}" for l in lengths), f"nf={len(fingers)}",
             f"outer={area['outer']:.4g}/{perimeter['outer']:.4g}",
             f"inner={area['inner']:.4g}/{perimeter['inner']:.4g}", kind, *sorted(others)]
    return " ".join(words)


def stage_cone(stages, related, output):
    """Indices of the stages that `related` reaches and that drive `output`, in the order given.

    `stages` holds (inputs, output) of every stage in signal order. A select that drives a
    stage both directly and through another stage (sb of sg13g2_mux2_1) brings both stages.
    """
    driver = {net: number for number, (_, net) in enumerate(stages)}
    if output not in driver:
        raise NetlistError(f"no stage drives {output}")
    cone = set()
    pending = [driver[output]]
    while pending:
        number = pending.pop()
        if number not in cone:
            cone.add(number)
            pending += [driver[net] for net in stages[number][0] if net in driver]
    reached = set()
    nets = {related}
    for number, (inputs, net) in enumerate(stages):
        if nets & set(inputs):
            reached.add(number)
            nets.add(net)
    found = sorted(cone & reached)
    if driver[output] not in found:
        raise NetlistError(f"input {related} does not reach {output}")
    return found


def _topological(stages, primary):
    known = set(primary)
    order = []
    pending = list(stages)
    while pending:
        ready = [s for s in pending if all(i in known for i in s.inputs)]
        if not ready:
            raise NetlistError("stages form a loop")
        for stage in sorted(ready, key=lambda s: s.output):
            order.append(stage)
            known.add(stage.output)
            pending.remove(stage)
    return order


def extract(kit, cells, folder=None, config=None):
    """Run `signoff extract` for the kit's cells and return their netlist paths."""
    folder = Path(folder or ROOT / "build" / "extracted")
    config = Path(config or ROOT / "signoff" / f"{kit.name}.toml")
    if shutil.which("signoff") is None:
        raise NetlistError("the signoff command is not installed")
    missing = [c for c in cells if not (folder / f"{c}.spice").exists()]
    if missing:
        folder.mkdir(parents=True, exist_ok=True)
        proc = subprocess.run(["signoff", "extract", str(config), *missing, "--to", str(folder)],
                              cwd=ROOT, capture_output=True, text=True)
        if proc.returncode != 0:
            raise NetlistError(f"signoff extract failed:\n{proc.stdout}{proc.stderr}")
    paths = {}
    for cell in cells:
        path = folder / f"{cell}.spice"
        if not path.exists():
            raise NetlistError(f"signoff extract wrote no {path}")
        paths[cell] = path
    return paths


def verilog_truth(kit, cell, inputs, outputs):
    """Truth table of the kit's Verilog model, by Icarus Verilog over every input vector."""
    iverilog = shutil.which("iverilog")
    vvp = shutil.which("vvp")
    if not iverilog or not vvp:
        raise NetlistError("iverilog is not installed")
    vectors = list(itertools.product((0, 1), repeat=len(inputs)))
    body = ["`timescale 1ns/1ps", "module tb;"]
    body += [f"  reg {name};" for name in inputs]
    body += [f"  wire {name};" for name in outputs]
    ports = ", ".join(f".{p}({p})" for p in inputs + outputs)
    body.append(f"  {cell} dut ({ports});")
    body.append("  initial begin")
    for vector in vectors:
        body += [f"    {name} = {value};" for name, value in zip(inputs, vector)]
        shown = " ".join("%b" for _ in outputs)
        body.append(f'    #10 $display("{shown}", {", ".join(outputs)});')
    body += ["    $finish;", "  end", "endmodule"]
    with tempfile.TemporaryDirectory() as work:
        tb = Path(work) / "tb.v"
        tb.write_text("\n".join(body) + "\n")
        binary = Path(work) / "tb.vvp"
        files = [str(f) for f in kit.verilog()]
        proc = subprocess.run([iverilog, "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#0", "-o", str(binary),
                               "-s", "tb", str(tb), *files], capture_output=True, text=True)
        if proc.returncode != 0:
            raise NetlistError(f"iverilog failed on {cell}:\n{proc.stderr[-2000:]}")
        proc = subprocess.run([vvp, "-n", str(binary)], capture_output=True, text=True)
    rows = [line.split() for line in proc.stdout.splitlines() if re.fullmatch(r"[01xz ]+", line.strip())]
    if len(rows) != len(vectors):
        raise NetlistError(f"Verilog model of {cell} printed {len(rows)} rows for {len(vectors)} vectors")
    table = {}
    for vector, row in zip(vectors, rows):
        table[vector] = tuple(value if value in "xz" else int(value) for value in row)
    return table
