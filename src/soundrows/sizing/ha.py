"""Pass-device study of sr16_ha_1"""

import argparse
import dataclasses
import itertools
import json
import math
import shlex
import statistics
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from soundrows.char import CharError
from soundrows.char.__main__ import cpu_seconds
from soundrows.char.deck import DONE, MARK, kit_model_library, model_lines, node, number
from soundrows.char.plan import read_ports, read_settings
from soundrows.char.run import cores
from soundrows.provenance import ProvenanceError, commit
from soundrows.sizing import STUDY_OUTPUTS, SizingError, read_study_file
from soundrows.sizing.devices import run_deck
from soundrows.sizing.gdi import (
    DRIVER_PORTS,
    HELD,
    NEVER,
    UNSWITCHED,
    Device,
    conditions_of,
    driver_source,
    inside,
    logical_lines,
    marked_values,
    median_restore,
    read_device,
    size_text,
    slowest,
    spread,
    steps,
    value,
)
from soundrows.sizing.length import SIZE, resize_device

COMMAND = "python -m soundrows.sizing.ha"
PORTS = ("A", "B", "VGND", "VNB", "VPB", "VPWR", "COUT", "SUM")
OUTPUTS = ("cout", "sum")
NODES = ("gc", "xn")

# Each device the cell must hold: its role, kind, gate and the two channel nodes in either order
SHAPES = {
    "MPA": ("input_a_pfet", "pfet", "a", {"an", "vpwr"}),
    "MNA": ("input_a_nfet", "nfet", "a", {"an", "vgnd"}),
    "MPB": ("input_b_pfet", "pfet", "b", {"bn", "vpwr"}),
    "MNB": ("input_b_nfet", "nfet", "b", {"bn", "vgnd"}),
    "MPD": ("b_driver_pfet", "pfet", "bn", {"bb", "vpwr"}),
    "MND": ("b_driver_nfet", "nfet", "bn", {"bb", "vgnd"}),
    "MPG": ("gdi_pfet", "pfet", "a", {"gc", "vpwr"}),
    "MNG": ("pass", "nfet", "a", {"bn", "gc"}),
    "MPK": ("restoring", "pfet", "b", {"gc", "vpwr"}),
    "MPC": ("carry_pfet", "pfet", "gc", {"cout", "vpwr"}),
    "MNC": ("carry_nfet", "nfet", "gc", {"cout", "vgnd"}),
    "MN1": ("tg_nfet", "nfet", "a", {"xn", "bb"}),
    "MP1": ("tg_pfet", "pfet", "an", {"xn", "bb"}),
    "MN2": ("tg_nfet", "nfet", "an", {"xn", "bn"}),
    "MP2": ("tg_pfet", "pfet", "a", {"xn", "bn"}),
    "MPS": ("sum_pfet", "pfet", "xn", {"sum", "vpwr"}),
    "MNS": ("sum_nfet", "nfet", "xn", {"sum", "vgnd"}),
}
BODIES = {"nfet": {"vnb", "vgnd"}, "pfet": {"vpb", "vpwr"}}

# Roles in the order of a point's sizes, each named as the documents name it
ROLE_NAMES = {
    "input_a_pfet": "MPA",
    "input_a_nfet": "MNA",
    "input_b_pfet": "MPB",
    "input_b_nfet": "MNB",
    "b_driver_pfet": "MPD",
    "b_driver_nfet": "MND",
    "gdi_pfet": "MPG",
    "pass": "MNG",
    "restoring": "MPK",
    "carry_pfet": "MPC",
    "carry_nfet": "MNC",
    "tg_nfet": "TG nfets",
    "tg_pfet": "TG pfets",
    "sum_pfet": "MPS",
    "sum_nfet": "MNS",
}
ROLES = tuple(ROLE_NAMES)
SHAPE_COUNT = {role: sum(1 for shape in SHAPES.values() if shape[0] == role) for role in ROLES}
SIZE_FIELDS = [f"{role}_{what}" for role in ROLES for what in ("width", "length")]

# The restorer of each node: its roles and the output it drives
RESTORERS = {"gc": ("carry_pfet", "carry_nfet", "cout"), "xn": ("sum_pfet", "sum_nfet", "sum")}


def level(signal, vector):
    """Logic level of SIGNAL at the input vector AB"""
    carry = vector == "11"
    total = vector in ("01", "10")
    return {"cout": carry, "sum": total, "gc": not carry, "xn": not total}[signal]


@dataclass(frozen=True)
class Step:
    """Step from vector BEFORE to AFTER on one input pin, seen at SIGNAL"""

    signal: str
    before: str
    after: str

    @property
    def pin(self):
        return next(pin for pin, old, new in zip("ab", self.before, self.after) if old != new)

    @property
    def pin_rises(self):
        return self.after["ab".index(self.pin)] == "1"

    @property
    def rises(self):
        return level(self.signal, self.after)

    @property
    def key(self):
        return f"{self.signal}_{self.pin}_{'rise' if self.pin_rises else 'fall'}_{self.before}_{self.after}"

    @property
    def name(self):
        return f"{self.pin.upper()} {'rise' if self.pin_rises else 'fall'} (AB {self.before} to {self.after})"


# COUT's arcs have the other input high and SUM's the other input low, so each pin rises and
# falls once for each output
ARCS = (
    Step("cout", "01", "11"), Step("cout", "11", "01"), Step("cout", "10", "11"), Step("cout", "11", "10"),
    Step("sum", "00", "10"), Step("sum", "10", "00"), Step("sum", "00", "01"), Step("sum", "01", "00"),
)

# Every one-input step that moves gc or xn
SINGLE_STEPS = (("01", "11"), ("11", "01"), ("10", "11"), ("11", "10"),
                ("00", "10"), ("10", "00"), ("00", "01"), ("01", "00"))
