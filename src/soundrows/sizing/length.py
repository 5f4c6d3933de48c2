"""Device-length study of a CMOS inverter"""

import itertools
import math
import re
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

from soundrows.char import CharError
from soundrows.char.deck import DONE, MARK, NUMBER, marked_lines, model_lines, node
from soundrows.char.plan import Job, capacitance_points, edge_points, read_cell
from soundrows.char.run import run_job
from soundrows.char.tables import edge_figures, pin_capacitance, point_figures
from soundrows.sidebyside import nearest
from soundrows.sizing import SizingError, read_study_file
from soundrows.sizing.devices import MODELS, run_deck

INSTANCE = re.compile(r"^(X\S*\s+(?:\S+\s+){4})(sky130_fd_pr__[np]fet_01v8)(\s.*)$", re.I | re.M)
SIZE = re.compile(r"\b(w|l|ad|as|pd|ps)=(\S+)", re.I)

# Widths are searched on this grid, in um
WIDTH_STEP = 0.01


@dataclass(frozen=True)
class Sizes:
    """Width and length of the inverter's pfet and nfet, in um"""

    pfet_width: float
    pfet_length: float
    nfet_width: float
    nfet_length: float

    @property
    def name(self):
        text = (f"p{self.pfet_width:.2f}x{self.pfet_length:.3f}_"
                f"n{self.nfet_width:.2f}x{self.nfet_length:.3f}")
        return text.replace(".", "p")


# Netlists

def resize_device(name, sizes_text, width, length):
    """The size parameters SIZES_TEXT of device NAME, drawn at WIDTH and LENGTH

    The drain and source areas follow the width and each perimeter gains twice the change in
    width, because the cells keep the same diffusion extent beside the gate at any length.
    """
    values = {key.lower(): value for key, value in SIZE.findall(sizes_text)}
    missing = [key for key in ("w", "l", "ad", "as", "pd", "ps") if key not in values]
    if missing:
        raise SizingError(f"{name} has no {', '.join(missing)}")
    try:
        old_width = float(values["w"])
        area = float(values["ad"]), float(values["as"])
        perimeter = float(values["pd"]), float(values["ps"])
    except ValueError:
        raise SizingError(f"{name}: a size is not a number") from None
    if old_width <= 0:
        raise SizingError(f"{name}: width {old_width:g} is not positive")
    new = {
        "w": width,
        "l": length,
        "ad": area[0] * width / old_width,
        "as": area[1] * width / old_width,
        "pd": perimeter[0] + 2 * (width - old_width),
        "ps": perimeter[1] + 2 * (width - old_width),
    }
    return SIZE.sub(lambda size: f"{size.group(1)}={new[size.group(1).lower()]:.6g}", sizes_text)


def resize(text, sizes):
    """TEXT with every pfet_01v8 and nfet_01v8 drawn at SIZES"""
    found = {"pfet": 0, "nfet": 0}

    def rewrite(match):
        model = match.group(2).lower()
        kind = "pfet" if model == MODELS["pfet"] else "nfet"
        found[kind] += 1
        rest = resize_device(f"{kind} {match.group(1).split()[0]}", match.group(3),
                             getattr(sizes, f"{kind}_width"), getattr(sizes, f"{kind}_length"))
        return match.group(1) + match.group(2) + rest

    text = INSTANCE.sub(rewrite, text)
    if not found["pfet"] or not found["nfet"]:
        raise SizingError(f"netlist holds {found['pfet']} pfet_01v8 and {found['nfet']} nfet_01v8, "
                          "not at least one of each")
    return text


# Settings

@dataclass(frozen=True)
class Study:
    cell: str
    baseline: Sizes
    pfet_lengths: tuple
    nfet_lengths: tuple
    pfet_width_max: float
    nfet_width_max: float
    slew: float
    load: float
    reference_lib: str
    reference_cell: str
    device_widths: dict
    device_lengths: tuple
    device_processes: tuple
    device_temps: tuple
    device_vdd: float


