"""Pass-device study of sr16_and2_1"""

import argparse
import dataclasses
import itertools
import json
import math
import re
import shlex
import statistics
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, replace
from pathlib import Path

from soundrows.char import CharError
from soundrows.char.__main__ import cpu_seconds
from soundrows.char.deck import DONE, MARK, NUMBER, kit_model_library, marked_lines, model_lines, node, number
from soundrows.char.plan import read_corners, read_ports, read_settings
from soundrows.char.run import cores
from soundrows.provenance import ProvenanceError, commit
from soundrows.sizing import STUDY_OUTPUTS, SizingError, read_study_file
from soundrows.sizing.devices import MODELS, run_deck
from soundrows.sizing.length import resize_device

COMMAND = "python -m soundrows.sizing.gdi"
PORTS = ("A", "B", "VGND", "VNB", "VPB", "VPWR", "X")
DRIVER_PORTS = ("A", "VGND", "VNB", "VPB", "VPWR", "Y")

# Role of each device: kind, the gates it may have and the two channel nodes in either order
ROLES = {
    "pass": ("nfet", {"a"}, {"bn", "gdi"}),
    "restorer_nfet": ("nfet", {"gdi"}, {"x", "vgnd"}),
    "restorer_pfet": ("pfet", {"gdi"}, {"x", "vpwr"}),
    "restoring": ("pfet", {"x", "b"}, {"gdi", "vpwr"}),
    "gdi_pfet": ("pfet", {"a"}, {"gdi", "vpwr"}),
    "input_nfet": ("nfet", {"b"}, {"bn", "vgnd"}),
    "input_pfet": ("pfet", {"b"}, {"bn", "vpwr"}),
}
BODIES = {"nfet": {"vnb", "vgnd"}, "pfet": {"vpb", "vpwr"}}
ROLE_NAMES = {
    "pass": "pass nfet",
    "restorer_nfet": "restorer nfet",
    "restorer_pfet": "restorer pfet",
    "restoring": "restoring pfet",
    "gdi_pfet": "GDI pfet",
    "input_nfet": "input nfet",
    "input_pfet": "input pfet",
}

# Roles that a study point resizes, all of them
SIZED = ("pass", "restorer_nfet", "restorer_pfet", "restoring", "input_nfet", "input_pfet", "gdi_pfet")

# Gates of the restoring pfet: X makes it a keeper, B gives the full-swing form
GATES = ("x", "b")

# Drawings that a point can come from
DRAWN = "drawn"
FIRST = "first"

# Outcomes of the restore other than a time
NEVER = "never"
HELD = "held"

# Outcome of a delay whose X does not cross 50% within its vector
UNSWITCHED = "unswitched"


@dataclass(frozen=True)
class Arc:
    """Step from vector BEFORE to AFTER on one input pin, with the other input high"""

    pin: str
    before: str
    after: str

    @property
    def key(self):
        return f"{self.pin}_{'rise' if self.pin_rises else 'fall'}"

    @property
    def name(self):
        return f"{self.pin.upper()} {'rise' if self.pin_rises else 'fall'}"

    @property
    def pin_rises(self):
        position = "ab".index(self.pin)
        return self.after[position] == "1"

    @property
    def x_rises(self):
        return self.after == "11"


ARCS = (Arc("a", "01", "11"), Arc("a", "11", "01"), Arc("b", "10", "11"), Arc("b", "11", "10"))


# Netlist

@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    sizes: str
    width: float
    length: float

    @property
    def kind(self):
        return "pfet" if self.model.lower() == MODELS["pfet"] else "nfet"

    def line(self, sizes=None, gate=None, rename=None):
        """Netlist line, with other size parameters, gate or node names if given"""
        rename = rename or {}
        nodes = [rename.get(n.lower(), n) for n in (self.drain, gate or self.gate, self.source, self.body)]
        return f"{self.name} {' '.join(nodes)} {self.model} {sizes if sizes is not None else self.sizes}"


@dataclass
class Cell:
    name: str
    ports: list
    lines: list
    roles: dict

    def devices(self, role):
        return self.roles[role]

    def port(self, net):
        """The port named NET in any case, as the netlist spells it"""
        return next(port for port in self.ports if port.lower() == net)


def logical_lines(text):
    """Lines of a SPICE netlist with continuation lines joined"""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def read_device(line, label):
    words = line.split()
    if len(words) < 6 or words[5].lower() not in MODELS.values():
        raise SizingError(f"{label}: {words[0]} is not a pfet_01v8 or nfet_01v8 with four nodes")
    sizes = " ".join(words[6:])
    values = dict(re.findall(r"\b(w|l)=(\S+)", sizes, re.I))
    values = {key.lower(): value for key, value in values.items()}
    try:
        width, length = float(values["w"]), float(values["l"])
    except (KeyError, ValueError):
        raise SizingError(f"{label}: {words[0]} has no numeric w and l") from None
    return Device(words[0], *words[1:5], words[5], sizes, width, length)


def role_of(device):
    nodes = {device.drain.lower(), device.source.lower()}
    for role, (kind, gates, channel) in ROLES.items():
        if (device.kind == kind and device.gate.lower() in gates and nodes == channel
                and device.body.lower() in BODIES[kind]):
            return role
    return None


def read_cell(text, name, label):
    """The cell NAME from netlist TEXT, with each device sorted into its role, or SizingError"""
    lines = logical_lines(text)
    start = next((i for i, line in enumerate(lines)
                  if line.lower().startswith(".subckt") and len(line.split()) > 1
                  and line.split()[1] == name), None)
    if start is None:
        raise SizingError(f"{label}: no subcircuit {name}")
    end = next((i for i in range(start + 1, len(lines)) if lines[i].lower().startswith(".ends")), None)
    if end is None:
        raise SizingError(f"{label}: subcircuit {name} has no .ends")
    ports = lines[start].split()[2:]
    if [port.upper() for port in ports] != list(PORTS):
        raise SizingError(f"{label}: {name} has ports {' '.join(ports)}, not {' '.join(PORTS)}")

    kept = []
    roles = {role: [] for role in ROLES}
    for line in lines[start + 1:end]:
        first = line[:1].lower()
        if not line.strip() or first == "*":
            kept.append(line)
        elif first == "x":
            device = read_device(line, label)
            role = role_of(device)
            if role is None and device.kind == "pfet" and {device.drain.lower(), device.source.lower()} == {"gdi", "vpwr"}:
                raise SizingError(f"{label}: {device.name} (pfet between {device.drain} and {device.source}) is "
                                  f"gated by {device.gate}, and a pfet from VPWR to gdi must be gated by A "
                                  "(GDI pfet), X or B (restoring pfet)")
            if role is None:
                raise SizingError(f"{label}: {device.name} ({device.kind}, gate {device.gate}, between "
                                  f"{device.drain} and {device.source}, body {device.body}) fits no role")
            roles[role].append(device)
            kept.append(device)
        elif first in ("c", "r"):
            kept.append(line)
        else:
            raise SizingError(f"{label}: {line.split()[0]} is not a device the study knows")

    missing = [ROLE_NAMES[role] for role, devices in roles.items() if not devices]
    if missing:
        raise SizingError(f"{label}: {name} has no {', '.join(missing)}")
    return Cell(name, ports, kept, roles)