RESTORES = tuple(Step(signal, before, after) for signal in NODES for before, after in SINGLE_STEPS
                 if level(signal, before) != level(signal, after))

# The step at which gc is left to the pass nfet and MPK
DEGRADED_STEP = ("11", "10")


def arc_label(arc):
    return f"{arc.signal.upper()} {arc.pin.upper()} {'rise' if arc.pin_rises else 'fall'}"


def transitions(vectors):
    """Output transitions of COUT and SUM over the steps of VECTORS"""
    return sum(level(output, before) != level(output, after)
               for before, after in zip(vectors, vectors[1:]) for output in OUTPUTS)


# Netlist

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


def shape_of(device):
    """Name of the SHAPES entry that DEVICE fits, or None"""
    nodes = {device.drain.lower(), device.source.lower()}
    for name, (_, kind, gate, channel) in SHAPES.items():
        if (device.kind == kind and device.gate.lower() == gate and nodes == channel
                and device.body.lower() in BODIES[kind]):
            return name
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
    found = set()
    for line in lines[start + 1:end]:
        first = line[:1].lower()
        if not line.strip() or first == "*":
            kept.append(line)
        elif first == "x":
            device = read_device(line, label)
            shape = shape_of(device)
            if shape is None:
                raise SizingError(f"{label}: {device.name} ({device.kind}, gate {device.gate}, between "
                                  f"{device.drain} and {device.source}, body {device.body}) fits no role")
            found.add(shape)
            roles[SHAPES[shape][0]].append(device)
            kept.append(device)
        elif first in ("c", "r"):
            kept.append(line)
        else:
            raise SizingError(f"{label}: {line.split()[0]} is not a device the study knows")

    missing = [f"{shape} ({SHAPES[shape][1]}, gate {SHAPES[shape][2]}, between "
               f"{' and '.join(sorted(SHAPES[shape][3]))})" for shape in SHAPES if shape not in found]
    if missing:
        raise SizingError(f"{label}: {name} has no {', '.join(missing)}")
    return Cell(name, ports, kept, roles)


# Study points

@dataclass(frozen=True)
class Point:
    """Width per finger and length (um) of each role, in the order of ROLES"""

    sizes: tuple

    def size(self, role):
        return self.sizes[ROLES.index(role)]

    def resized(self, changes):
        """This point with CHANGES ({role_width or role_length: um}) applied"""
        sizes = [list(size) for size in self.sizes]
        for key, number_um in changes.items():
            role, what = key.rsplit("_", 1)
            sizes[ROLES.index(role)][("width", "length").index(what)] = number_um
        return Point(tuple(tuple(size) for size in sizes))


@dataclass
class Drawing:
    """A netlist of the cell, read into roles, and the point it is drawn at"""

    cell: Cell
    source: Path
    point: Point


def drawn_point(cell, label):
    """The point that CELL is drawn at, or SizingError when a role's fingers differ"""
    sizes = []
    for role in ROLES:
        found = {(d.width, d.length) for d in cell.devices(role)}
        if len(found) != 1:
            raise SizingError(f"{label}: the fingers of {ROLE_NAMES[role]} differ in size "
                              f"({', '.join(f'{w:g}/{l:g}' for w, l in sorted(found))})")
        sizes.append(found.pop())
    return Point(tuple(sizes))


def changes_of(point, drawn):
    return [role for role in ROLES if point.size(role) != drawn.size(role)]


def slug(point, drawn):
    """Folder name of POINT, by what differs from DRAWN"""
    parts = [f"{role}_{point.size(role)[0]:g}x{point.size(role)[1]:g}" for role in changes_of(point, drawn)]
    return "_".join(parts).replace(".", "p") or "drawn"