def read_study(path):
    path = Path(path)
    data, table = read_study_file(path)

    def numbers(section, key, count=None):
        value = section.get(key)
        if (not isinstance(value, list) or not value
                or any(not isinstance(n, (int, float)) or isinstance(n, bool) or n <= 0 for n in value)):
            raise SizingError(f"{path}: {key} must be a list of positive numbers")
        if count and len(value) != count:
            raise SizingError(f"{path}: {key} must hold {count} numbers")
        return tuple(float(n) for n in value)

    def positive(section, key):
        value = section.get(key)
        if not isinstance(value, (int, float)) or isinstance(value, bool) or value <= 0:
            raise SizingError(f"{path}: {key} must be a positive number")
        return float(value)

    def text(section, key):
        value = section.get(key)
        if not isinstance(value, str) or not value:
            raise SizingError(f"{path}: {key} must be a string")
        return value

    inverter = table("inverter")
    devices = table("devices")
    pfet = numbers(inverter, "baseline_pfet", 2)
    nfet = numbers(inverter, "baseline_nfet", 2)
    point = numbers(inverter, "point", 2)
    temps = devices.get("temps")
    if not isinstance(temps, list) or not temps or any(not isinstance(t, (int, float)) for t in temps):
        raise SizingError(f"{path}: temps must be a list of numbers")
    processes = devices.get("processes")
    if not isinstance(processes, list) or not processes or any(not isinstance(p, str) for p in processes):
        raise SizingError(f"{path}: processes must be a list of names")
    study = Study(
        cell=text(inverter, "cell"),
        baseline=Sizes(pfet[0], pfet[1], nfet[0], nfet[1]),
        pfet_lengths=numbers(inverter, "pfet_lengths"),
        nfet_lengths=numbers(inverter, "nfet_lengths"),
        pfet_width_max=positive(inverter, "pfet_width_max"),
        nfet_width_max=positive(inverter, "nfet_width_max"),
        slew=point[0] * 1e-9,
        load=point[1] * 1e-12,
        reference_lib=text(inverter, "reference_lib"),
        reference_cell=text(inverter, "reference_cell"),
        device_widths={"pfet": numbers(devices, "pfet_widths"), "nfet": numbers(devices, "nfet_widths")},
        device_lengths=numbers(devices, "lengths"),
        device_processes=tuple(processes),
        device_temps=tuple(float(t) for t in temps),
        device_vdd=positive(devices, "vdd"),
    )
    if study.baseline.pfet_length not in study.pfet_lengths or study.baseline.nfet_length not in study.nfet_lengths:
        raise SizingError(f"{path}: the baseline lengths must be among the swept lengths")
    if study.baseline.pfet_width > study.pfet_width_max or study.baseline.nfet_width > study.nfet_width_max:
        raise SizingError(f"{path}: a baseline width is above its drawable maximum")
    return study


# Leakage, from an operating point of the study's own