# Study points

@dataclass(frozen=True)
class Point:
    """Width per finger and length of each role (um), the restoring pfet's gate and the drawing"""

    pass_width: float
    pass_length: float
    restorer_nfet_width: float
    restorer_nfet_length: float
    restorer_pfet_width: float
    restorer_pfet_length: float
    restoring_width: float
    restoring_length: float
    input_nfet_width: float
    input_nfet_length: float
    input_pfet_width: float
    input_pfet_length: float
    gdi_pfet_width: float
    gdi_pfet_length: float
    restoring_gate: str
    drawing: str

    def size(self, role):
        return getattr(self, f"{role}_width"), getattr(self, f"{role}_length")

    @property
    def name(self):
        parts = [f"{role}_{self.size(role)[0]:g}x{self.size(role)[1]:g}" for role in SIZED]
        parts.append(f"on_{self.restoring_gate}")
        prefix = "" if self.drawing == DRAWN else f"{self.drawing}_"
        return (prefix + "_".join(parts)).replace(".", "p")


SIZE_FIELDS = [f"{role}_{what}" for role in SIZED for what in ("width", "length")]


@dataclass
class Drawing:
    """A netlist of the cell, read into roles, and the point it is drawn at"""

    key: str
    cell: Cell
    source: Path
    point: Point


def drawn_point(cell, label, drawing=DRAWN):
    """The point that CELL is drawn at, or SizingError when a role's fingers differ"""
    values = {}
    for role in SIZED:
        sizes = {(d.width, d.length) for d in cell.devices(role)}
        if len(sizes) != 1:
            raise SizingError(f"{label}: the fingers of the {ROLE_NAMES[role]} differ in size "
                              f"({', '.join(f'{w:g}/{l:g}' for w, l in sorted(sizes))})")
        values[f"{role}_width"], values[f"{role}_length"] = sizes.pop()
    gates = {device.gate.lower() for device in cell.devices("restoring")}
    if len(gates) != 1:
        raise SizingError(f"{label}: the fingers of the restoring pfet are gated by "
                          f"{' and '.join(gate.upper() for gate in sorted(gates))}")
    return Point(**values, restoring_gate=gates.pop(), drawing=drawing)


def size_text(fingers, width, length):
    return f"{f'{fingers} x ' if fingers > 1 else ''}{width:g}/{length:g}"


def describe(point, drawings):
    """Short label of POINT by what differs from the point its drawing is drawn at"""
    drawing = drawings[point.drawing]
    parts = [] if point.drawing == DRAWN else ["first drawing"]
    for role in SIZED:
        words = []
        if point.size(role) != drawing.point.size(role):
            words.append(size_text(len(drawing.cell.devices(role)), *point.size(role)))
        if role == "restoring" and point.restoring_gate != drawing.point.restoring_gate:
            words.append(f"on {point.restoring_gate.upper()}")
        if words:
            parts.append(f"{ROLE_NAMES[role]} {' '.join(words)}")
    return ", ".join(parts) or "drawn"


def sizes_text(cell, role, point):
    """Sizes of ROLE's devices in CELL at POINT, like 2 x 1.8/0.16"""
    return size_text(len(cell.devices(role)), *point.size(role))


def points_of(groups, base):
    """BASE, then each group's points with the other groups at BASE's sizes

    Returns the points in sweep order and, for each, the names of the groups it belongs to.
    """
    points = [base]
    member = {base: [group for group, _ in groups]}
    for group, values in groups:
        keys = list(values)
        for combination in itertools.product(*(values[key] for key in keys)):
            point = replace(base, **dict(zip(keys, combination)))
            if point not in member:
                points.append(point)
                member[point] = []
            if group not in member[point]:
                member[point].append(group)
    return points, member


def form_points(drawings, gates):
    """[(drawing key, gate, point)] of each drawing with the restoring pfet on each of GATES

    When the first drawing is the drawn cell, its rows take the drawn cell's points, so that
    each circuit runs once.
    """
    rows = []
    same = drawings[FIRST].cell == drawings[DRAWN].cell
    for key in (FIRST, DRAWN):
        source = drawings[DRAWN if same else key].point
        rows += [(key, gate, replace(source, restoring_gate=gate)) for gate in gates]
    return rows


def gate_area(cell, point):
    """Total gate area of CELL at POINT, in um2"""
    return sum(point.size(role)[0] * point.size(role)[1] for role, devices in cell.roles.items() for _ in devices)


def sized(device, size):
    """Size parameters of DEVICE at SIZE (width, length), its own text where they are the same"""
    if size == (device.width, device.length):
        return device.sizes
    return resize_device(device.name, device.sizes, *size)


def subcircuit(cell, point, name, restoring_off=False):
    """Lines of CELL at POINT as the subcircuit NAME, its restoring pfet on POINT's gate or off"""
    role_of_device = {device.name: role for role, devices in cell.roles.items() for device in devices}
    lines = [f".subckt {name} {' '.join(cell.ports)}"]
    for item in cell.lines:
        if not isinstance(item, Device):
            lines.append(item)
            continue
        role = role_of_device[item.name]
        gate = None
        if role == "restoring":
            gate = cell.port("vpwr") if restoring_off else cell.port(point.restoring_gate)
        lines.append(item.line(sized(item, point.size(role)), gate=gate))
    return lines + [f".ends {name}", ""]


def variant(cell, point, source):
    """Netlist of CELL at POINT: the cell, the cell with its restoring pfet off and its restorer alone"""
    lines = [f"* {cell.name} at {point.name}, resized from {source}"]
    lines += subcircuit(cell, point, cell.name)

    # Tie the restoring pfet's gate to VPWR so that gdi shows the level the pass nfet alone gives
    lines += subcircuit(cell, point, f"{cell.name}_restoring_off", restoring_off=True)

    # Short the restorer's output to its input, so that an op settles at its switching point
    lines.append(f".subckt {cell.name}_restorer gdi VGND VNB VPB VPWR")
    for role in ("restorer_pfet", "restorer_nfet"):
        lines += [device.line(sized(device, point.size(role)), rename={"x": "gdi"})
                  for device in cell.devices(role)]
    lines += [f".ends {cell.name}_restorer", ""]
    return "\n".join(lines)


# Settings