def sizes_text(cell, role, point):
    """Sizes of ROLE's devices in CELL at POINT, like 2 x 0.5/0.18 for two fingers of each device"""
    return size_text(len(cell.devices(role)) // SHAPE_COUNT[role], *point.size(role))


def describe(point, drawing):
    """Short label of POINT by what differs from the point DRAWING is drawn at"""
    parts = [f"{ROLE_NAMES[role]} {sizes_text(drawing.cell, role, point)}" for role in changes_of(point, drawing.point)]
    return ", ".join(parts) or "drawn"


def points_of(groups, base):
    """BASE, then each group's points with the other groups at BASE's sizes

    Returns the points in sweep order and, for each, the names of the groups it belongs to.
    """
    points = [base]
    member = {base: [group for group, _ in groups]}
    for group, values in groups:
        keys = list(values)
        for combination in itertools.product(*(values[key] for key in keys)):
            point = base.resized(dict(zip(keys, combination)))
            if point not in member:
                points.append(point)
                member[point] = []
            if group not in member[point]:
                member[point].append(group)
    return points, member


def gate_area(cell, point):
    """Total gate area of CELL at POINT, in um2"""
    return sum(point.size(role)[0] * point.size(role)[1] for role, devices in cell.roles.items() for _ in devices)


def sized(device, size):
    """Size parameters of DEVICE at SIZE (width, length), its own text where they are the same

    A schematic netlist gives no drain and source areas, so only w and l change there.
    """
    if size == (device.width, device.length):
        return device.sizes
    keys = {key.lower() for key, _ in SIZE.findall(device.sizes)}
    if keys != {"w", "l"}:
        return resize_device(device.name, device.sizes, *size)
    new = {"w": size[0], "l": size[1]}
    return SIZE.sub(lambda found: f"{found.group(1)}={new[found.group(1).lower()]:.6g}", device.sizes)


def subcircuit(cell, point, name, restoring_off=False):
    """Lines of CELL at POINT as the subcircuit NAME, with MPK's gate on VPWR if RESTORING_OFF"""
    role_of_device = {device.name: role for role, devices in cell.roles.items() for device in devices}
    lines = [f".subckt {name} {' '.join(cell.ports)}"]
    for item in cell.lines:
        if not isinstance(item, Device):
            lines.append(item)
            continue
        role = role_of_device[item.name]
        gate = cell.port("vpwr") if restoring_off and role == "restoring" else None
        lines.append(item.line(sized(item, point.size(role)), gate=gate))
    return lines + [f".ends {name}", ""]


def variant(cell, point, source):
    """Netlist of CELL at POINT: the cell, the cell with MPK off and each restorer alone"""
    lines = [f"* {cell.name} resized from {source}"]
    lines += subcircuit(cell, point, cell.name)

    # Tie MPK's gate to VPWR so that gc shows the level the pass nfet alone gives
    lines += subcircuit(cell, point, f"{cell.name}_restoring_off", restoring_off=True)

    # Short each restorer's output to its input, so that an op settles at its switching point
    for signal, (pfet, nfet, output) in RESTORERS.items():
        lines.append(f".subckt {cell.name}_{output}_restorer r VGND VNB VPB VPWR")
        for role in (pfet, nfet):
            lines += [device.line(sized(device, point.size(role)), rename={signal: "r", output: "r"})
                      for device in cell.devices(role)]
        lines += [f".ends {cell.name}_{output}_restorer", ""]
    return "\n".join(lines)


# Settings

@dataclass(frozen=True)
class Rule:
    """How the study chooses among the swept points"""

    full_yield: tuple
    nominal: str
    delay_bound: float
    energy_step: float
    spread: str
    sigma_step: float
    pass_roles: tuple
    min_width: float
    min_length: float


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
    restore_high_pct: float
    restore_low_pct: float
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
    rule: Rule
    groups: tuple

    def step_index(self, before, after):
        return next(k for k in range(1, len(self.vectors))
                    if self.vectors[k - 1] == before and self.vectors[k] == after)

    @property
    def degraded_index(self):
        return self.step_index(*DEGRADED_STEP)

    @property
    def transitions(self):
        return transitions(self.vectors)


def read_study(path):
    path = Path(path)
    data, table = read_study_file(path)

    def positive(section, key, kind=(int, float)):
        found = section.get(key)
        if not isinstance(found, kind) or isinstance(found, bool) or found <= 0:
            raise SizingError(f"{path}: {key} must be a positive number")
        return found

    def text(section, key):
        found = section.get(key)
        if not isinstance(found, str) or not found:
            raise SizingError(f"{path}: {key} must be a string")
        return found

    def names(section, key):
        found = section.get(key)
        if not isinstance(found, list) or not found or any(not isinstance(v, str) or not v for v in found):
            raise SizingError(f"{path}: {key} must be a list of names")
        return tuple(found)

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

    pass_roles = names(choice, "pass_roles")
    unknown = [role for role in pass_roles if role not in ROLES]
    if unknown:
        raise SizingError(f"{path}: pass_roles names {', '.join(unknown)}, not roles of the cell")
    rule = Rule(
        full_yield=names(choice, "full_yield"),
        nominal=text(choice, "nominal"),
        delay_bound=positive(choice, "delay_bound_pct") / 100,
        energy_step=positive(choice, "energy_step_fj") * 1e-15,
        spread=text(choice, "spread"),
        sigma_step=positive(choice, "sigma_step_ps") * 1e-12,
        pass_roles=pass_roles,
        min_width=positive(choice, "min_width"),
        min_length=positive(choice, "min_length"),
    )

    groups = []
    entries = data.get("group")
    if not isinstance(entries, list) or not entries:
        raise SizingError(f"{path}: no [[group]]")
    for entry in entries:
        name = text(entry, "name")
        values = {}
        for key, found in entry.items():
            if key == "name":
                continue
            if key not in SIZE_FIELDS:
                raise SizingError(f"{path}: group {name}: {key} is not a size the study sets")
            if (not isinstance(found, list) or not found
                    or any(not isinstance(v, (int, float)) or isinstance(v, bool) or v <= 0 for v in found)):
                raise SizingError(f"{path}: group {name}: {key} must be a list of positive numbers")
            values[key] = tuple(float(v) for v in found)
        if not values:
            raise SizingError(f"{path}: group {name} sweeps nothing")
        for role in rule.pass_roles:
            for what, least in (("width", rule.min_width), ("length", rule.min_length)):
                if any(v <= least for v in values.get(f"{role}_{what}", ())):
                    raise SizingError(f"{path}: group {name}: every {role}_{what} must lie above {least:g}")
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
        restore_high_pct=positive(fixture, "restore_high_pct"),
        restore_low_pct=positive(fixture, "restore_low_pct"),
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
        rule=rule,
        groups=tuple(groups),
    )
    if study.samples % study.copies:
        raise SizingError(f"{path}: samples must be a whole number of decks of {study.copies} copies")
    if study.sample_before >= study.vector_time or study.ramp >= study.vector_time:
        raise SizingError(f"{path}: the ramp and the sample point must lie inside a vector")
    present = set(zip(vectors, vectors[1:]))
    needed = dict.fromkeys([DEGRADED_STEP] + [(step.before, step.after) for step in ARCS + RESTORES])
    missing = [f"{before} to {after}" for before, after in needed if (before, after) not in present]
    if missing:
        raise SizingError(f"{path}: the vectors must hold the step from {', '.join(missing)}, "
                          "so that each delay and restore has its step")
    return study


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