def leakage_deck(netlist, cell, ports, corner, models, gmin):
    lines = [f"* {cell} leakage at {corner.name}"]
    lines += model_lines(models, corner.process)
    lines += [
        f".include \"{Path(netlist).resolve()}\"",
        f".temp {corner.temp:g}",
        f".option gmin={gmin:g}",
        "",
        f"v_vpwr vpwr 0 {corner.vdd:g}",
        "v_a a 0 0",
        f"xcell {' '.join(node(port) for port in ports)} {cell}",
        "",
        ".control",
        "set num_threads=1",
    ]
    for level in (0, 1):
        lines += [
            f"alter v_a {corner.vdd * level:g}",
            "op",
            f"let leak = {corner.vdd:g} * -i(v_vpwr)",
            "let out = v(y)",
            f"echo \"{MARK} A={level} $&leak $&out\"",
            "destroy all",
        ]
    lines += [f"echo \"{DONE}\"", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def read_leakage(text, vdd, label):
    """{A level: leakage power in W} from the leakage deck's output, or SizingError"""
    lines, done = marked_lines(text, label, SizingError)
    power = {}
    for line in lines:
        words = line.split()
        if len(words) != 4 or words[1] not in ("A=0", "A=1") or not all(NUMBER.fullmatch(w) for w in words[2:]):
            raise SizingError(f"{label}: can't read {line.strip()!r}")
        level = int(words[1][-1])
        if level in power:
            raise SizingError(f"{label}: A={level} printed twice")
        leak, out = float(words[2]), float(words[3])
        if abs(out - vdd * (1 - level)) > 0.01 * vdd:
            raise SizingError(f"{label}: with A={level} the output is at {out:g} V, not at its rail")
        if leak <= 0:
            raise SizingError(f"{label}: with A={level} the leakage is {leak:g} W, not positive")
        power[level] = leak
    if sorted(power) != [0, 1] or not done:
        raise SizingError(f"{label}: output is truncated")
    return power


def leakage(netlist, cell, ports, corner, models, gmin, folder):
    """Leakage power of the inverter NETLIST with A low and A high, in W"""
    label = f"{cell}/{corner.name}/leakage"
    try:
        deck = leakage_deck(netlist, cell, ports, corner, models, gmin)
    except CharError as error:
        raise SizingError(f"{label}: {error}") from None
    return read_leakage(run_deck(deck, folder, "leakage", label), corner.vdd, label)


# Width search

def least_width(delay_at, low, high, target, step=WIDTH_STEP):
    """Least width on the STEP grid in [LOW, HIGH] whose delay is at most TARGET

    DELAY_AT(width) must fall as the width grows. Returns (width, delay, restored), where a
    width of HIGH that still misses TARGET comes back with restored False.
    """
    low_steps = math.ceil(round(low / step, 6))
    high_steps = math.floor(round(high / step, 6))
    if low_steps > high_steps:
        raise SizingError(f"no width on the {step:g} um grid between {low:g} and {high:g} um")

    def at(steps):
        return delay_at(round(steps * step, 6))

    delay = at(low_steps)
    if delay <= target:
        return round(low_steps * step, 6), delay, True
    top = at(high_steps)
    if top > target:
        return round(high_steps * step, 6), top, False

    # Keep delay(low) above TARGET and delay(high) at or below it
    best = top
    while high_steps - low_steps > 1:
        middle = (low_steps + high_steps) // 2
        delay = at(middle)
        if delay <= target:
            high_steps, best = middle, delay
        else:
            low_steps = middle
    return round(high_steps * step, 6), best, True


# Runs

@dataclass
class Figures:
    """Figures of one inverter at one corner, in SI units"""

    sizes: Sizes
    corner: str
    leak_low: float = 0.0
    leak_high: float = 0.0
    cell_rise: float = 0.0
    cell_fall: float = 0.0
    rise_transition: float = 0.0
    fall_transition: float = 0.0
    capacitance: float = 0.0
    energy: float = 0.0


class Runner:
    """Jobs of the study on variants of one extracted netlist, each in its own folder"""

    def __init__(self, study, settings, models, template, model, lef, work):
        self.study = study
        self.settings = settings
        self.models = models
        self.template = Path(template)
        self.model = Path(model)
        self.lef = Path(lef)
        self.work = Path(work)
        self.lock = threading.Lock()
        self.written = set()
        try:
            self.text = self.template.read_text()
        except OSError as error:
            raise SizingError(f"{self.template}: can't read: {error.strerror}") from None

    def variant(self, sizes):
        folder = self.work / "variants"
        path = folder / f"{sizes.name}.spice"
        text = f"* {self.study.cell} at {sizes.name}, resized from {self.template}\n" + resize(self.text, sizes)

        # Write each variant once, because the corners of one size run at the same time and a
        # rewrite would truncate the netlist under a running ngspice
        with self.lock:
            if path not in self.written:
                folder.mkdir(parents=True, exist_ok=True)
                path.write_text(text)
                self.written.add(path)
        return path

    def cell(self, sizes):
        try:
            return read_cell(self.study.cell, self.model, self.variant(sizes), self.lef, self.settings)
        except CharError as error:
            raise SizingError(str(error)) from None

    def point(self, cell):
        return nearest(self.settings.slews, self.study.slew), nearest(cell.loads, self.study.load)

    def group(self, cell):
        groups = list(cell.logic.groups())
        if len(groups) != 1 or groups[0].input != "A":
            raise SizingError(f"{cell.name}: the study needs one arc from A, not {len(groups)}")
        return groups[0]

    def run(self, cell, corner, name, points):
        folder = self.work / corner.name / cell.netlist.stem / name
        try:
            return run_job(Job(cell, corner, name, points), self.settings, self.models, folder).results
        except CharError as error:
            raise SizingError(str(error)) from None

    def delay(self, sizes, corner, table):
        """One delay of SIZES at the study's point, from a single edge"""
        cell = self.cell(sizes)
        group = self.group(cell)
        i, j = self.point(cell)
        output_rising = table == "cell_rise"
        edge = [edge for edge in edge_points(self.settings, cell, group, group.states[0], [(i, j)])
                if edge.rising == (output_rising == (group.sense == "positive_unate"))][0]
        results = self.run(cell, corner, table, [edge])
        return edge_figures(results[edge.key], corner.vdd, cell.loads[j], output_rising, edge.key)[table]

    def figures(self, sizes, corner):
        cell = self.cell(sizes)
        group = self.group(cell)
        state = group.states[0]
        i, j = self.point(cell)
        points = capacitance_points(self.settings, cell) + edge_points(self.settings, cell, group, state, [(i, j)])
        results = self.run(cell, corner, "figures", points)
        table = point_figures(results, group, state, [(i, j)], corner.vdd, cell.loads)[(i, j)]
        rise_cap, fall_cap = pin_capacitance(results, "A", cell.logic.side_states("A"), corner.vdd)
        leak = leakage(cell.netlist, cell.name, cell.ports, corner, self.models, self.settings.gmin,
                       self.work / corner.name / cell.netlist.stem / "leakage")
        return Figures(
            sizes=sizes,
            corner=corner.name,
            leak_low=leak[0],
            leak_high=leak[1],
            cell_rise=table["cell_rise"],
            cell_fall=table["cell_fall"],
            rise_transition=table["rise_transition"],
            fall_transition=table["fall_transition"],
            capacitance=max(rise_cap, fall_cap),
            energy=table["rise_power"] + table["fall_power"],
        )


def restore(runner, sizes, corner, targets, passes=2):
    """SIZES with each width the least that gives the baseline's delay on its edge

    The pfet sets the rise and the nfet the fall, and each device's drain loads the other's
    edge, so the two searches take turns.
    """
    study = runner.study
    notes = {}
    for _ in range(passes):
        width, _, restored = least_width(
            lambda w: runner.delay(replace(sizes, pfet_width=w), corner, "cell_rise"),
            study.baseline.pfet_width, study.pfet_width_max, targets["cell_rise"])
        sizes = replace(sizes, pfet_width=width)
        notes["pfet"] = restored
        width, _, restored = least_width(
            lambda w: runner.delay(replace(sizes, nfet_width=w), corner, "cell_fall"),
            study.baseline.nfet_width, study.nfet_width_max, targets["cell_fall"])
        sizes = replace(sizes, nfet_width=width)
        notes["nfet"] = restored
    return sizes, notes


def sweep(runner, corners, workers, log=print):
    """Restored sizes of every length pair and their figures at every corner"""
    study = runner.study
    typical = corners[0]
    base = runner.figures(study.baseline, typical)
    targets = {"cell_rise": base.cell_rise, "cell_fall": base.cell_fall}
    log(f"sizing: baseline {study.baseline.name} at {typical.name}: rise {base.cell_rise * 1e12:.2f} ps, "
        f"fall {base.cell_fall * 1e12:.2f} ps")

    pairs = list(itertools.product(study.pfet_lengths, study.nfet_lengths))

    def one(pair):
        start = Sizes(study.baseline.pfet_width, pair[0], study.baseline.nfet_width, pair[1])
        sizes, restored = restore(runner, start, typical, targets)
        log(f"sizing: lengths {pair[0]:g}/{pair[1]:g} um: pfet {sizes.pfet_width:g} um, "
            f"nfet {sizes.nfet_width:g} um"
            + ("" if all(restored.values()) else
               f" (capped: {', '.join(kind for kind, ok in restored.items() if not ok)})"))
        return sizes, restored

    with ThreadPoolExecutor(max_workers=workers) as pool:
        restored = list(pool.map(one, pairs))
        jobs = [(sizes, corner) for sizes, _ in restored for corner in corners]
        figures = list(pool.map(lambda job: runner.figures(*job), jobs))
    return base, restored, figures


# Choice

LIMITS = ("leak_low", "leak_high", "cell_rise", "cell_fall")


def misses(figures, reference):
    """Names of the limits that FIGURES misses against REFERENCE, each at most the reference's"""
    return [name for name in LIMITS if getattr(figures, name) > reference[name]]


def choose(candidates, reference):
    """The candidate that meets every limit with the least input capacitance

    CANDIDATES are typical-corner Figures in sweep order; on equal capacitance the earlier
    one is taken. Returns None when none meets every limit.
    """
    best = None
    for figures in candidates:
        if misses(figures, reference):
            continue
        if best is None or figures.capacitance < best.capacitance:
            best = figures
    return best