@dataclass(frozen=True)
class Rule:
    """How the study chooses among the swept points"""

    gate: str
    full_yield: tuple
    nominal: str
    energy_step: float
    spread: str
    sigma_step: float
    pass_min_width: float
    pass_min_length: float


@dataclass(frozen=True)
class Study:
    cell: str
    netlist: str
    first_netlist: str
    driver: str
    driver_netlist: str
    ramp: float
    load: float
    vector_time: float
    vectors: tuple
    sample_before: float
    high_pct: float
    low_pct: float
    restore_pct: float
    method: str
    trtol: float
    reltol: float
    max_step: float
    first_step: float
    chgtol: float
    samples: int
    copies: int
    seed: int
    corners: tuple
    cold: dict
    form_gates: tuple
    rule: Rule
    groups: tuple

    @property
    def restore_index(self):
        """Index of the vector 10 that follows 11, whose step the restoring pfet restores"""
        return self.step_index("11", "10")

    def step_index(self, before, after):
        return next(k for k in range(1, len(self.vectors))
                    if self.vectors[k - 1] == before and self.vectors[k] == after)


def read_study(path):
    path = Path(path)
    data, table = read_study_file(path)

    def positive(section, key, kind=(int, float)):
        value = section.get(key)
        if not isinstance(value, kind) or isinstance(value, bool) or value <= 0:
            raise SizingError(f"{path}: {key} must be a positive number")
        return value

    def text(section, key):
        value = section.get(key)
        if not isinstance(value, str) or not value:
            raise SizingError(f"{path}: {key} must be a string")
        return value

    def names(section, key):
        value = section.get(key)
        if not isinstance(value, list) or not value or any(not isinstance(v, str) or not v for v in value):
            raise SizingError(f"{path}: {key} must be a list of names")
        return tuple(value)

    def gate(value, key):
        if value not in GATES:
            raise SizingError(f"{path}: {key} must be {' or '.join(repr(g) for g in GATES)}, not {value!r}")
        return value

    cell = table("cell")
    fixture = table("fixture")
    transient = table("transient")
    mismatch = table("mismatch")
    conditions = table("conditions")
    forms = table("forms")
    choice = table("choice")

    vectors = names(fixture, "vectors")
    if any(v not in ("00", "01", "10", "11") for v in vectors):
        raise SizingError(f"{path}: each vector must be two of 0 and 1 (A then B)")
    cold = conditions.get("cold")
    if (not isinstance(cold, dict) or not isinstance(cold.get("corner"), str) or not isinstance(cold.get("name"), str)
            or not isinstance(cold.get("temp"), (int, float)) or isinstance(cold.get("temp"), bool)):
        raise SizingError(f"{path}: cold must give corner, name and temp")

    rule = Rule(
        gate=gate(choice.get("gate"), "gate"),
        full_yield=names(choice, "full_yield"),
        nominal=text(choice, "nominal"),
        energy_step=positive(choice, "energy_step_fj") * 1e-15,
        spread=text(choice, "spread"),
        sigma_step=positive(choice, "sigma_step_ps") * 1e-12,
        pass_min_width=positive(choice, "pass_min_width"),
        pass_min_length=positive(choice, "pass_min_length"),
    )
    form_gates = tuple(gate(value, "gates") for value in names(forms, "gates"))

    groups = []
    entries = data.get("group")
    if not isinstance(entries, list) or not entries:
        raise SizingError(f"{path}: no [[group]]")
    for entry in entries:
        name = text(entry, "name")
        values = {}
        for key, value in entry.items():
            if key == "name":
                continue
            if key not in SIZE_FIELDS:
                raise SizingError(f"{path}: group {name}: {key} is not a size the study sets")
            if (not isinstance(value, list) or not value
                    or any(not isinstance(v, (int, float)) or isinstance(v, bool) or v <= 0 for v in value)):
                raise SizingError(f"{path}: group {name}: {key} must be a list of positive numbers")
            values[key] = tuple(float(v) for v in value)
        if not values:
            raise SizingError(f"{path}: group {name} sweeps nothing")
        for key, least in (("pass_width", rule.pass_min_width), ("pass_length", rule.pass_min_length)):
            if any(v <= least for v in values.get(key, ())):
                raise SizingError(f"{path}: group {name}: every {key} must lie above {least:g}")
        groups.append((name, values))

    study = Study(
        cell=text(cell, "name"),
        netlist=text(cell, "netlist"),
        first_netlist=text(cell, "first_netlist"),
        driver=text(cell, "driver"),
        driver_netlist=text(cell, "driver_netlist"),
        ramp=positive(fixture, "ramp_ps") * 1e-12,
        load=positive(fixture, "load_ff") * 1e-15,
        vector_time=positive(fixture, "vector_ns") * 1e-9,
        vectors=vectors,
        sample_before=positive(fixture, "sample_ps") * 1e-12,
        high_pct=positive(fixture, "high_pct"),
        low_pct=positive(fixture, "low_pct"),
        restore_pct=positive(fixture, "restore_pct"),
        method=text(transient, "method"),
        trtol=positive(transient, "trtol"),
        reltol=positive(transient, "reltol"),
        max_step=positive(transient, "max_step_ps") * 1e-12,
        first_step=positive(transient, "first_step_ps") * 1e-12,
        chgtol=positive(transient, "chgtol"),
        samples=positive(mismatch, "samples", int),
        copies=positive(mismatch, "copies", int),
        seed=positive(mismatch, "seed", int),
        corners=names(conditions, "corners"),
        cold=dict(cold),
        form_gates=form_gates,
        rule=rule,
        groups=tuple(groups),
    )
    if study.samples % study.copies:
        raise SizingError(f"{path}: samples must be a whole number of decks of {study.copies} copies")
    if study.sample_before >= study.vector_time or study.ramp >= study.vector_time:
        raise SizingError(f"{path}: the ramp and the sample point must lie inside a vector")
    steps = set(zip(study.vectors, study.vectors[1:]))
    if ("11", "10") not in steps:
        raise SizingError(f"{path}: the vectors must hold the step from 11 to 10")
    missing = [f"{arc.before} to {arc.after}" for arc in ARCS if (arc.before, arc.after) not in steps]
    if missing:
        raise SizingError(f"{path}: the vectors must hold the step from {', '.join(missing)}, "
                          "so that each delay has its arc")
    return study


def conditions_of(study, limits):
    """The study's conditions, from the [[corner]] entries of LIMITS and the cold one"""
    corners = {corner.name: corner for corner in read_corners(limits)}
    missing = [name for name in (*study.corners, study.cold["corner"]) if name not in corners]
    if missing:
        raise SizingError(f"{limits}: no [[corner]] named {', '.join(missing)}")
    conditions = [corners[name] for name in study.corners]
    conditions.append(replace(corners[study.cold["corner"]], name=study.cold["name"],
                              temp=float(study.cold["temp"])))
    names = [condition.name for condition in conditions]
    rule = study.rule
    if any(name not in names for name in (*rule.full_yield, rule.nominal, rule.spread)):
        raise SizingError(f"the choice names a condition outside {', '.join(names)}")
    return conditions