class Bench:
    """Decks of the study on resized copies of the drawn cell, each run in its own folder

    The nominal deck also holds the cell as drawn, so that each point's delays are set against
    the drawn cell's in the same deck.
    """

    def __init__(self, study, drawing, models, driver_netlist, gmin, work):
        self.study = study
        self.drawing = drawing
        self.models = models
        self.driver_netlist = Path(driver_netlist)
        self.gmin = gmin
        self.work = Path(work)
        self.name = drawing.cell.name
        try:
            ports = read_ports(self.driver_netlist, study.driver)
        except CharError as error:
            raise SizingError(str(error)) from None
        if [port.upper() for port in ports] != list(DRIVER_PORTS):
            raise SizingError(f"{self.driver_netlist}: {study.driver} has ports {' '.join(ports)}, "
                              f"not {' '.join(DRIVER_PORTS)}")
        self.driver_ports = ports

    def slug(self, point):
        return slug(point, self.drawing.point)

    def label(self, run):
        return f"{self.slug(run.point)}/{run.condition.name}/{run.kind}_{run.seed}"

    @property
    def reference_path(self):
        return self.work / "variants" / "reference.spice"

    @property
    def reference_name(self):
        return f"{self.name}_reference"

    def variant(self, point):
        path = self.work / "variants" / f"{self.slug(point)}.spice"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(variant(self.drawing.cell, point, self.drawing.source))
        return path

    def write_reference(self):
        drawing = self.drawing
        lines = [f"* {self.name} as drawn in {drawing.source}, renamed for the nominal decks"]
        lines += subcircuit(drawing.cell, drawing.point, self.reference_name)
        self.reference_path.parent.mkdir(parents=True, exist_ok=True)
        self.reference_path.write_text("\n".join(lines))

    def folder(self, run):
        return self.work / self.slug(run.point) / run.condition.name / f"{run.kind}_{run.seed}"

    def header(self, run, title):
        condition = run.condition
        lines = [f"* {self.name} {title} at {self.slug(run.point)}, {condition.name}, seed {run.seed}"]
        try:
            lines += model_lines(self.models, run.section)
        except CharError as error:
            raise SizingError(f"{self.label(run)}: {error}") from None
        lines.append(f".include \"{(self.work / 'variants' / f'{self.slug(run.point)}.spice').resolve()}\"")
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

    def instance(self, c, name):
        nodes = {"A": f"a{c}", "B": f"b{c}", "VGND": "0", "VNB": "0", "VPB": f"vcell{c}", "VPWR": f"vcell{c}",
                 "COUT": f"cout{c}", "SUM": f"sum{c}"}
        return f"xcell{c} {' '.join(nodes[port.upper()] for port in self.drawing.cell.ports)} {name}"

    def transient_deck(self, run):
        """Deck of RUN's copies through the vectors, each A and B from its own driver

        Each copy has a VPWR source of its own, apart from the drivers and the loads, so that its
        energy is the charge that this source gives.
        """
        study = self.study
        vdd = run.condition.vdd
        period = study.vector_time
        restoring_off = run.kind == "restoring_off"
        degraded = study.degraded_index
        vectors = study.vectors[degraded - 1:degraded + 1] if restoring_off else study.vectors
        titles = {"restoring_off": "with MPK off", "nominal": "and the cell as drawn"}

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
                self.instance(c, name),
            ]
            for output in OUTPUTS:
                lines += [f"c_{output}{c} {output}{c} 0 {number(study.load)}",
                          self.driver(f"xload_{output}{c}", f"{output}{c}", f"y{output}{c}")]

        stop = len(vectors) * period
        lines += ["", ".control", "set num_threads=1",
                  f"tran {number(study.first_step)} {number(stop)} 0 {number(study.max_step)}"]
        if restoring_off:
            # Read gc a whole vector after the 11 to 10 edge, where the next edge would start
            for c in range(len(subcircuits)):
                lines += [f"meas tran degraded_{c} find v(xcell{c}.gc) at={number(stop)}",
                          f"echo \"{MARK} degraded {c} $&degraded_{c}\""]
        else:
            for c in range(len(subcircuits)):
                lines += self.level_measures(c, vectors)
                lines += [line for step in RESTORES for line in self.restore_measures(c, step, vdd)]
                lines += [line for i, arc in enumerate(ARCS) for line in self.arc_measures(c, i, arc, vdd)]
                lines += self.energy_measures(c, vectors, vdd)
        lines += [f"echo \"{DONE}\"", "quit", ".endc", ".end", ""]
        return "\n".join(lines)

    def level_measures(self, c, vectors):
        study = self.study
        probes = {"cout": f"v(cout{c})", "sum": f"v(sum{c})", "gc": f"v(xcell{c}.gc)", "xn": f"v(xcell{c}.xn)"}
        lines = []
        for signal, probe in probes.items():
            for k in range(len(vectors)):
                at = number((k + 1) * study.vector_time - study.sample_before)
                lines.append(f"meas tran {signal}_{c}_{k} find {probe} at={at}")
            lines.append(f"echo \"{MARK} {signal} {c} " + " ".join(f"$&{signal}_{c}_{k}" for k in range(len(vectors)))
                         + "\"")
        return lines

    def restore_measures(self, c, step, vdd):
        """Time from the pin's 50% point to STEP's node at its restore level, or held or never"""
        study = self.study
        period = study.vector_time
        edge = study.step_index(step.before, step.after) * period
        target = number(vdd * (study.restore_high_pct if step.rises else study.restore_low_pct) / 100)
        probe = f"v(xcell{c}.{step.signal})"
        tag = f"{c}_{RESTORES.index(step)}"
        reached = ">=" if step.rises else "<="

        # Measure the time only when the node starts short of the target and reaches it within
        # the step, because a failed measure would end the run
        return [
            f"meas tran start_{tag} find {probe} at={number(edge)}",
            f"meas tran end_{tag} {'max' if step.rises else 'min'} {probe} from={number(edge)} "
            f"to={number(edge + period)}",
            f"if start_{tag} {reached} {target}",
            f"  echo \"{MARK} restore_{step.key} {c} {HELD}\"",
            "else",
            f"  if end_{tag} {reached} {target}",
            f"    meas tran restore_{tag} trig v({step.pin}{c}) val={number(vdd / 2)} "
            f"{'rise' if step.pin_rises else 'fall'}=1 td={number(edge)} "
            f"targ {probe} val={target} {'rise' if step.rises else 'fall'}=1 td={number(edge)}",
            f"    echo \"{MARK} restore_{step.key} {c} $&restore_{tag}\"",
            "  else",
            f"    echo \"{MARK} restore_{step.key} {c} {NEVER}\"",
            "  end",
            "end",
        ]

    def arc_measures(self, c, i, arc, vdd):
        """Delay of copy C at ARC, within the arc's vector"""
        period = self.study.vector_time
        edge = self.study.step_index(arc.before, arc.after) * period
        start, end = number(edge), number(edge + period)
        half = number(vdd / 2)
        probe = f"v({arc.signal}{c})"
        tag = f"{c}_{i}"

        # Measure the delay only when the output starts on its old side of 50% and crosses it
        # within the vector, because a failed measure would end the run
        crossed = (f"from_{tag} < {half} & reach_{tag} >= {half}" if arc.rises
                   else f"from_{tag} > {half} & reach_{tag} <= {half}")
        return [
            f"meas tran from_{tag} find {probe} at={start}",
            f"meas tran reach_{tag} {'max' if arc.rises else 'min'} {probe} from={start} to={end}",
            f"if {crossed}",
            f"  meas tran delay_{tag} trig v({arc.pin}{c}) val={half} {'rise' if arc.pin_rises else 'fall'}=1 "
            f"td={start} targ {probe} val={half} {'rise' if arc.rises else 'fall'}=1 td={start}",
            f"  echo \"{MARK} delay_{arc.key} {c} $&delay_{tag}\"",
            "else",
            f"  echo \"{MARK} delay_{arc.key} {c} {UNSWITCHED}\"",
            "end",
        ]

    def energy_measures(self, c, vectors, vdd):
        """Energy that copy C draws from its own supply over each step"""
        period = self.study.vector_time
        lines = []
        for k in range(1, len(vectors)):
            lines += [f"meas tran charge_{c}_{k} integ i(v_cell{c}) from={number(k * period)} "
                      f"to={number((k + 1) * period)}",
                      f"let energy_{c}_{k} = -{number(vdd)} * charge_{c}_{k}"]
        lines.append(f"echo \"{MARK} energy {c} " + " ".join(f"$&energy_{c}_{k}" for k in range(1, len(vectors)))
                     + "\"")
        return lines

    def switching_deck(self, run):
        """Deck of RUN's copies of each restorer alone, input tied to output"""
        lines = self.header(run, "restorers alone")
        for c in range(run.copies):
            lines += [f"x{output}{c} {output}{c} 0 0 vpwr vpwr {self.name}_{output}_restorer" for output in OUTPUTS]
        lines += ["", ".control", "set num_threads=1", "op"]
        for c in range(run.copies):
            for output in OUTPUTS:
                lines += [f"let {output}_{c} = v({output}{c})", f"echo \"{MARK} {output} {c} $&{output}_{c}\""]
        lines += [f"echo \"{DONE}\"", "quit", ".endc", ".end", ""]
        return "\n".join(lines)

    def deck(self, run):
        return self.switching_deck(run) if run.kind == "switching" else self.transient_deck(run)

    def run(self, run):
        """Figures of RUN, one entry per copy: samples, degraded levels or switching points

        A nominal run gives the point's sample and then the drawn cell's.
        """
        label = self.label(run)
        text = run_deck(self.deck(run), self.folder(run), "deck", label)
        vectors = len(self.study.vectors)
        if run.kind == "swing":
            return read_swing(text, run.copies, vectors, label)
        if run.kind == "nominal":
            return read_swing(text, run.copies + 1, vectors, label)
        if run.kind == "restoring_off":
            return read_levels(text, run.copies, ("degraded",), label)
        return read_levels(text, run.copies, OUTPUTS, label)


