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

# Role of each device: kind, gate and the two channel nodes in either order
ROLES = {
    "pass": ("nfet", "a", {"bn", "gdi"}),
    "restorer_nfet": ("nfet", "gdi", {"x", "vgnd"}),
    "restorer_pfet": ("pfet", "gdi", {"x", "vpwr"}),
    "keeper": ("pfet", "x", {"gdi", "vpwr"}),
    "gdi_pfet": ("pfet", "a", {"gdi", "vpwr"}),
    "input_nfet": ("nfet", "b", {"bn", "vgnd"}),
    "input_pfet": ("pfet", "b", {"bn", "vpwr"}),
}
BODIES = {"nfet": {"vnb", "vgnd"}, "pfet": {"vpb", "vpwr"}}
ROLE_NAMES = {
    "pass": "pass nfet",
    "restorer_nfet": "restorer nfet",
    "restorer_pfet": "restorer pfet",
    "keeper": "keeper",
    "gdi_pfet": "GDI pfet",
    "input_nfet": "input nfet",
    "input_pfet": "input pfet",
}

# Roles that a study point resizes
SIZED = ("pass", "restorer_nfet", "restorer_pfet", "keeper")

# Outcomes of the keeper's restore other than a time
NEVER = "never"
HELD = "held"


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
    for role, (kind, gate, channel) in ROLES.items():
        if (device.kind == kind and device.gate.lower() == gate and nodes == channel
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
    """Width per finger and length of each resized role, in um"""

    pass_width: float
    pass_length: float
    restorer_nfet_width: float
    restorer_nfet_length: float
    restorer_pfet_width: float
    restorer_pfet_length: float
    keeper_width: float
    keeper_length: float

    def size(self, role):
        return getattr(self, f"{role}_width"), getattr(self, f"{role}_length")

    @property
    def name(self):
        parts = [f"{role}_{self.size(role)[0]:g}x{self.size(role)[1]:g}" for role in SIZED]
        return "_".join(parts).replace(".", "p")


FIELDS = [field.name for field in dataclasses.fields(Point)]


def drawn_point(cell, label):
    """The point that CELL is drawn at, or SizingError when a role's fingers differ"""
    values = {}
    for role in SIZED:
        sizes = {(d.width, d.length) for d in cell.devices(role)}
        if len(sizes) != 1:
            raise SizingError(f"{label}: the fingers of the {ROLE_NAMES[role]} differ in size "
                              f"({', '.join(f'{w:g}/{l:g}' for w, l in sorted(sizes))})")
        values[f"{role}_width"], values[f"{role}_length"] = sizes.pop()
    return Point(**values)


def describe(point, cell, drawn):
    """Short label of POINT by what differs from DRAWN"""
    parts = []
    for role in SIZED:
        if point.size(role) != drawn.size(role):
            fingers = len(cell.devices(role))
            width, length = point.size(role)
            parts.append(f"{ROLE_NAMES[role]} {f'{fingers} x ' if fingers > 1 else ''}{width:g}/{length:g}")
    return ", ".join(parts) or "drawn"


def sizes_text(cell, role, point):
    """Sizes of ROLE's devices in CELL, as drawn or at POINT, like 2 x 1.8/0.16"""
    devices = cell.devices(role)
    width, length = point.size(role) if point and role in SIZED else (devices[0].width, devices[0].length)
    return f"{f'{len(devices)} x ' if len(devices) > 1 else ''}{width:g}/{length:g}"


def points_of(groups, drawn):
    """The drawn point, then each group's points with the other groups at the drawn sizes

    Returns the points in sweep order and, for each, the names of the groups it belongs to.
    """
    points = [drawn]
    member = {drawn: [group for group, _ in groups]}
    for group, values in groups:
        keys = list(values)
        for combination in itertools.product(*(values[key] for key in keys)):
            point = replace(drawn, **dict(zip(keys, combination)))
            if point not in member:
                points.append(point)
                member[point] = []
            if group not in member[point]:
                member[point].append(group)
    return points, member


def gate_area(cell, point):
    """Total gate area of CELL at POINT, in um2"""
    total = 0.0
    for role, devices in cell.roles.items():
        for device in devices:
            width, length = point.size(role) if role in SIZED else (device.width, device.length)
            total += width * length
    return total


def variant(cell, point, source):
    """Netlist of CELL at POINT: the cell, the cell with its keeper off and its restorer alone"""
    role_of_device = {device.name: role for role, devices in cell.roles.items() for device in devices}

    def sized(device):
        role = role_of_device[device.name]
        if role not in SIZED:
            return device.sizes
        return resize_device(device.name, device.sizes, *point.size(role))

    def body(keeper_off=False):
        lines = []
        for item in cell.lines:
            if isinstance(item, Device):
                gate = "VPWR" if keeper_off and role_of_device[item.name] == "keeper" else None
                lines.append(item.line(sized(item), gate=gate))
            else:
                lines.append(item)
        return lines

    ports = " ".join(cell.ports)
    lines = [f"* {cell.name} at {point.name}, resized from {source}", f".subckt {cell.name} {ports}"]
    lines += body() + [f".ends {cell.name}", ""]

    # Tie the keeper's gate to VPWR so that gdi shows the level the pass nfet alone gives
    lines += [f".subckt {cell.name}_keeper_off {ports}"] + body(keeper_off=True)
    lines += [f".ends {cell.name}_keeper_off", ""]

    # Short the restorer's output to its input, so that an op settles at its switching point
    lines.append(f".subckt {cell.name}_restorer gdi VGND VNB VPB VPWR")
    for role in ("restorer_pfet", "restorer_nfet"):
        lines += [device.line(sized(device), rename={"x": "gdi"}) for device in cell.devices(role)]
    lines += [f".ends {cell.name}_restorer", ""]
    return "\n".join(lines)


# Settings

@dataclass(frozen=True)
class Study:
    cell: str
    netlist: str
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
    full_yield: tuple
    ranked: str
    margin_step: float
    groups: tuple

    @property
    def restore_index(self):
        """Index of the vector 10 that follows 11, whose step the keeper restores"""
        return next(k for k in range(1, len(self.vectors))
                    if self.vectors[k - 1] == "11" and self.vectors[k] == "10")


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

    cell = table("cell")
    fixture = table("fixture")
    transient = table("transient")
    mismatch = table("mismatch")
    conditions = table("conditions")
    choice = table("choice")

    vectors = names(fixture, "vectors")
    if any(v not in ("00", "01", "10", "11") for v in vectors):
        raise SizingError(f"{path}: each vector must be two of 0 and 1 (A then B)")
    cold = conditions.get("cold")
    if (not isinstance(cold, dict) or not isinstance(cold.get("corner"), str) or not isinstance(cold.get("name"), str)
            or not isinstance(cold.get("temp"), (int, float)) or isinstance(cold.get("temp"), bool)):
        raise SizingError(f"{path}: cold must give corner, name and temp")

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
            if key not in FIELDS:
                raise SizingError(f"{path}: group {name}: {key} is not a size the study sets")
            if (not isinstance(value, list) or not value
                    or any(not isinstance(v, (int, float)) or isinstance(v, bool) or v <= 0 for v in value)):
                raise SizingError(f"{path}: group {name}: {key} must be a list of positive numbers")
            values[key] = tuple(float(v) for v in value)
        if not values:
            raise SizingError(f"{path}: group {name} sweeps nothing")
        groups.append((name, values))

    study = Study(
        cell=text(cell, "name"),
        netlist=text(cell, "netlist"),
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
        full_yield=names(choice, "full_yield"),
        ranked=text(choice, "ranked"),
        margin_step=positive(choice, "margin_step_mv") * 1e-3,
        groups=tuple(groups),
    )
    if study.samples % study.copies:
        raise SizingError(f"{path}: samples must be a whole number of decks of {study.copies} copies")
    if study.sample_before >= study.vector_time or study.ramp >= study.vector_time:
        raise SizingError(f"{path}: the ramp and the sample point must lie inside a vector")
    if not any(study.vectors[k - 1:k + 1] == ("11", "10") for k in range(1, len(study.vectors))):
        raise SizingError(f"{path}: the vectors must hold the step from 11 to 10")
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
    if any(name not in names for name in (*study.full_yield, study.ranked)):
        raise SizingError(f"the choice names a condition outside {', '.join(names)}")
    return conditions


# Decks

@dataclass(frozen=True)
class Run:
    """One ngspice run: KIND is swing, keeper_off or switching"""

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
    """Decks of the study on resized copies of one cell, each run in its own folder"""

    def __init__(self, study, cell, source, models, driver_netlist, gmin, work):
        self.study = study
        self.cell = cell
        self.source = Path(source)
        self.models = models
        self.driver_netlist = Path(driver_netlist)
        self.gmin = gmin
        self.work = Path(work)
        try:
            ports = read_ports(self.driver_netlist, study.driver)
        except CharError as error:
            raise SizingError(str(error)) from None
        if [port.upper() for port in ports] != list(DRIVER_PORTS):
            raise SizingError(f"{self.driver_netlist}: {study.driver} has ports {' '.join(ports)}, "
                              f"not {' '.join(DRIVER_PORTS)}")
        self.driver_ports = ports

    def variant(self, point):
        path = self.work / "variants" / f"{point.name}.spice"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(variant(self.cell, point, self.source))
        return path

    def folder(self, run):
        return self.work / run.point.name / run.condition.name / f"{run.kind}_{run.seed}"

    def header(self, run, title):
        condition = run.condition
        lines = [f"* {self.cell.name} {title} at {run.point.name}, {condition.name}, seed {run.seed}"]
        try:
            lines += model_lines(self.models, run.section)
        except CharError as error:
            raise SizingError(f"{run.label}: {error}") from None
        lines += [
            f".include \"{(self.work / 'variants' / f'{run.point.name}.spice').resolve()}\"",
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

    def transient_deck(self, run):
        """Deck of RUN's copies through the vectors, each A and B from its own driver"""
        study = self.study
        vdd = run.condition.vdd
        period = study.vector_time
        keeper_off = run.kind == "keeper_off"
        restore = study.restore_index
        vectors = study.vectors[restore - 1:restore + 1] if keeper_off else study.vectors
        subckt = f"{self.cell.name}_keeper_off" if keeper_off else self.cell.name
        title = "with its keeper off" if keeper_off else "through every vector"

        lines = self.header(run, title)
        for pin, position in (("a", 0), ("b", 1)):
            levels = [int(vector[position]) for vector in vectors]
            lines.append(driver_source(f"v_{pin}", f"in_{pin}", levels, vdd, period, study.ramp))
        for c in range(run.copies):
            lines += [
                self.driver(f"xdrive_a{c}", "in_a", f"a{c}"),
                self.driver(f"xdrive_b{c}", "in_b", f"b{c}"),
                f"xcell{c} a{c} b{c} 0 0 vpwr vpwr x{c} {subckt}",
                f"c_load{c} x{c} 0 {number(study.load)}",
                self.driver(f"xload{c}", f"x{c}", f"y{c}"),
            ]

        stop = len(vectors) * period
        lines += ["", ".control", "set num_threads=1",
                  f"tran {number(study.first_step)} {number(stop)} 0 {number(study.max_step)}"]
        if keeper_off:
            # Read gdi 2 ns after the 11 to 10 edge, where the next edge would start
            for c in range(run.copies):
                lines += [f"meas tran degraded_{c} find v(xcell{c}.gdi) at={number(stop)}",
                          f"echo \"{MARK} degraded {c} $&degraded_{c}\""]
        else:
            lines += self.swing_measures(run, vectors, vdd)
        lines += [f"echo \"{DONE}\"", "quit", ".endc", ".end", ""]
        return "\n".join(lines)

    def swing_measures(self, run, vectors, vdd):
        study = self.study
        period = study.vector_time
        edge = study.restore_index * period
        target = number(vdd * study.restore_pct / 100)
        lines = []
        for c in range(run.copies):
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

    def switching_deck(self, run):
        """Deck of RUN's copies of the restorer alone, input tied to output"""
        lines = self.header(run, "restorer alone")
        for c in range(run.copies):
            lines.append(f"xrestorer{c} r{c} 0 0 vpwr vpwr {self.cell.name}_restorer")
        lines += ["", ".control", "set num_threads=1", "op"]
        for c in range(run.copies):
            lines += [f"let switch_{c} = v(r{c})", f"echo \"{MARK} switch {c} $&switch_{c}\""]
        lines += [f"echo \"{DONE}\"", "quit", ".endc", ".end", ""]
        return "\n".join(lines)

    def deck(self, run):
        return self.switching_deck(run) if run.kind == "switching" else self.transient_deck(run)

    def run(self, run):
        """Figures of RUN: samples, degraded levels or switching points, one per copy"""
        text = run_deck(self.deck(run), self.folder(run), "deck", run.label)
        if run.kind == "swing":
            return read_swing(text, run.copies, len(self.study.vectors), run.label)
        return read_levels(text, run.copies, "degraded" if run.kind == "keeper_off" else "switch", run.label)


# Output

@dataclass(frozen=True)
class Sample:
    """Levels of X and gdi at the end of each vector (V), and the keeper's restore time (s)"""

    x: tuple
    gdi: tuple
    restore: object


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
    found = marked_values(text, copies, {"x": vectors, "gdi": vectors, "restore": 1}, label)
    samples = []
    for c in range(copies):
        word = found[("restore", c)][0]
        restore = word if word in (NEVER, HELD) else value(word, label)
        samples.append(Sample(x=tuple(value(w, label) for w in found[("x", c)]),
                              gdi=tuple(value(w, label) for w in found[("gdi", c)]), restore=restore))
    return samples


def read_levels(text, copies, kind, label):
    """One level a copy, in volts, from a keeper-off or switching deck's output"""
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
class Summary:
    """Figures of one point at one condition"""

    samples: int
    ok: int
    worst_high: float
    worst_low: float
    worst_restore: object
    degraded: Spread
    switching: Spread
    median_restore: object
    not_restored: int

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


def summarise(samples, degraded, switching, study, vdd):
    judged = [judge(sample.x, study.vectors, vdd, study.high_pct, study.low_pct) for sample in samples]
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
    )


def margin_steps(summary, step):
    """Worst margin rounded to a whole number of STEPs"""
    return math.floor(summary.margin_worst / step + 0.5)


def output_drive(point):
    """W/L of the restorer pfet, which alone pulls X up"""
    width, length = point.restorer_pfet_width, point.restorer_pfet_length
    return round(width / length, 6)


def choose(points, summaries, full_yield, ranked, areas, step, drive=output_drive):
    """The best point, or None when no point passes all samples at each FULL_YIELD condition

    Among those, the most samples that pass at RANKED wins, then the largest worst margin
    there on a grid of STEP volts, then the strongest pull-up of X, then the least gate area.
    A tie keeps the earlier point.
    """
    best, best_key = None, None
    for point in points:
        if any(summaries[(point, name)].ok < summaries[(point, name)].samples for name in full_yield):
            continue
        summary = summaries[(point, ranked)]
        key = (summary.ok, margin_steps(summary, step), drive(point), -areas[point])
        if best is None or key > best_key:
            best, best_key = point, key
    return best


# Sweep

def runs_of(study, point, condition):
    section = f"{condition.process}_mm"
    decks = study.samples // study.copies
    runs = [Run(point, condition, kind, study.seed + k, study.copies, section)
            for kind in ("swing", "keeper_off") for k in range(decks)]
    runs.append(Run(point, condition, "switching", study.seed, study.samples, section))
    return runs


def sweep(bench, points, conditions, jobs, name=lambda point: point.name, log=print):
    """{(point, condition name): (samples, degraded, switching)} and the number of ngspice runs"""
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
        samples, degraded, switching = figures.setdefault((run.point, run.condition.name), ([], [], []))
        {"swing": samples, "keeper_off": degraded, "switching": switching}[run.kind].extend(results[index])
    return figures, len(runs)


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


def record(run, figures):
    """Every figure of RUN, for JSON"""
    study = run["study"]
    points = []
    for point in run["points"]:
        entry = {**dataclasses.asdict(point), "name": point.name, "groups": run["groups"][point],
                 "gate_area_um2": run["areas"][point], "conditions": {}}
        for condition in run["conditions"]:
            summary = run["summaries"][(point, condition.name)]
            samples, degraded, switching = figures[(point, condition.name)]
            judged = [judge(sample.x, study.vectors, condition.vdd, study.high_pct, study.low_pct)
                      for sample in samples]
            entry["conditions"][condition.name] = {
                "ok": summary.ok,
                "samples": summary.samples,
                "worst_high_pct": summary.worst_high,
                "worst_low_pct": summary.worst_low,
                "worst_restore_s": summary.worst_restore,
                "degraded_V": dataclasses.asdict(summary.degraded),
                "switching_V": dataclasses.asdict(summary.switching),
                "margin_mean_V": summary.margin_mean,
                "margin_worst_V": summary.margin_worst,
                "margin_sigmas": summary.margin_sigmas,
                "sample_ok": [ok for ok, _, _ in judged],
                "sample_high_pct": [high for _, high, _ in judged],
                "sample_low_pct": [low for _, _, low in judged],
                "sample_x_V": [list(sample.x) for sample in samples],
                "sample_gdi_V": [list(sample.gdi) for sample in samples],
                "sample_restore_s": [sample.restore for sample in samples],
                "sample_degraded_V": degraded,
                "sample_switching_V": switching,
            }
        points.append(entry)
    chosen = run["chosen"]
    return {
        "cell": study.cell,
        "netlist": run["netlist"],
        "command": run["command"],
        "commit": run["commit"],
        "wall_s": run["wall"],
        "cpu_s": run["cpu"],
        "ngspice_runs": run["runs"],
        "vectors": list(study.vectors),
        "conditions": [dataclasses.asdict(condition) for condition in run["conditions"]],
        "drawn": run["drawn"].name,
        "chosen": chosen.name if chosen else None,
        "chosen_is_drawn": chosen == run["drawn"],
        "points": points,
    }


def main(argv=None):
    from soundrows.sizing.gdi_report import budget_section, check_documents, study_section, write_documents

    parser = argparse.ArgumentParser(prog=COMMAND, description="Sweep the pass devices, restorer and keeper "
                                     "of sr16_and2_1 against its level budget and mismatch yield.")
    parser.add_argument("--root", default=".", help="project root (default: .)")
    parser.add_argument("--study", default="benches/and2_study.toml")
    parser.add_argument("--netlist", help="netlist of the cell (default: the study's, the extracted one)")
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
        netlist = root / (arguments.netlist or study.netlist)
        try:
            text = netlist.read_text()
        except OSError as error:
            raise SizingError(f"{netlist}: can't read: {error.strerror}") from None
        cell = read_cell(text, study.cell, str(netlist))
        drawn = drawn_point(cell, str(netlist))
        conditions = conditions_of(study, root / arguments.limits)
        gmin = read_settings(root / arguments.settings).gmin
        points, groups = points_of(study.groups, drawn)
        work = root / arguments.work
        bench = Bench(study, cell, netlist, models, root / study.driver_netlist, gmin, work / "gdi")
        documents = [root / arguments.document, root / arguments.circuits]
        check_documents(*documents)
        made_on = commit(root, leave_out=[*inside(root, documents), *STUDY_OUTPUTS])

        print(f"gdi: {study.cell} from {netlist}, {len(points)} points at {len(conditions)} conditions, "
              f"{study.samples} samples each, {arguments.jobs} processes", flush=True)
        figures, runs = sweep(bench, points, conditions, arguments.jobs,
                              name=lambda point: describe(point, cell, drawn), log=lambda line: print(line, flush=True))
        summaries = {(point, condition.name): summarise(*figures[(point, condition.name)], study, condition.vdd)
                     for point in points for condition in conditions}
        areas = {point: gate_area(cell, point) for point in points}
        chosen = choose(points, summaries, study.full_yield, study.ranked, areas, study.margin_step)

        for point in points:
            line = ", ".join(f"{name} {summaries[(point, name)].ok}" for name in (c.name for c in conditions))
            print(f"gdi: {describe(point, cell, drawn)}: ok {line}", flush=True)
        if chosen is None:
            print("gdi: no point passes every sample at " + " and ".join(study.full_yield), flush=True)
        elif chosen == drawn:
            print("gdi: the chosen point is the drawn point", flush=True)
        else:
            print(f"gdi: the chosen point ({describe(chosen, cell, drawn)}) differs from the drawn point", flush=True)

        run = {
            "study": study,
            "cell": cell,
            "netlist": str(arguments.netlist or study.netlist),
            "conditions": conditions,
            "points": points,
            "groups": groups,
            "drawn": drawn,
            "chosen": chosen,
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