# Decks

@dataclass(frozen=True)
class Run:
    """One ngspice run: KIND is swing, restoring_off, switching or nominal"""

    point: Point
    condition: object
    kind: str
    seed: int
    copies: int
    section: str

    @property
    def label(self):
        return f"{self.point.name}/{self.condition.name}/{self.kind}_{self.seed}"


def driver_source(name, node_name, levels, vdd, vector_time, ramp):
    """PWL source of an inverting driver's input, so that the driver's output follows LEVELS"""
    previous = 1 - levels[0]
    points = [(0.0, previous)]
    for k, level in enumerate(levels[1:], 1):
        if 1 - level != previous:
            points += [(k * vector_time, previous), (k * vector_time + ramp, 1 - level)]
            previous = 1 - level
    text = " ".join(f"{number(t)} {number(v * vdd)}" for t, v in points)
    return f"{name} {node_name} 0 pwl({text})"


class Bench:
    """Decks of the study on resized copies of the drawings, each run in its own folder

    DRAWINGS maps each drawing's key to its Drawing. The nominal deck also holds the drawing
    REFERENCE as drawn, so that each point's delays are set against it in the same deck.
    """

    def __init__(self, study, drawings, models, driver_netlist, gmin, work, reference=FIRST):
        self.study = study
        self.drawings = drawings
        self.models = models
        self.driver_netlist = Path(driver_netlist)
        self.gmin = gmin
        self.work = Path(work)
        self.reference = drawings[reference]
        self.name = self.reference.cell.name
        try:
            ports = read_ports(self.driver_netlist, study.driver)
        except CharError as error:
            raise SizingError(str(error)) from None
        if [port.upper() for port in ports] != list(DRIVER_PORTS):
            raise SizingError(f"{self.driver_netlist}: {study.driver} has ports {' '.join(ports)}, "
                              f"not {' '.join(DRIVER_PORTS)}")
        self.driver_ports = ports

    @property
    def reference_path(self):
        return self.work / "variants" / "reference.spice"

    @property
    def reference_name(self):
        return f"{self.name}_reference"

    def variant(self, point):
        drawing = self.drawings[point.drawing]
        path = self.work / "variants" / f"{point.name}.spice"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(variant(drawing.cell, point, drawing.source))
        return path

    def write_reference(self):
        reference = self.reference
        lines = [f"* {reference.cell.name} as drawn in {reference.source}, renamed for the nominal decks"]
        lines += subcircuit(reference.cell, reference.point, self.reference_name)
        self.reference_path.parent.mkdir(parents=True, exist_ok=True)
        self.reference_path.write_text("\n".join(lines))

    def folder(self, run):
        return self.work / run.point.name / run.condition.name / f"{run.kind}_{run.seed}"

    def header(self, run, title):
        condition = run.condition
        lines = [f"* {self.name} {title} at {run.point.name}, {condition.name}, seed {run.seed}"]
        try:
            lines += model_lines(self.models, run.section)
        except CharError as error:
            raise SizingError(f"{run.label}: {error}") from None
        lines.append(f".include \"{(self.work / 'variants' / f'{run.point.name}.spice').resolve()}\"")
        if run.kind == "nominal":
            lines.append(f".include \"{self.reference_path.resolve()}\"")
        lines += [
            f".include \"{self.driver_netlist.resolve()}\"",
            f".temp {number(condition.temp)}",
            f".option gmin={number(self.gmin)} seed={run.seed}",
            f".option method={self.study.method} trtol={number(self.study.trtol)} "
            f"reltol={number(self.study.reltol)} chgtol={number(self.study.chgtol)}",
            "",
            f"v_vpwr vpwr 0 {number(condition.vdd)}",
        ]
        return lines

    def driver(self, name, inp, out):
        nodes = {"A": inp, "Y": out}
        connections = " ".join(nodes.get(port.upper(), node(port.upper())) for port in self.driver_ports)
        return f"{name} {connections} {self.study.driver}"

    def subcircuits(self, run):
        """Subcircuit of each copy in RUN's deck"""
        if run.kind == "restoring_off":
            return [f"{self.name}_restoring_off"] * run.copies
        names = [self.name] * run.copies
        return names + [self.reference_name] if run.kind == "nominal" else names

    def transient_deck(self, run):
        """Deck of RUN's copies through the vectors, each A and B from its own driver

        Each copy has a VPWR source of its own, apart from the drivers and the load, so that its
        energy is the charge that this source gives.
        """
        study = self.study
        vdd = run.condition.vdd
        period = study.vector_time
        restoring_off = run.kind == "restoring_off"
        restore = study.restore_index
        vectors = study.vectors[restore - 1:restore + 1] if restoring_off else study.vectors
        titles = {"restoring_off": "with its restoring pfet off", "nominal": "and the reference as drawn"}

        lines = self.header(run, titles.get(run.kind, "through every vector"))
        for pin, position in (("a", 0), ("b", 1)):
            levels = [int(vector[position]) for vector in vectors]
            lines.append(driver_source(f"v_{pin}", f"in_{pin}", levels, vdd, period, study.ramp))
        subcircuits = self.subcircuits(run)
        for c, name in enumerate(subcircuits):
            lines += [
                f"v_cell{c} vcell{c} 0 {number(vdd)}",
                self.driver(f"xdrive_a{c}", "in_a", f"a{c}"),
                self.driver(f"xdrive_b{c}", "in_b", f"b{c}"),
                f"xcell{c} a{c} b{c} 0 0 vcell{c} vcell{c} x{c} {name}",
                f"c_load{c} x{c} 0 {number(study.load)}",
                self.driver(f"xload{c}", f"x{c}", f"y{c}"),
            ]

        stop = len(vectors) * period
        lines += ["", ".control", "set num_threads=1",
                  f"tran {number(study.first_step)} {number(stop)} 0 {number(study.max_step)}"]
        if restoring_off:
            # Read gdi 2 ns after the 11 to 10 edge, where the next edge would start
            for c in range(len(subcircuits)):
                lines += [f"meas tran degraded_{c} find v(xcell{c}.gdi) at={number(stop)}",
                          f"echo \"{MARK} degraded {c} $&degraded_{c}\""]
        else:
            for c in range(len(subcircuits)):
                lines += self.swing_measures(c, vectors, vdd)
                lines += self.arc_measures(c, vdd)
        lines += [f"echo \"{DONE}\"", "quit", ".endc", ".end", ""]
        return "\n".join(lines)

    def swing_measures(self, c, vectors, vdd):
        study = self.study
        period = study.vector_time
        edge = study.restore_index * period
        target = number(vdd * study.restore_pct / 100)
        lines = []
        for k in range(len(vectors)):
            at = number((k + 1) * period - study.sample_before)
            lines += [f"meas tran x_{c}_{k} find v(x{c}) at={at}",
                      f"meas tran gdi_{c}_{k} find v(xcell{c}.gdi) at={at}"]
        lines.append(f"echo \"{MARK} x {c} " + " ".join(f"$&x_{c}_{k}" for k in range(len(vectors))) + "\"")
        lines.append(f"echo \"{MARK} gdi {c} " + " ".join(f"$&gdi_{c}_{k}" for k in range(len(vectors))) + "\"")

        # Measure the restore only when gdi starts below the target and reaches it within the
        # step, because a failed measure would end the run
        lines += [
            f"meas tran start_{c} find v(xcell{c}.gdi) at={number(edge)}",
            f"meas tran top_{c} max v(xcell{c}.gdi) from={number(edge)} to={number(edge + period)}",
            f"if start_{c} >= {target}",
            f"  echo \"{MARK} restore {c} {HELD}\"",
            "else",
            f"  if top_{c} >= {target}",
            f"    meas tran restore_{c} trig v(b{c}) val={number(vdd / 2)} fall=1 td={number(edge)} "
            f"targ v(xcell{c}.gdi) val={target} rise=1 td={number(edge)}",
            f"    echo \"{MARK} restore {c} $&restore_{c}\"",
            "  else",
            f"    echo \"{MARK} restore {c} {NEVER}\"",
            "  end",
            "end",
        ]
        return lines

    def arc_measures(self, c, vdd):
        """Delay and energy of copy C at each arc, within the arc's vector"""
        study = self.study
        period = study.vector_time
        half = number(vdd / 2)
        lines = []
        for i, arc in enumerate(ARCS):
            edge = study.step_index(arc.before, arc.after) * period
            start, end = number(edge), number(edge + period)
            pin_sense = "rise" if arc.pin_rises else "fall"
            x_sense = "rise" if arc.x_rises else "fall"
            tag = f"{c}_{i}"

            # Measure the delay only when X starts on its old side of 50% and crosses it within
            # the vector, because a failed measure would end the run
            crossed = (f"from_{tag} < {half} & reach_{tag} >= {half}" if arc.x_rises
                       else f"from_{tag} > {half} & reach_{tag} <= {half}")
            lines += [
                f"meas tran from_{tag} find v(x{c}) at={start}",
                f"meas tran reach_{tag} {'max' if arc.x_rises else 'min'} v(x{c}) from={start} to={end}",
                f"if {crossed}",
                f"  meas tran delay_{tag} trig v({arc.pin}{c}) val={half} {pin_sense}=1 td={start} "
                f"targ v(x{c}) val={half} {x_sense}=1 td={start}",
                f"  echo \"{MARK} delay_{arc.key} {c} $&delay_{tag}\"",
                "else",
                f"  echo \"{MARK} delay_{arc.key} {c} {UNSWITCHED}\"",
                "end",
                f"meas tran charge_{tag} integ i(v_cell{c}) from={start} to={end}",
                f"let energy_{tag} = -{number(vdd)} * charge_{tag}",
            ]
        lines.append(f"echo \"{MARK} energy {c} " + " ".join(f"$&energy_{c}_{i}" for i in range(len(ARCS))) + "\"")
        return lines

    def switching_deck(self, run):
        """Deck of RUN's copies of the restorer alone, input tied to output"""
        lines = self.header(run, "restorer alone")
        for c in range(run.copies):
            lines.append(f"xrestorer{c} r{c} 0 0 vpwr vpwr {self.name}_restorer")
        lines += ["", ".control", "set num_threads=1", "op"]
        for c in range(run.copies):
            lines += [f"let switch_{c} = v(r{c})", f"echo \"{MARK} switch {c} $&switch_{c}\""]
        lines += [f"echo \"{DONE}\"", "quit", ".endc", ".end", ""]
        return "\n".join(lines)

    def deck(self, run):
        return self.switching_deck(run) if run.kind == "switching" else self.transient_deck(run)

    def run(self, run):
        """Figures of RUN: samples, degraded levels or switching points, one per copy

        A nominal run gives the point's sample and then the reference's.
        """
        text = run_deck(self.deck(run), self.folder(run), "deck", run.label)
        vectors = len(self.study.vectors)
        if run.kind == "swing":
            return read_swing(text, run.copies, vectors, run.label)
        if run.kind == "nominal":
            return read_swing(text, run.copies + 1, vectors, run.label)
        return read_levels(text, run.copies, "degraded" if run.kind == "restoring_off" else "switch", run.label)