# Output

@dataclass(frozen=True)
class Sample:
    """Levels at the end of each vector (V) of COUT, SUM, gc and xn, the restore time of each
    of RESTORES and the delay of each of ARCS (s), and the energy of each step (J)"""

    levels: dict
    restores: tuple
    delays: tuple
    energies: tuple

    @property
    def energy(self):
        return sum(self.energies)


def read_swing(text, copies, vectors, label):
    """Samples of a swing deck's output"""
    shapes = {signal: vectors for signal in OUTPUTS + NODES}
    shapes.update({f"restore_{step.key}": 1 for step in RESTORES})
    shapes.update({f"delay_{arc.key}": 1 for arc in ARCS})
    shapes["energy"] = vectors - 1
    found = marked_values(text, copies, shapes, label)
    samples = []
    for c in range(copies):
        restores = []
        for step in RESTORES:
            word = found[(f"restore_{step.key}", c)][0]
            restore = word if word in (NEVER, HELD) else value(word, label)
            if restore not in (NEVER, HELD) and restore <= 0:
                raise SizingError(f"{label}: {step.signal} restore at {step.name} of copy {c} is {word}, "
                                  "not after the input")
            restores.append(restore)
        delays = []
        for arc in ARCS:
            word = found[(f"delay_{arc.key}", c)][0]
            delay = word if word == UNSWITCHED else value(word, label)
            if delay != UNSWITCHED and delay <= 0:
                raise SizingError(f"{label}: {arc_label(arc)} delay of copy {c} is {word}, not after the input")
            delays.append(delay)
        levels = {signal: tuple(value(word, label) for word in found[(signal, c)]) for signal in OUTPUTS + NODES}
        samples.append(Sample(levels, tuple(restores), tuple(delays),
                              tuple(value(word, label) for word in found[("energy", c)])))
    return samples


