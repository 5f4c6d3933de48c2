"""Cells, corners and the simulation points of a characterisation run"""

import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from soundrows.char import CharError, read_text
from soundrows.char.logic import SUPPLIES, read_logic

SUBCKT = re.compile(r"^\.subckt\s+(\S+)\s+(.*)$", re.I | re.M)
LEF_SIZE = re.compile(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", re.M)
DRIVE = re.compile(r"_(\d+)$")


def read_toml(path):
    path = Path(path)
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except OSError as error:
        raise CharError(f"{path}: can't read: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise CharError(f"{path}: {error}") from None


def need(table, key, path, kind=(int, float)):
    if key not in table:
        raise CharError(f"{path}: no {key}")
    value = table[key]
    if not isinstance(value, kind) or isinstance(value, bool):
        raise CharError(f"{path}: {key} has the wrong type ({value!r})")
    return value


@dataclass(frozen=True)
class Settings:
    slews: tuple
    load_min: float
    load_max_per_drive: float
    loads: int
    delay_pct: float
    slew_low_pct: float
    slew_high_pct: float
    start: float
    steps_per_ramp: float
    step_max: float
    stop_ohm_per_drive: float
    stop_time_constants: float
    settle_pct: float
    settle_tries: int
    max_steps: int
    gmin: float
    capacitance_slew: float

    def load_index(self, drive):
        top = self.load_max_per_drive * drive
        ratio = (top / self.load_min) ** (1 / (self.loads - 1))
        return tuple(float(f"{self.load_min * ratio ** k:.6g}") for k in range(self.loads))

    def ramp(self, slew):
        """Full 0% to 100% time of a straight ramp with this 20% to 80% slew"""
        return slew * 100 / (self.slew_high_pct - self.slew_low_pct)

    def step(self, slew):
        return min(self.ramp(slew) / self.steps_per_ramp, self.step_max)


def read_settings(path):
    data = read_toml(path)
    grid = data.get("grid", {})
    thresholds = data.get("thresholds", {})
    bench = data.get("bench", {})
    slews = need(grid, "slews_ns", path, list)
    if len(slews) < 2 or any(not isinstance(s, (int, float)) or s <= 0 for s in slews):
        raise CharError(f"{path}: slews_ns must hold two or more positive numbers")
    if list(slews) != sorted(set(slews)):
        raise CharError(f"{path}: slews_ns must rise")
    settings = Settings(
        slews=tuple(float(s) * 1e-9 for s in slews),
        load_min=need(grid, "load_min_pf", path) * 1e-12,
        load_max_per_drive=need(grid, "load_max_pf_per_drive", path) * 1e-12,
        loads=need(grid, "loads", path, int),
        delay_pct=need(thresholds, "delay_pct", path),
        slew_low_pct=need(thresholds, "slew_low_pct", path),
        slew_high_pct=need(thresholds, "slew_high_pct", path),
        start=need(bench, "start_ps", path) * 1e-12,
        steps_per_ramp=need(bench, "steps_per_ramp", path),
        step_max=need(bench, "step_max_ps", path) * 1e-12,
        stop_ohm_per_drive=need(bench, "stop_ohm_per_drive", path),
        stop_time_constants=need(bench, "stop_time_constants", path),
        settle_pct=need(bench, "settle_pct", path),
        settle_tries=need(bench, "settle_tries", path, int),
        max_steps=need(bench, "max_steps", path, int),
        gmin=float(need(bench, "gmin", path)),
        capacitance_slew=need(bench, "capacitance_slew_ns", path) * 1e-9,
    )
    if settings.loads < 2 or settings.load_min <= 0:
        raise CharError(f"{path}: loads must be 2 or more and load_min_pf positive")
    if not 0 < settings.slew_low_pct < settings.delay_pct < settings.slew_high_pct < 100:
        raise CharError(f"{path}: thresholds must lie in the order slew low, delay, slew high")
    if settings.settle_tries < 1 or settings.steps_per_ramp <= 0 or settings.step_max <= 0:
        raise CharError(f"{path}: settle_tries, steps_per_ramp and step_max_ps must be positive")
    return settings


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def read_corners(path):
    """The specification's corners, from the locked limits file"""
    data = read_toml(path)
    corners = []
    for entry in data.get("corner", []):
        corners.append(Corner(
            name=need(entry, "name", path, str),
            process=need(entry, "process", path, str),
            vdd=float(need(entry, "vdd", path)),
            temp=float(need(entry, "temp", path)),
        ))
    if not corners:
        raise CharError(f"{path}: no [[corner]]")
    return corners


@dataclass
class Cell:
    name: str
    logic: object
    ports: list
    netlist: Path
    area: float
    drive: int
    loads: tuple = field(default=())


def read_ports(netlist, name):
    netlist = Path(netlist)
    text = read_text(netlist, "extracted netlist")
    for subckt, ports in SUBCKT.findall(text):
        if subckt == name:
            if not re.search(r"^\.ends\b", text, re.I | re.M):
                raise CharError(f"{netlist}: subcircuit {name} has no .ends")
            return ports.split()
    raise CharError(f"{netlist}: no subcircuit {name}")


def read_area(lef):
    lef = Path(lef)
    sizes = LEF_SIZE.findall(read_text(lef, "LEF"))
    if len(sizes) != 1:
        raise CharError(f"{lef}: holds {len(sizes)} SIZE statements, not one")
    width, height = (float(value) for value in sizes[0])
    return round(width * height, 6)


def read_cell(name, model, netlist, lef, settings):
    """A cell from its behavioural model, its extracted netlist and its LEF"""
    logic = read_logic(model)
    if logic.name != name:
        raise CharError(f"{model}: module is {logic.name}, not {name}")
    netlist = Path(netlist)
    ports = read_ports(netlist, name)

    expected = set(logic.inputs) | set(logic.outputs) | set(SUPPLIES)
    if set(ports) != expected:
        missing = sorted(expected - set(ports))
        extra = sorted(set(ports) - expected)
        raise CharError(f"{netlist}: ports differ from the model (missing {missing}, extra {extra})")

    match = DRIVE.search(name)
    if not match:
        raise CharError(f"{name}: no drive strength at the end of the name")
    drive = int(match.group(1))
    return Cell(name, logic, ports, netlist, read_area(lef), drive, settings.load_index(drive))


def read_project_cell(name, root, settings):
    root = Path(root)
    return read_cell(name, root / "cells" / name / f"{name}.v", root / "build" / "extracted" / f"{name}.spice",
                     root / "lef" / f"{name}.lef", settings)


# Simulation points

@dataclass(frozen=True)
class Edge:
    """One transient: PIN ramps with the others held at STATE"""

    key: str
    pin: str
    rising: bool
    state: tuple
    slew: float
    load: float = 0.0
    output: str | None = None


@dataclass(frozen=True)
class Unloaded(Edge):
    """One transient with every output unloaded, for the energy that the outputs it switches share"""


@dataclass(frozen=True)
class Leak:
    key: str
    state: tuple


def table_points(settings, cell):
    return [(i, j) for i in range(len(settings.slews)) for j in range(len(cell.loads))]


def screen_points(settings, cell):
    """The table's four corners and its centre"""
    last_i = len(settings.slews) - 1
    last_j = len(cell.loads) - 1
    return [(0, 0), (0, last_j), (last_i, 0), (last_i, last_j), (last_i // 2, last_j // 2)]


def state_label(state):
    return "".join(f"{pin}{value}" for pin, value in state) or "all"


def edge_points(settings, cell, group, state, points):
    edges = []
    for i, j in points:
        for rising in (True, False):
            key = f"{group.name}:{state_label(state)}:{i}:{j}:{'r' if rising else 'f'}"
            edges.append(Edge(key, group.input, rising, state, settings.slews[i], cell.loads[j], group.output))
    return edges


def unloaded_key(pin, state, i, rising):
    return f"unloaded:{pin}:{state_label(state)}:{i}:{'r' if rising else 'f'}"


def unloaded_points(settings, pin, state):
    """Both edges of PIN in STATE at every input slew, with every output unloaded"""
    edges = []
    for i, slew in enumerate(settings.slews):
        for rising in (True, False):
            edges.append(Unloaded(unloaded_key(pin, state, i, rising), pin, rising, state, slew))
    return edges


def capacitance_points(settings, cell):
    edges = []
    for pin in cell.logic.inputs:
        for state in cell.logic.side_states(pin):
            for rising in (True, False):
                key = f"cap:{pin}:{state_label(state)}:{'r' if rising else 'f'}"
                edges.append(Edge(key, pin, rising, state, settings.capacitance_slew))
    return edges


def leakage_points(cell):
    return [Leak(f"leak:{state_label(state)}", state) for state in cell.logic.states()]


@dataclass
class Job:
    cell: Cell
    corner: Corner
    name: str
    points: list
    after: str | None = None

    @property
    def label(self):
        return f"{self.cell.name}/{self.corner.name}/{self.name}"

    @property
    def transients(self):
        return sum(isinstance(point, Edge) for point in self.points)