# Output

@dataclass(frozen=True)
class Sample:
    """Levels of X and gdi at the end of each vector (V), the restore time (s), and the delay (s)
    and energy (J) of each arc"""

    x: tuple
    gdi: tuple
    restore: object
    delays: tuple
    energies: tuple


def marked_values(text, copies, shapes, label):
    """{(kind, copy): words} of every marked line, each kind printed once a copy, or SizingError"""
    lines, done = marked_lines(text, label, SizingError)
    found = {}
    for line in lines:
        words = line.split()
        if len(words) < 4 or words[1] not in shapes or not words[2].isdigit():
            raise SizingError(f"{label}: can't read {line.strip()!r}")
        kind, copy = words[1], int(words[2])
        if copy >= copies:
            raise SizingError(f"{label}: no copy {copy}")
        if (kind, copy) in found:
            raise SizingError(f"{label}: {kind} of copy {copy} printed twice")
        if len(words) - 3 != shapes[kind]:
            raise SizingError(f"{label}: {kind} of copy {copy} has {len(words) - 3} values, not {shapes[kind]}")
        found[(kind, copy)] = words[3:]

    missing = [key for key in itertools.product(shapes, range(copies)) if key not in found]
    if missing:
        raise SizingError(f"{label}: output is truncated: {len(missing)} of {len(shapes) * copies} lines missing")
    if not done:
        raise SizingError(f"{label}: output is truncated: no end mark")
    return found


def value(word, label):
    if not NUMBER.fullmatch(word):
        raise SizingError(f"{label}: {word!r} is not a number")
    return float(word)