def read_levels(text, copies, kinds, label):
    """One level a copy of each of KINDS, in volts: {kind: [level of each copy]}"""
    found = marked_values(text, copies, dict.fromkeys(kinds, 1), label)
    return {kind: [value(found[(kind, c)][0], label) for c in range(copies)] for kind in kinds}


# Figures

def judge(sample, vectors, vdd, high_pct, low_pct):
    """(ok, {output: (lowest high, highest low)}) of SAMPLE's outputs, levels in % of VDD"""
    extremes = {}
    for output in OUTPUTS:
        pairs = list(zip(sample.levels[output], vectors, strict=True))
        highs = [100 * v / vdd for v, vector in pairs if level(output, vector)]
        lows = [100 * v / vdd for v, vector in pairs if not level(output, vector)]
        if not highs or not lows:
            raise SizingError(f"the vectors must give {output.upper()} both high and low")
        extremes[output] = (min(highs), max(lows))
    ok = all(high >= high_pct and low <= low_pct for high, low in extremes.values())
    return ok, extremes


def node_extremes(sample, signal, vectors):
    """(lowest high, highest low) of an internal node over the vectors, in volts"""
    highs = [v for v, vector in zip(sample.levels[signal], vectors, strict=True) if level(signal, vector)]
    lows = [v for v, vector in zip(sample.levels[signal], vectors, strict=True) if not level(signal, vector)]
    return min(highs), max(lows)


@dataclass(frozen=True)
class Levels:
    mean: float
    sigma: float
    low: float
    high: float


def levels_of(values):
    if len(values) < 2:
        raise SizingError("a spread needs two or more samples")
    return Levels(statistics.fmean(values), statistics.stdev(values), min(values), max(values))


@dataclass(frozen=True)
class Margin:
    """Margin of a node's level past its restorer's switching point (V), in the mean, at the
    worst pair and as the mean over the root sum of squares of the two sigmas"""

    mean: float
    worst: float
    sigmas: object


def margin(above, below):
    """Margin of the levels ABOVE over the levels BELOW"""
    sigma = math.hypot(above.sigma, below.sigma)
    mean = above.mean - below.mean
    return Margin(mean, above.low - below.high, mean / sigma if sigma > 0 else None)


@dataclass(frozen=True)
class Restore:
    median: object
    worst: object
    never: int


def restore_of(values):
    return Restore(median_restore(values), slowest(values), sum(1 for v in values if v == NEVER))


@dataclass(frozen=True)
class Nominal:
    """Delays (s) and energy per output transition (J) without mismatch, the point's and the
    drawn cell's from the same deck"""

    delays: tuple
    energy: float
    reference_delays: tuple
    reference_energy: float

    def beyond(self, bound):
        """Arcs whose delay lies more than BOUND (a fraction) past the drawn cell's, or that did not switch"""
        return [arc for arc, delay, reference in zip(ARCS, self.delays, self.reference_delays, strict=True)
                if UNSWITCHED in (delay, reference) or delay > reference * (1 + bound)]


@dataclass(frozen=True)
class Summary:
    """Figures of one point at one condition

    WALK holds, for gc and xn, the worst level at the end of each vector over the samples (the
    lowest where the node is high, the highest where it is low). DELAYS holds a Spread of each
    arc's delay, or None for an arc that some sample did not switch.
    """

    samples: int
    ok: int
    outputs: dict
    walk: dict
    highs: dict
    lows: dict
    degraded: Levels
    switching: dict
    restores: tuple
    delays: tuple
    unswitched: int
    energy: Levels
    nominal: object = None

    @property
    def margins(self):
        """{(node, side): Margin} of gc and xn against their restorers' switching points"""
        carry, total = self.switching["cout"], self.switching["sum"]
        return {
            ("gc", "high"): margin(self.degraded, carry),
            ("gc", "low"): margin(carry, self.lows["gc"]),
            ("xn", "high"): margin(self.highs["xn"], total),
            ("xn", "low"): margin(total, self.lows["xn"]),
        }

    @property
    def slowest_arc(self):
        """Index of the arc with the longest mean delay, or None when an arc has no spread"""
        if any(delay is None for delay in self.delays):
            return None
        return max(range(len(ARCS)), key=lambda i: self.delays[i].mean)

    def restore(self, step):
        return self.restores[RESTORES.index(step)]


def summarise(samples, degraded, switching, study, vdd, nominal=None):
    vectors = study.vectors
    judged = [judge(sample, vectors, vdd, study.high_pct, study.low_pct) for sample in samples]
    outputs = {output: (min(extremes[output][0] for _, extremes in judged),
                        max(extremes[output][1] for _, extremes in judged)) for output in OUTPUTS}
    walk = {}
    for signal in NODES:
        walk[signal] = tuple((min if level(signal, vector) else max)(sample.levels[signal][k] for sample in samples)
                             for k, vector in enumerate(vectors))
    extremes = {signal: [node_extremes(sample, signal, vectors) for sample in samples] for signal in NODES}
    delays = []
    for i in range(len(ARCS)):
        found = [sample.delays[i] for sample in samples]
        delays.append(None if UNSWITCHED in found else spread(found, max))
    return Summary(
        samples=len(samples),
        ok=sum(1 for ok, _ in judged if ok),
        outputs=outputs,
        walk=walk,
        highs={signal: levels_of([high for high, _ in extremes[signal]]) for signal in NODES},
        lows={signal: levels_of([low for _, low in extremes[signal]]) for signal in NODES},
        degraded=levels_of(degraded),
        switching={output: levels_of(switching[output]) for output in OUTPUTS},
        restores=tuple(restore_of([sample.restores[i] for sample in samples]) for i in range(len(RESTORES))),
        delays=tuple(delays),
        unswitched=sum(1 for sample in samples if UNSWITCHED in sample.delays),
        energy=levels_of([sample.energy / study.transitions for sample in samples]),
        nominal=nominal,
    )


