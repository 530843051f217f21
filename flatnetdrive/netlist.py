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