def read_swing(text, copies, vectors, label):
    """Samples of a swing deck's output"""
    shapes = {"x": vectors, "gdi": vectors, "restore": 1, "energy": len(ARCS)}
    shapes.update({f"delay_{arc.key}": 1 for arc in ARCS})
    found = marked_values(text, copies, shapes, label)
    samples = []
    for c in range(copies):
        word = found[("restore", c)][0]
        restore = word if word in (NEVER, HELD) else value(word, label)
        delays = []
        for arc in ARCS:
            word = found[(f"delay_{arc.key}", c)][0]
            delay = word if word == UNSWITCHED else value(word, label)
            if delay != UNSWITCHED and delay <= 0:
                raise SizingError(f"{label}: {arc.name} delay of copy {c} is {word}, not after the input")
            delays.append(delay)
        samples.append(Sample(x=tuple(value(w, label) for w in found[("x", c)]),
                              gdi=tuple(value(w, label) for w in found[("gdi", c)]), restore=restore,
                              delays=tuple(delays), energies=tuple(value(w, label) for w in found[("energy", c)])))
    return samples


def read_levels(text, copies, kind, label):
    """One level a copy, in volts, from a restoring-off or switching deck's output"""
    found = marked_values(text, copies, {kind: 1}, label)
    return [value(found[(kind, c)][0], label) for c in range(copies)]


# Figures

def judge(levels, vectors, vdd, high_pct, low_pct):
    """(ok, lowest high, highest low) of X over VECTORS, levels in % of VDD

    X is high where A & B. ok needs every high at HIGH_PCT or above and every low at LOW_PCT
    or below.
    """
    highs = [100 * level / vdd for level, vector in zip(levels, vectors, strict=True) if vector == "11"]
    lows = [100 * level / vdd for level, vector in zip(levels, vectors, strict=True) if vector != "11"]
    if not highs or not lows:
        raise SizingError("the vectors must give X both high and low")
    lowest_high, highest_low = min(highs), max(lows)
    return lowest_high >= high_pct and highest_low <= low_pct, lowest_high, highest_low


def slowest(restores):
    """Worst restore time: never restored, then held high, then the longest time"""
    for outcome in (NEVER, HELD):
        if outcome in restores:
            return outcome
    return max(restores)