def nominal_of(samples, study):
    """Nominal figures from a nominal run's two samples, the point's and the drawn cell's"""
    point, reference = samples
    return Nominal(point.delays, point.energy / study.transitions, reference.delays,
                   reference.energy / study.transitions)


def miss(point, summaries, rule):
    """Why POINT can't be chosen under RULE, or None when it can"""
    for role in rule.pass_roles:
        width, length = point.size(role)
        if width <= rule.min_width or length <= rule.min_length:
            return (f"{ROLE_NAMES[role]} at {width:g}/{length:g}, not above "
                    f"{rule.min_width:g}/{rule.min_length:g}")
    for name in rule.full_yield:
        summary = summaries[(point, name)]
        if summary.ok < summary.samples:
            return f"{summary.samples - summary.ok} samples lose the swing at {name}"
    nominal = summaries[(point, rule.nominal)].nominal
    if nominal is None:
        raise SizingError(f"{rule.nominal} has no nominal figures")
    beyond = nominal.beyond(rule.delay_bound)
    if beyond:
        return (f"{', '.join(arc_label(arc) for arc in beyond)} more than {rule.delay_bound * 100:g}% "
                f"slower than drawn at {rule.nominal}")
    if summaries[(point, rule.spread)].slowest_arc is None:
        return f"a delay at {rule.spread} has no spread"
    return None


def ranking(point, summaries, rule, areas):
    """Energy steps, sigma steps of the slowest arc and gate area, least first"""
    nominal = summaries[(point, rule.nominal)].nominal
    cold = summaries[(point, rule.spread)]
    sigma = cold.delays[cold.slowest_arc].sigma
    return steps(nominal.energy, rule.energy_step), steps(sigma, rule.sigma_step), areas[point]