def median_restore(restores):
    """Median restore time, counting a sample never restored as the slowest, or NEVER when
    half of them or more never restore; a sample already held high counts as no time"""
    ordered = sorted((math.inf if value == NEVER else 0.0 if value == HELD else value) for value in restores)
    middle = ordered[(len(ordered) - 1) // 2]
    return NEVER if middle == math.inf else middle


@dataclass(frozen=True)
class Spread:
    mean: float
    sigma: float
    worst: float


def spread(values, worst):
    if len(values) < 2:
        raise SizingError("a spread needs two or more samples")
    return Spread(statistics.fmean(values), statistics.stdev(values), worst(values))


@dataclass(frozen=True)
class Nominal:
    """Delays (s) and energies (J) of each arc without mismatch, the point's and the reference's
    from the same deck"""

    delays: tuple
    energies: tuple
    reference_delays: tuple
    reference_energies: tuple

    @property
    def mean_energy(self):
        return statistics.fmean(self.energies)

    def slower_arcs(self):
        """Arcs whose delay is past the reference's, or that did not switch"""
        return [arc for arc, delay, bound in zip(ARCS, self.delays, self.reference_delays, strict=True)
                if delay == UNSWITCHED or bound == UNSWITCHED or delay > bound]


@dataclass(frozen=True)
class Summary:
    """Figures of one point at one condition

    DELAYS holds a Spread of each arc's delay, or None for an arc that some sample did not switch.
    """

    samples: int
    ok: int
    worst_high: float
    worst_low: float
    worst_restore: object
    degraded: Spread
    switching: Spread
    median_restore: object
    not_restored: int
    delays: tuple
    unswitched: int
    energies: tuple
    nominal: object = None

    @property
    def margin_mean(self):
        return self.degraded.mean - self.switching.mean

    @property
    def margin_worst(self):
        return self.degraded.worst - self.switching.worst

    @property
    def margin_sigmas(self):
        """Mean margin over the spread of the difference of two independent draws"""
        sigma = math.hypot(self.degraded.sigma, self.switching.sigma)
        return self.margin_mean / sigma if sigma > 0 else None

    @property
    def mean_energy(self):
        return statistics.fmean(energy.mean for energy in self.energies)

    @property
    def slowest_arc(self):
        """Index of the arc with the longest mean delay, or None when an arc has no spread"""
        if any(delay is None for delay in self.delays):
            return None
        return max(range(len(ARCS)), key=lambda i: self.delays[i].mean)


def summarise(samples, degraded, switching, study, vdd, nominal=None):
    judged = [judge(sample.x, study.vectors, vdd, study.high_pct, study.low_pct) for sample in samples]
    delays = []
    for i in range(len(ARCS)):
        values = [sample.delays[i] for sample in samples]
        delays.append(None if UNSWITCHED in values else spread(values, max))
    return Summary(
        samples=len(samples),
        ok=sum(1 for ok, _, _ in judged if ok),
        worst_high=min(high for _, high, _ in judged),
        worst_low=max(low for _, _, low in judged),
        worst_restore=slowest([sample.restore for sample in samples]),
        degraded=spread(degraded, min),
        switching=spread(switching, max),
        median_restore=median_restore([sample.restore for sample in samples]),
        not_restored=sum(1 for sample in samples if sample.restore == NEVER),
        delays=tuple(delays),
        unswitched=sum(1 for sample in samples if UNSWITCHED in sample.delays),
        energies=tuple(spread([sample.energies[i] for sample in samples], max) for i in range(len(ARCS))),
        nominal=nominal,
    )


def nominal_of(samples):
    """Nominal figures from a nominal run's two samples, the point's and the reference's"""
    point, reference = samples
    return Nominal(point.delays, point.energies, reference.delays, reference.energies)


def steps(value, step):
    """VALUE rounded to a whole number of STEPs"""
    return math.floor(value / step + 0.5)


def miss(point, summaries, rule):
    """Why POINT can't be chosen under RULE, or None when it can"""
    if point.pass_width <= rule.pass_min_width or point.pass_length <= rule.pass_min_length:
        return (f"pass nfet at {point.pass_width:g}/{point.pass_length:g}, not above "
                f"{rule.pass_min_width:g}/{rule.pass_min_length:g}")
    for name in rule.full_yield:
        summary = summaries[(point, name)]
        if summary.ok < summary.samples:
            return f"{summary.samples - summary.ok} samples lose the swing at {name}"
    nominal = summaries[(point, rule.nominal)].nominal
    if nominal is None:
        raise SizingError(f"{rule.nominal} has no nominal figures")
    slower = nominal.slower_arcs()
    if slower:
        return f"{', '.join(arc.name for arc in slower)} slower than the first drawing at {rule.nominal}"
    if summaries[(point, rule.spread)].slowest_arc is None:
        return f"a delay at {rule.spread} has no spread"
    return None


def ranking(point, summaries, rule, areas):
    """Energy steps, sigma steps of the slowest arc and gate area, least first"""
    nominal = summaries[(point, rule.nominal)].nominal
    cold = summaries[(point, rule.spread)]
    sigma = cold.delays[cold.slowest_arc].sigma
    return steps(nominal.mean_energy, rule.energy_step), steps(sigma, rule.sigma_step), areas[point]


def choose(candidates, summaries, rule, areas):
    """The best of CANDIDATES, or None when none can be chosen

    A point can be chosen when its pass nfet lies above the minimum, every sample keeps the
    swing at each full-yield condition and each nominal delay is no worse than the first
    drawing's in the same deck. Among those, the least mean energy an output transition wins
    on a grid of the energy step, then the least sigma of the slowest arc's delay at the spread
    condition on a grid of the sigma step, then the least gate area. A tie keeps the earlier
    point.
    """
    best, best_key = None, None
    for point in candidates:
        if miss(point, summaries, rule) is not None:
            continue
        key = ranking(point, summaries, rule, areas)
        if best is None or key < best_key:
            best, best_key = point, key
    return best


# Sweep

def runs_of(study, point, condition):
    section = f"{condition.process}_mm"
    decks = study.samples // study.copies
    runs = [Run(point, condition, kind, study.seed + k, study.copies, section)
            for kind in ("swing", "restoring_off") for k in range(decks)]
    runs.append(Run(point, condition, "switching", study.seed, study.samples, section))
    if condition.name == study.rule.nominal:
        runs.append(Run(point, condition, "nominal", study.seed, 1, condition.process))
    return runs


@dataclass
class Figures:
    """Everything the runs of one point at one condition gave"""

    samples: list = dataclasses.field(default_factory=list)
    degraded: list = dataclasses.field(default_factory=list)
    switching: list = dataclasses.field(default_factory=list)
    nominal: list = dataclasses.field(default_factory=list)


def sweep(bench, points, conditions, jobs, name=lambda point: point.name, log=print):
    """{(point, condition name): Figures} and the number of ngspice runs"""
    bench.write_reference()
    for point in points:
        bench.variant(point)
    runs = [run for point in points for condition in conditions for run in runs_of(bench.study, point, condition)]
    pending = {}
    for run in runs:
        key = (run.point, run.condition.name)
        pending[key] = pending.get(key, 0) + 1
    results = {}

    # Stop the queued runs at the first failure instead of running them all for nothing
    pool = ThreadPoolExecutor(max_workers=jobs)
    try:
        futures = {pool.submit(bench.run, run): index for index, run in enumerate(runs)}
        for future in as_completed(futures):
            index = futures[future]
            results[index] = future.result()
            key = (runs[index].point, runs[index].condition.name)
            pending[key] -= 1
            if not pending[key]:
                log(f"gdi: {name(key[0])} at {key[1]} done")
    except BaseException:
        pool.shutdown(wait=True, cancel_futures=True)
        raise
    pool.shutdown()

    figures = {}
    for index, run in enumerate(runs):
        entry = figures.setdefault((run.point, run.condition.name), Figures())
        {"swing": entry.samples, "restoring_off": entry.degraded, "switching": entry.switching,
         "nominal": entry.nominal}[run.kind].extend(results[index])
    return figures, len(runs)


def summaries_of(figures, points, conditions, study):
    summaries = {}
    for point in points:
        for condition in conditions:
            entry = figures[(point, condition.name)]
            nominal = nominal_of(entry.nominal) if condition.name == study.rule.nominal else None
            summaries[(point, condition.name)] = summarise(entry.samples, entry.degraded, entry.switching, study,
                                                           condition.vdd, nominal)
    return summaries


# Command

def inside(root, paths):
    """PATHS that lie inside ROOT, relative to it"""
    found = []
    for path in paths:
        try:
            found.append(str(Path(path).resolve().relative_to(Path(root).resolve())))
        except ValueError:
            continue
    return found


def read_drawing(path, study, key):
    try:
        text = path.read_text()
    except OSError as error:
        raise SizingError(f"{path}: can't read: {error.strerror}") from None
    cell = read_cell(text, study.cell, str(path))
    return Drawing(key, cell, path, drawn_point(cell, str(path), key))


def sample_record(samples):
    return {
        "sample_x_V": [list(sample.x) for sample in samples],
        "sample_gdi_V": [list(sample.gdi) for sample in samples],
        "sample_restore_s": [sample.restore for sample in samples],
        "sample_delay_s": {arc.key: [sample.delays[i] for sample in samples] for i, arc in enumerate(ARCS)},
        "sample_energy_J": {arc.key: [sample.energies[i] for sample in samples] for i, arc in enumerate(ARCS)},
    }


def record(run, figures):
    """Every figure of RUN, for JSON"""
    study = run["study"]
    drawings = run["drawings"]
    points = []
    for point in run["points"]:
        entry = {**dataclasses.asdict(point), "name": point.name, "label": describe(point, drawings),
                 "groups": run["groups"].get(point, []), "gate_area_um2": run["areas"][point],
                 "miss": run["misses"].get(point), "conditions": {}}
        for condition in run["conditions"]:
            summary = run["summaries"][(point, condition.name)]
            found = figures[(point, condition.name)]
            judged = [judge(sample.x, study.vectors, condition.vdd, study.high_pct, study.low_pct)
                      for sample in found.samples]
            entry["conditions"][condition.name] = {
                "ok": summary.ok,
                "samples": summary.samples,
                "worst_high_pct": summary.worst_high,
                "worst_low_pct": summary.worst_low,
                "worst_restore_s": summary.worst_restore,
                "median_restore_s": summary.median_restore,
                "degraded_V": dataclasses.asdict(summary.degraded),
                "switching_V": dataclasses.asdict(summary.switching),
                "margin_mean_V": summary.margin_mean,
                "margin_worst_V": summary.margin_worst,
                "margin_sigmas": summary.margin_sigmas,
                "delay_s": {arc.key: dataclasses.asdict(d) if d else None for arc, d in zip(ARCS, summary.delays)},
                "unswitched": summary.unswitched,
                "energy_J": {arc.key: dataclasses.asdict(e) for arc, e in zip(ARCS, summary.energies)},
                "sample_ok": [ok for ok, _, _ in judged],
                "sample_high_pct": [high for _, high, _ in judged],
                "sample_low_pct": [low for _, _, low in judged],
                **sample_record(found.samples),
                "sample_degraded_V": found.degraded,
                "sample_switching_V": found.switching,
            }
            if summary.nominal:
                nominal = summary.nominal
                entry["conditions"][condition.name]["nominal"] = {
                    "delay_s": dict(zip((arc.key for arc in ARCS), nominal.delays)),
                    "energy_J": dict(zip((arc.key for arc in ARCS), nominal.energies)),
                    "reference_delay_s": dict(zip((arc.key for arc in ARCS), nominal.reference_delays)),
                    "reference_energy_J": dict(zip((arc.key for arc in ARCS), nominal.reference_energies)),
                    "mean_energy_J": nominal.mean_energy,
                }
        points.append(entry)
    chosen = run["chosen"]
    return {
        "cell": study.cell,
        "netlist": run["netlist"],
        "first_netlist": run["first_netlist"],
        "first_is_drawn": drawings[FIRST].cell == drawings[DRAWN].cell,
        "command": run["command"],
        "commit": run["commit"],
        "wall_s": run["wall"],
        "cpu_s": run["cpu"],
        "ngspice_runs": run["runs"],
        "vectors": list(study.vectors),
        "arcs": [dataclasses.asdict(arc) | {"key": arc.key} for arc in ARCS],
        "conditions": [dataclasses.asdict(condition) for condition in run["conditions"]],
        "rule": dataclasses.asdict(study.rule),
        "drawn": drawings[DRAWN].point.name,
        "first": drawings[FIRST].point.name,
        "base": run["base"].name,
        "forms": [{"drawing": key, "gate": gate, "point": point.name} for key, gate, point in run["forms"]],
        "chosen": chosen.name if chosen else None,
        "chosen_is_drawn": chosen == drawings[DRAWN].point,
        "points": points,
    }


def main(argv=None):
    from soundrows.sizing.gdi_report import budget_section, check_documents, study_section, write_documents

    parser = argparse.ArgumentParser(prog=COMMAND, description="Compare the two forms of sr16_and2_1's restoring "
                                     "pfet and sweep the devices of the full-swing form for swing, delay, energy "
                                     "and mismatch spread.")
    parser.add_argument("--root", default=".", help="project root (default: .)")
    parser.add_argument("--study", default="benches/and2_study.toml")
    parser.add_argument("--netlist", help="netlist of the cell (default: the study's, the extracted one)")
    parser.add_argument("--first-netlist", help="netlist of the first drawing (default: the study's)")
    parser.add_argument("--settings", default="tech/sr16_char.toml", help="file whose gmin to use")
    parser.add_argument("--limits", default="signoff/sr16.limits.toml", help="file whose [[corner]]s to use")
    parser.add_argument("--document", default="doc/sizing.md", help="document whose study section to write")
    parser.add_argument("--circuits", default="doc/circuits.md", help="document whose level budget to write")
    parser.add_argument("--work", default="build/sizing", help="folder of the ngspice runs and gdi.json")
    parser.add_argument("--jobs", type=int, default=cores(), help="ngspice processes at once (default: usable cores)")
    arguments = parser.parse_args(argv)
    command = COMMAND + "".join(f" {shlex.quote(arg)}" for arg in (argv if argv is not None else sys.argv[1:]))

    root = Path(arguments.root)
    try:
        models = kit_model_library()
    except CharError as error:
        print(f"gdi: {error}", file=sys.stderr)
        return 2

    start_wall = time.monotonic()
    start_cpu = cpu_seconds()
    try:
        study = read_study(root / arguments.study)
        netlist = arguments.netlist or study.netlist
        first_netlist = arguments.first_netlist or study.first_netlist
        drawings = {DRAWN: read_drawing(root / netlist, study, DRAWN),
                    FIRST: read_drawing(root / first_netlist, study, FIRST)}
        conditions = conditions_of(study, root / arguments.limits)
        gmin = read_settings(root / arguments.settings).gmin

        # Sweep the swung form around the drawn sizes, after the forms of both drawings
        base = replace(drawings[DRAWN].point, restoring_gate=study.rule.gate)
        swept, groups = points_of(study.groups, base)
        forms = form_points(drawings, study.form_gates)
        points = list(dict.fromkeys([point for _, _, point in forms] + swept))

        work = root / arguments.work
        bench = Bench(study, drawings, models, root / study.driver_netlist, gmin, work / "gdi")
        documents = [root / arguments.document, root / arguments.circuits]
        check_documents(*documents)
        made_on = commit(root, leave_out=[*inside(root, documents), *STUDY_OUTPUTS])

        same = " (the same circuit as the drawn cell)" if drawings[FIRST].cell == drawings[DRAWN].cell else ""
        print(f"gdi: {study.cell} from {netlist}, first drawing from {first_netlist}{same}", flush=True)
        print(f"gdi: {len(points)} points at {len(conditions)} conditions, {study.samples} samples each, "
              f"{arguments.jobs} processes", flush=True)
        figures, runs = sweep(bench, points, conditions, arguments.jobs,
                              name=lambda point: describe(point, drawings), log=lambda line: print(line, flush=True))
        summaries = summaries_of(figures, points, conditions, study)
        areas = {point: gate_area(drawings[point.drawing].cell, point) for point in points}
        misses = {point: miss(point, summaries, study.rule) for point in swept}
        chosen = choose(swept, summaries, study.rule, areas)

        for point in points:
            line = ", ".join(f"{name} {summaries[(point, name)].ok}" for name in (c.name for c in conditions))
            energy = summaries[(point, study.rule.nominal)].nominal.mean_energy
            print(f"gdi: {describe(point, drawings)}: ok {line}, energy {energy * 1e15:.2f} fJ", flush=True)
        if chosen is None:
            print("gdi: no swept point can be chosen", flush=True)
        else:
            print(f"gdi: chosen {describe(chosen, drawings)}", flush=True)

        run = {
            "study": study,
            "drawings": drawings,
            "netlist": str(netlist),
            "first_netlist": str(first_netlist),
            "conditions": conditions,
            "points": points,
            "swept": swept,
            "forms": forms,
            "base": base,
            "groups": groups,
            "chosen": chosen,
            "misses": misses,
            "summaries": summaries,
            "areas": areas,
            "command": command,
            "commit": made_on,
            "workers": arguments.jobs,
            "runs": runs,
            "wall": time.monotonic() - start_wall,
            "cpu": cpu_seconds() - start_cpu,
        }
        work.mkdir(parents=True, exist_ok=True)
        (work / "gdi.json").write_text(json.dumps(record(run, figures), indent=1) + "\n")
        print(f"gdi: wrote {work / 'gdi.json'}", flush=True)
        write_documents(documents[0], study_section(run), documents[1], budget_section(run))
        print(f"gdi: wrote the study's section of {documents[0]} and the level budget of {documents[1]}", flush=True)
    except (SizingError, CharError, ProvenanceError) as error:
        print(f"gdi: {error}", file=sys.stderr, flush=True)
        return 1

    print(f"gdi: {runs} ngspice runs, wall {time.monotonic() - start_wall:.1f} s, "
          f"CPU {cpu_seconds() - start_cpu:.1f} s", flush=True)
    return 0 if chosen else 1


if __name__ == "__main__":
    # Run the imported module's main, so that gdi_report and the command share one copy of it
    from soundrows.sizing.gdi import main as imported_main

    sys.exit(imported_main())