def choose(candidates, summaries, rule, areas):
    """The best of CANDIDATES, or None when none can be chosen

    A point can be chosen when its pass devices lie above the minimum, every sample keeps both
    outputs' swing at each full-yield condition and each nominal delay lies within the bound of
    the drawn cell's in the same deck. Among those, the least energy an output transition wins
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
    switching: dict = dataclasses.field(default_factory=lambda: {output: [] for output in OUTPUTS})
    nominal: list = dataclasses.field(default_factory=list)


def sweep(bench, points, conditions, jobs, log=print):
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
                log(f"ha: {describe(key[0], bench.drawing)} at {key[1]} done")
    except BaseException:
        pool.shutdown(wait=True, cancel_futures=True)
        raise
    pool.shutdown()

    figures = {}
    for index, run in enumerate(runs):
        entry = figures.setdefault((run.point, run.condition.name), Figures())
        found = results[index]
        if run.kind == "swing":
            entry.samples.extend(found)
        elif run.kind == "nominal":
            entry.nominal.extend(found)
        elif run.kind == "restoring_off":
            entry.degraded.extend(found["degraded"])
        else:
            for output in OUTPUTS:
                entry.switching[output].extend(found[output])
    return figures, len(runs)


def summaries_of(figures, points, conditions, study):
    summaries = {}
    for point in points:
        for condition in conditions:
            entry = figures[(point, condition.name)]
            nominal = nominal_of(entry.nominal, study) if condition.name == study.rule.nominal else None
            summaries[(point, condition.name)] = summarise(entry.samples, entry.degraded, entry.switching, study,
                                                           condition.vdd, nominal)
    return summaries


# Command

def read_drawing(path, study):
    try:
        text = path.read_text()
    except OSError as error:
        raise SizingError(f"{path}: can't read: {error.strerror}") from None
    cell = read_cell(text, study.cell, str(path))
    return Drawing(cell, path, drawn_point(cell, str(path)))


def record(run, figures):
    """Every figure of RUN, for JSON"""
    study = run["study"]
    drawing = run["drawing"]
    points = []
    for point in run["points"]:
        entry = {"name": slug(point, drawing.point), "label": describe(point, drawing),
                 "sizes_um": {role: list(point.size(role)) for role in ROLES},
                 "groups": run["groups"].get(point, []), "gate_area_um2": run["areas"][point],
                 "miss": run["misses"].get(point), "conditions": {}}
        for condition in run["conditions"]:
            summary = run["summaries"][(point, condition.name)]
            found = figures[(point, condition.name)]
            judged = [judge(sample, study.vectors, condition.vdd, study.high_pct, study.low_pct)
                      for sample in found.samples]
            entry["conditions"][condition.name] = {
                "ok": summary.ok,
                "samples": summary.samples,
                "outputs_pct": {output: {"lowest_high": high, "highest_low": low}
                                for output, (high, low) in summary.outputs.items()},
                "walk_worst_V": {signal: list(levels) for signal, levels in summary.walk.items()},
                "node_high_V": {signal: dataclasses.asdict(levels) for signal, levels in summary.highs.items()},
                "node_low_V": {signal: dataclasses.asdict(levels) for signal, levels in summary.lows.items()},
                "degraded_V": dataclasses.asdict(summary.degraded),
                "switching_V": {output: dataclasses.asdict(levels) for output, levels in summary.switching.items()},
                "margins_V": {f"{signal}_{side}": dataclasses.asdict(found_margin)
                              for (signal, side), found_margin in summary.margins.items()},
                "restore_s": {step.key: dataclasses.asdict(summary.restore(step)) for step in RESTORES},
                "delay_s": {arc.key: dataclasses.asdict(d) if d else None for arc, d in zip(ARCS, summary.delays)},
                "unswitched": summary.unswitched,
                "energy_per_transition_J": dataclasses.asdict(summary.energy),
                "sample_ok": [ok for ok, _ in judged],
                "sample_levels_V": {signal: [list(sample.levels[signal]) for sample in found.samples]
                                    for signal in OUTPUTS + NODES},
                "sample_restore_s": {step.key: [sample.restores[i] for sample in found.samples]
                                     for i, step in enumerate(RESTORES)},
                "sample_delay_s": {arc.key: [sample.delays[i] for sample in found.samples]
                                   for i, arc in enumerate(ARCS)},
                "sample_step_energy_J": [list(sample.energies) for sample in found.samples],
                "sample_degraded_V": found.degraded,
                "sample_switching_V": found.switching,
            }
            if summary.nominal:
                nominal = summary.nominal
                entry["conditions"][condition.name]["nominal"] = {
                    "delay_s": dict(zip((arc.key for arc in ARCS), nominal.delays)),
                    "reference_delay_s": dict(zip((arc.key for arc in ARCS), nominal.reference_delays)),
                    "energy_per_transition_J": nominal.energy,
                    "reference_energy_per_transition_J": nominal.reference_energy,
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
        "output_transitions": study.transitions,
        "arcs": [dataclasses.asdict(arc) | {"key": arc.key} for arc in ARCS],
        "restores": [dataclasses.asdict(step) | {"key": step.key} for step in RESTORES],
        "conditions": [dataclasses.asdict(condition) for condition in run["conditions"]],
        "rule": dataclasses.asdict(study.rule),
        "drawn": slug(drawing.point, drawing.point),
        "chosen": slug(chosen, drawing.point) if chosen else None,
        "chosen_is_drawn": chosen == drawing.point,
        "points": points,
    }


def main(argv=None):
    from soundrows.sizing.ha_report import budget_section, check_documents, study_section, write_documents

    parser = argparse.ArgumentParser(prog=COMMAND, description="Sweep the pass devices, restorers, restoring "
                                     "pfet and B buffer of sr16_ha_1 for the levels of gc and xn, swing, delay, "
                                     "energy and mismatch spread.")
    parser.add_argument("--root", default=".", help="project root (default: .)")
    parser.add_argument("--study", default="benches/ha_study.toml")
    parser.add_argument("--netlist", help="netlist of the cell (default: the study's, the extracted one)")
    parser.add_argument("--settings", default="tech/sr16_char.toml", help="file whose gmin to use")
    parser.add_argument("--limits", default="signoff/sr16.limits.toml", help="file whose [[corner]]s to use")
    parser.add_argument("--document", default="doc/sizing.md", help="document whose study section to write")
    parser.add_argument("--circuits", default="doc/circuits.md", help="document whose level budget to write")
    parser.add_argument("--work", default="build/sizing", help="folder of the ngspice runs and ha.json")
    parser.add_argument("--jobs", type=int, default=cores(), help="ngspice processes at once (default: usable cores)")
    arguments = parser.parse_args(argv)
    command = COMMAND + "".join(f" {shlex.quote(arg)}" for arg in (argv if argv is not None else sys.argv[1:]))

    root = Path(arguments.root)
    try:
        models = kit_model_library()
    except CharError as error:
        print(f"ha: {error}", file=sys.stderr)
        return 2

    start_wall = time.monotonic()
    start_cpu = cpu_seconds()
    try:
        study = read_study(root / arguments.study)
        netlist = arguments.netlist or study.netlist
        drawing = read_drawing(root / netlist, study)
        conditions = conditions_of(study, root / arguments.limits)
        gmin = read_settings(root / arguments.settings).gmin

        base = drawing.point
        swept, groups = points_of(study.groups, base)

        work = root / arguments.work
        bench = Bench(study, drawing, models, root / study.driver_netlist, gmin, work / "ha")
        documents = [root / arguments.document, root / arguments.circuits]
        check_documents(*documents)
        made_on = commit(root, leave_out=[*inside(root, documents), *STUDY_OUTPUTS])

        print(f"ha: {study.cell} from {netlist}", flush=True)
        print(f"ha: {len(swept)} points at {len(conditions)} conditions, {study.samples} samples each, "
              f"{arguments.jobs} processes", flush=True)
        figures, runs = sweep(bench, swept, conditions, arguments.jobs, log=lambda line: print(line, flush=True))
        summaries = summaries_of(figures, swept, conditions, study)
        areas = {point: gate_area(drawing.cell, point) for point in swept}
        misses = {point: miss(point, summaries, study.rule) for point in swept}
        chosen = choose(swept, summaries, study.rule, areas)

        for point in swept:
            line = ", ".join(f"{name} {summaries[(point, name)].ok}" for name in (c.name for c in conditions))
            energy = summaries[(point, study.rule.nominal)].nominal.energy
            print(f"ha: {describe(point, drawing)}: ok {line}, energy {energy * 1e15:.2f} fJ", flush=True)
        if chosen is None:
            print("ha: no swept point can be chosen", flush=True)
        else:
            print(f"ha: chosen {describe(chosen, drawing)}", flush=True)

        run = {
            "study": study,
            "drawing": drawing,
            "netlist": str(netlist),
            "conditions": conditions,
            "points": swept,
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
        (work / "ha.json").write_text(json.dumps(record(run, figures), indent=1) + "\n")
        print(f"ha: wrote {work / 'ha.json'}", flush=True)
        write_documents(documents[0], study_section(run), documents[1], budget_section(run))
        print(f"ha: wrote the study's section of {documents[0]} and the level budget of {documents[1]}", flush=True)
    except (SizingError, CharError, ProvenanceError) as error:
        print(f"ha: {error}", file=sys.stderr, flush=True)
        return 1

    print(f"ha: {runs} ngspice runs, wall {time.monotonic() - start_wall:.1f} s, "
          f"CPU {cpu_seconds() - start_cpu:.1f} s", flush=True)
    return 0 if chosen else 1


if __name__ == "__main__":
    # Run the imported module's main, so that ha_report and the command share one copy of it
    from soundrows.sizing.ha import main as imported_main

    sys.exit(imported_main())
