"""sr16_and2_1 and its first drawing beside sky130_fd_sc_hd__and2_1, from one ngspice run of all three"""

import argparse
import os
import re
import shlex
import subprocess
import sys
import tempfile
import time
from dataclasses import dataclass
from pathlib import Path

from soundrows.char import CharError
from soundrows.char.__main__ import cpu_seconds
from soundrows.char.deck import DONE, MARK, NUMBER, marked_lines, model_lines, number
from soundrows.char.plan import read_corners, read_ports, read_settings
from soundrows.provenance import ProvenanceError, commit
from soundrows.qa.errors import InputError
from soundrows.qa.library import read_macros
from soundrows.sizing import STUDY_OUTPUTS, SizingError
from soundrows.sizing.devices import run_deck

GENERATOR = "python -m soundrows.sizing.kitpair"
PORTS = ("A", "B", "VGND", "VNB", "VPB", "VPWR", "X")
INPUTS = ("A", "B")
ROLES = ("sr16", "first", "kit")
RATIO_HEADS = {"sr16": "ratio", "first": "first drawing ratio"}
KIT_LEF = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
MODELS = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"

# Commit of the first drawing of sr16_and2_1 (eight sites, keeper gated by X), the same one
# that make build/first/sr16_and2_1.spice rebuilds its netlist from
FIRST_COMMIT = "a1ccf2d"
FIRST_LEF = "lef/sr16_and2_1.lef"

EDGE_FIGURES = ("delay", "slew", "charge", "input")
LEAK_FIGURES = ("power",)


@dataclass(frozen=True)
class Arc:
    """PIN ramps with the other input held high, so X follows it"""

    pin: str
    rising: bool

    @property
    def key(self):
        return f"{self.pin}_{'rise' if self.rising else 'fall'}"

    @property
    def side(self):
        return "B" if self.pin == "A" else "A"

    @property
    def label(self):
        return f"{self.pin} {'rise' if self.rising else 'fall'}"


ARCS = (Arc("A", True), Arc("A", False), Arc("B", True), Arc("B", False))
STATES = ((0, 0), (0, 1), (1, 0), (1, 1))


def state_key(state):
    return f"leak_A{state[0]}B{state[1]}"


@dataclass(frozen=True)
class Cell:
    """A cell as its column shows it, with the subcircuit name it takes in the deck"""

    role: str
    name: str
    label: str
    netlist: Path
    lef: str
    area: float
    subckt: str
    commit: str = ""


@dataclass(frozen=True)
class Bench:
    corner: object
    settings: object
    slew: float
    load: float
    stop: float

    @property
    def vdd(self):
        return self.corner.vdd


def expand(path):
    text = os.path.expandvars(str(path))
    if "$" in text:
        raise SizingError(f"{path}: a variable in the path is not set")
    return Path(text)


def read_area(lef, macro):
    """Area in um2 of MACRO from the SIZE in LEF"""
    try:
        macros, _ = read_macros(lef)
    except InputError as error:
        raise SizingError(str(error)) from None
    if macro not in macros:
        raise SizingError(f"{lef}: no macro {macro}")
    return round(macros[macro].width * macros[macro].height, 6)


def git(root, failure, *arguments):
    """Standard output of git ARGUMENTS in ROOT, or SizingError that gives FAILURE and git's message"""
    try:
        result = subprocess.run(["git", *arguments], cwd=root, capture_output=True, text=True)
    except OSError as error:
        raise SizingError(f"{failure} (can't run git: {error.strerror})") from None
    if result.returncode != 0:
        message = result.stderr.strip().splitlines()
        raise SizingError(f"{failure} ({message[-1] if message else f'git exited with {result.returncode}'})")
    return result.stdout


def committed_area(root, revision, lef, macro):
    """Short hash of REVISION and the area of MACRO in the LEF file that it holds at LEF"""
    short = git(root, f"{root}: no commit {revision}", "rev-parse", "--verify", "--short",
                f"{revision}^{{commit}}").strip()
    text = git(root, f"{root}: no file {lef} at {short}", "show", f"{short}:{lef}")

    # Parse a copy, then name the commit instead of the copy in any message
    with tempfile.TemporaryDirectory() as folder:
        copy = Path(folder) / Path(lef).name
        copy.write_text(text)
        try:
            return short, read_area(copy, macro)
        except SizingError as error:
            raise SizingError(str(error).replace(str(copy), f"{lef} at {short}")) from None


def cell_ports(cell):
    """Port order of CELL in its extracted netlist, which must also rename cleanly where asked"""
    try:
        ports = read_ports(cell.netlist, cell.name)
    except CharError as error:
        raise SizingError(str(error)) from None
    if sorted(ports) != sorted(PORTS):
        raise SizingError(f"{cell.netlist}: {cell.name} has ports {' '.join(ports)}, not {' '.join(PORTS)}")
    definition(cell)
    return ports


def renamed(netlist, name, new):
    """Lines of the subcircuit NAME in NETLIST, from its .subckt line to its .ends line, called NEW"""
    try:
        lines = Path(netlist).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise SizingError(f"{netlist}: can't read the extracted netlist: {error}") from None
    opening = re.compile(rf"\.subckt\s+{re.escape(name)}(\s.*)$", re.I)
    starts = [i for i, line in enumerate(lines) if opening.match(line)]
    if len(starts) != 1:
        raise SizingError(f"{netlist}: defines {name} {len(starts)} times, not once")

    # Copy the subcircuit alone, because a .end or an .include beside it would break the deck
    first = starts[0]
    ends = [i for i in range(first + 1, len(lines)) if re.match(r"\.(ends|subckt)\b", lines[i], re.I)]
    if not ends or not re.match(rf"\.ends(\s+{re.escape(name)})?\s*$", lines[ends[0]], re.I):
        raise SizingError(f"{netlist}: subcircuit {name} does not end with .ends before anything else begins")
    return [f".subckt {new}{opening.match(lines[first]).group(1)}", *lines[first + 1:ends[0]], f".ends {new}"]


def definition(cell):
    """Deck lines that define the subcircuit of CELL under its name in the deck"""
    if cell.subckt == cell.name:
        return [f".include \"{cell.netlist.resolve()}\""]
    lines = renamed(cell.netlist, cell.name, cell.subckt)
    return [f"* {cell.netlist.resolve()}, {cell.name} renamed {cell.subckt}", *lines]


# Deck

def node(port, role):
    """Circuit node of a port: each cell on its own input sense sources, supply and output"""
    return {"A": f"a_{role}", "B": f"b_{role}", "VGND": "0", "VNB": "0", "VPWR": f"vpwr_{role}",
            "VPB": f"vpwr_{role}", "X": f"x_{role}"}[port]


def level(value, vdd):
    return number(vdd if value else 0)


def hold(pin, value, vdd):
    return f"alter @v_{pin.lower()}[pulse] = [ {level(value, vdd)} {level(value, vdd)} 0 1p 1p 1 2 ]"


def settled(vector, value, bench):
    tolerance = number(bench.vdd * bench.settings.settle_pct / 100)
    return f"abs({vector} - {level(value, bench.vdd)}) < {tolerance}"


def edge_commands(arc, bench, roles):
    settings = bench.settings
    vdd = bench.vdd
    ramp = settings.ramp(bench.slew)
    step = settings.step(bench.slew)
    start, end = (0, 1) if arc.rising else (1, 0)
    sense = "rise" if arc.rising else "fall"
    half = number(vdd * settings.delay_pct / 100)
    low = number(vdd * settings.slew_low_pct / 100)
    high = number(vdd * settings.slew_high_pct / 100)
    first, second = (low, high) if arc.rising else (high, low)

    lines = [
        f"* {arc.label} with {arc.side} high",
        f"alter @v_{arc.pin.lower()}[pulse] = [ {level(start, vdd)} {level(end, vdd)} "
        f"{number(settings.start)} {number(ramp)} {number(ramp)} 1 2 ]",
        hold(arc.side, 1, vdd),
        f"tran {number(step)} {number(bench.stop)} 0 {number(step)}",
    ]
    for role in roles:
        out = f"x_{role}"
        tag = f"{arc.key}_{role}"
        lines += [
            f"if {settled(f'v({out})[length(v({out}))-1]', end, bench)}",
            f"  meas tran d_{tag} trig v({arc.pin.lower()}) val={half} {sense}=1 targ v({out}) val={half} {sense}=LAST",
            f"  meas tran s_{tag} trig v({out}) val={first} {sense}=LAST targ v({out}) val={second} {sense}=LAST",
            f"  meas tran q_{tag} integ i(v_vpwr_{role}) from=0 to={number(bench.stop)}",
            f"  meas tran p_{tag} integ i(v_{arc.pin.lower()}_{role}) from=0 to={number(bench.stop)}",
            f"  echo \"{MARK} {arc.key} {role} delay=$&d_{tag} slew=$&s_{tag} charge=$&q_{tag} input=$&p_{tag}\"",
            "else",
            f"  echo \"{MARK} {arc.key} {role} unsettled\"",
            "end",
        ]
    return lines + ["destroy all"]


def leak_commands(state, bench, roles):
    vdd = bench.vdd
    key = state_key(state)
    lines = [f"* A = {state[0]}, B = {state[1]}", hold("A", state[0], vdd), hold("B", state[1], vdd), "op"]
    for role in roles:
        lines += [
            f"if {settled(f'v(x_{role})', state[0] & state[1], bench)}",
            f"  let p_{role} = -{number(vdd)} * i(v_vpwr_{role})",
            f"  echo \"{MARK} {key} {role} power=$&p_{role}\"",
            "else",
            f"  echo \"{MARK} {key} {role} wrong-level\"",
            "end",
        ]
    return lines + ["destroy all"]


def write_deck(cells, ports, bench, models):
    """Deck of the cells side by side, each on its own supply and load, driven by the same inputs"""
    settings = bench.settings
    steps = bench.stop / settings.step(bench.slew)
    if steps > settings.max_steps:
        raise SizingError(f"a stop time of {bench.stop:g} s takes {steps:.3g} steps, more than {settings.max_steps}")
    if bench.stop <= settings.start + settings.ramp(bench.slew):
        raise SizingError(f"the stop time {bench.stop:g} s ends before the input ramp")

    names = [cell.subckt for cell in cells]
    if len(set(names)) != len(names):
        raise SizingError(f"the deck would define a subcircuit twice ({' '.join(names)})")

    lines = [f"* {' and '.join(cell.subckt for cell in cells[:-1])} beside {cells[-1].subckt} "
             f"at {bench.corner.name}"]
    try:
        lines += model_lines(models, bench.corner.process)
    except CharError as error:
        raise SizingError(str(error)) from None
    for cell in cells:
        lines += definition(cell)
    lines += [
        f".temp {number(bench.corner.temp)}",
        f".option gmin={number(settings.gmin)}",
        "",
        "v_a a 0 pulse(0 0 0 1p 1p 1 2)",
        "v_b b 0 pulse(0 0 0 1p 1p 1 2)",
    ]
    for cell, order in zip(cells, ports):
        lines += [f"v_{pin.lower()}_{cell.role} {pin.lower()} {node(pin, cell.role)} 0" for pin in INPUTS]
        lines += [
            f"v_vpwr_{cell.role} vpwr_{cell.role} 0 {number(bench.vdd)}",
            f"x_{cell.role} {' '.join(node(port, cell.role) for port in order)} {cell.subckt}",
            f"c_{cell.role} x_{cell.role} 0 {number(bench.load)}",
        ]

    roles = [cell.role for cell in cells]
    lines += ["", ".control", "set num_threads=1", ""]
    for arc in ARCS:
        lines += edge_commands(arc, bench, roles) + [""]
    for state in STATES:
        lines += leak_commands(state, bench, roles) + [""]
    lines += [f"echo \"{DONE}\"", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


# Output

def read_output(text, label, roles=ROLES):
    """{(point, role): {figure: value}} of every arc and leakage state of the cells of ROLES, or SizingError"""
    lines, done = marked_lines(text, label, SizingError)
    expected = {arc.key: EDGE_FIGURES for arc in ARCS} | {state_key(state): LEAK_FIGURES for state in STATES}
    results = {}
    for line in lines:
        words = line.split()
        if len(words) < 4 or words[1] not in expected or words[2] not in roles:
            raise SizingError(f"{label}: can't read {line.strip()!r}")
        key = (words[1], words[2])
        if key in results:
            raise SizingError(f"{label}: {key[0]} of {key[1]} printed twice")
        if words[3] == "unsettled":
            raise SizingError(f"{label}: {key[0]}: the {key[1]} output did not settle before the stop time")
        if words[3] == "wrong-level":
            raise SizingError(f"{label}: {key[0]}: the {key[1]} output is not at the level of A & B")

        figures = {}
        for word in words[3:]:
            name, _, value = word.partition("=")
            if not NUMBER.fullmatch(value):
                raise SizingError(f"{label}: {key[0]} of {key[1]}: {name} is not a number ({value!r})")
            figures[name] = float(value)
        if sorted(figures) != sorted(expected[key[0]]):
            raise SizingError(f"{label}: {key[0]} of {key[1]}: printed {sorted(figures)}, "
                              f"not {sorted(expected[key[0]])}")
        results[key] = figures

    missing = [(point, role) for point in expected for role in roles if (point, role) not in results]
    if missing:
        raise SizingError(f"{label}: output is truncated: {len(missing)} of {len(roles) * len(expected)} results "
                          f"missing, first {missing[0][0]} of {missing[0][1]}")
    if not done:
        raise SizingError(f"{label}: output is truncated: no end mark")
    return results


# Figures

def figures(results, role, bench):
    """Input capacitance, delay, slew, energy and leakage of one cell in SI units, keyed by arc or state"""
    found = {"input capacitance": {}, "delay": {}, "slew": {}, "energy": {}, "own energy": {}, "leakage": {}}
    swing_energy = bench.load * bench.vdd ** 2
    for arc in ARCS:
        values = results[(arc.key, role)]
        for name in ("delay", "slew"):
            if values[name] <= 0:
                raise SizingError(f"{role} {arc.label}: {name} is {values[name]:g} s, not positive")
            found[name][arc.key] = values[name]

        # Take the charge into the pin on a falling input with its sign turned
        capacitance = values["input"] / bench.vdd * (1 if arc.rising else -1)
        if capacitance <= 0:
            raise SizingError(f"{role} {arc.label}: the input drew {values['input']:g} C, so its capacitance "
                              f"is not positive")
        found["input capacitance"][arc.key] = capacitance

        # Take the charge into the source's positive node as drawn from it
        energy = -values["charge"] * bench.vdd
        found["energy"][arc.key] = energy
        found["own energy"][arc.key] = energy - swing_energy if arc.rising else energy
    for state in STATES:
        power = results[(state_key(state), role)]["power"]
        if power <= 0:
            raise SizingError(f"{role} A = {state[0]}, B = {state[1]}: leakage is {power:g} W, not positive")
        found["leakage"][state_key(state)] = power
    return found


def worst(values, arcs):
    """(arc, value) of the greatest of VALUES over ARCS, the earlier arc on a tie"""
    if not arcs:
        raise SizingError("no arc to take the worst of")
    chosen = max(arcs, key=lambda arc: values[arc.key])
    return chosen, values[chosen.key]


def rows(found):
    """(label, {role: value}, {role: arc}) of every row of the table, in display units"""
    def row(label, name, key, scale):
        return label, {role: found[role][name][key] * scale for role in found}, {}

    listed = [row(f"input capacitance, {arc.label} (fF)", "input capacitance", arc.key, 1e15) for arc in ARCS]
    listed += [row(f"delay, {arc.label} (ps)", "delay", arc.key, 1e12) for arc in ARCS]
    for rising, sense in ((True, "rise"), (False, "fall")):
        arcs = [arc for arc in ARCS if arc.rising == rising]
        picks = {role: worst(found[role]["delay"], arcs) for role in found}
        listed.append((f"worst {sense} delay (ps)", {role: value * 1e12 for role, (_, value) in picks.items()},
                       {role: arc for role, (arc, _) in picks.items()}))
    listed += [row(f"output slew, {arc.label} (ps)", "slew", arc.key, 1e12) for arc in ARCS]
    listed += [row(f"own energy, {arc.label} (fJ)", "own energy", arc.key, 1e15) for arc in ARCS]
    listed += [row(f"total energy, {arc.label} (fJ)", "energy", arc.key, 1e15) for arc in ARCS]
    listed += [row(f"leakage, A = {state[0]}, B = {state[1]} (pW)", "leakage", state_key(state), 1e12)
               for state in STATES]
    return listed


def table(cells, found):
    """Rows of every cell's figures, then the ratio of each sr16 cell's figure to the kit cell's"""
    *ours, reference = cells
    heads = [cell.label for cell in cells] + [RATIO_HEADS[cell.role] for cell in ours]
    lines = [f"| figure | {' | '.join(heads)} |", "|---|" + "---:|" * len(heads)]
    areas = {cell.role: cell.area for cell in cells}
    for label, values, arcs in [("area (um2)", areas, {})] + rows(found):
        shown = [f"{values[cell.role]:.4g}" + (f" ({arcs[cell.role].pin})" if cell.role in arcs else "")
                 for cell in cells]
        base = values[reference.role]
        shown += [f"{values[cell.role] / base:.2f}" if base > 0 else "n/a" for cell in ours]
        lines.append(f"| {label} | {' | '.join(shown)} |")
    return lines


def relative(path, root):
    path = Path(path)
    if path.resolve().is_relative_to(Path(root).resolve()):
        return str(path.resolve().relative_to(Path(root).resolve()))
    return str(path)


def document(cells, bench, found, command, made_on, wall, cpu, root):
    own, first, kit = cells
    corner = bench.corner
    settings = bench.settings
    return "\n".join([
        f"<!-- Generated by {command} on commit {made_on}, from one ngspice run of {wall:.1f} s wall "
        f"and {cpu:.1f} s CPU. Do not edit. -->",
        "",
        f"# {own.name} beside {kit.name}",
        "",
        f"The table sets {own.name} as drawn now and its first drawing beside the kit's {kit.name} at "
        f"{corner.name} ({corner.process}, {corner.vdd:g} V, {corner.temp:g} C). Both sr16 columns and the kit "
        "column are extracted netlists that `signoff extract` writes, and the three cells are placed side by "
        f"side in one ngspice deck with the kit's {corner.process} models.",
        "",
        f"The present cell is {relative(own.netlist, root)}, and its area comes from {own.lef}. The first "
        f"drawing is the cell as committed at {first.commit}, rebuilt from that commit and extracted the same way "
        f"into {relative(first.netlist, root)}, and its area comes from {first.lef} at {first.commit}. Both sr16 "
        f"netlists define {own.name}, so the first drawing's subcircuit is renamed {first.subckt} in the deck. "
        f"The kit cell is {relative(kit.netlist, root)}.",
        "",
        f"The same inputs drive all three cells with a straight ramp of {bench.slew * 1e12:g} ps from "
        f"{settings.slew_low_pct:g}% to {settings.slew_high_pct:g}%, and each output is loaded with "
        f"{bench.load * 1e15:g} fF. Each arc ramps one input while the other is held high. A delay runs from 50% "
        f"of the input to 50% of X, and the output slew from {settings.slew_low_pct:g}% to "
        f"{settings.slew_high_pct:g}% of X. The worst rise and fall rows give in parentheses the input that sets "
        "them in each cell.",
        "",
        "Each cell takes A and B through its own zero-volt source. The input capacitance of an arc is the "
        "charge that flows into the pin over the edge, divided by VDD. Because X switches on every arc, this "
        "includes the charge that the output couples back into the pin at the ramp and load above. The "
        "characteriser takes the same charge over VDD, but with the output unloaded and a ramp of "
        f"{settings.capacitance_slew * 1e12:g} ps, so its Liberty values can differ.",
        "",
        "The total energy of an edge is the charge that the cell draws from its own VPWR source over the edge, "
        "times VDD. The own energy leaves out the load's C V^2 on a rising output, so it is what the cell "
        "spends in itself. Leakage is the static power drawn from VPWR at an operating point in each input "
        f"state, with gmin at {settings.gmin:g} S. Area is the LEF SIZE.",
        "",
        f"The kit cell's pfets are pfet_01v8_hvt, which sr16 does not use, and its row is half as tall. "
        f"The ratio is the {own.name} figure over the {kit.name} figure, and the first drawing ratio is the "
        "first drawing's figure over the same kit figure.",
        "",
        *table(cells, found),
        "",
    ])


# Command

def measure(cells, ports, bench, models, folder):
    """Figures of every cell from one ngspice run in FOLDER, with its wall and CPU seconds"""
    label = f"kitpair/{bench.corner.name}"
    deck = write_deck(cells, ports, bench, models)
    start_wall = time.monotonic()
    start_cpu = cpu_seconds()
    text = run_deck(deck, folder, "kitpair", label)
    wall = time.monotonic() - start_wall
    cpu = cpu_seconds() - start_cpu
    results = read_output(text, label, [cell.role for cell in cells])
    return {cell.role: figures(results, cell.role, bench) for cell in cells}, wall, cpu


def corner_named(path, name):
    try:
        corners = read_corners(path)
    except CharError as error:
        raise SizingError(str(error)) from None
    for corner in corners:
        if corner.name == name:
            return corner
    raise SizingError(f"{path}: no corner {name}")


def parser():
    found = argparse.ArgumentParser(prog=GENERATOR, description="Set sr16_and2_1 and its first drawing beside "
                                    "sky130_fd_sc_hd__and2_1 from one ngspice run of all three extracted cells.")
    found.add_argument("--root", default=".", help="project root (default: .)")
    found.add_argument("--cell", default="sr16_and2_1")
    found.add_argument("--netlist", default="build/extracted/sr16_and2_1.spice")
    found.add_argument("--lef", default="lef/sr16_and2_1.lef")
    found.add_argument("--first-netlist", default="build/first/sr16_and2_1.spice",
                       help="extracted netlist of the first drawing (default: build/first/sr16_and2_1.spice)")
    found.add_argument("--first-commit", default=FIRST_COMMIT,
                       help=f"commit that holds the first drawing's LEF (default: {FIRST_COMMIT})")
    found.add_argument("--first-lef", default=FIRST_LEF,
                       help=f"path of the first drawing's LEF in that commit (default: {FIRST_LEF})")
    found.add_argument("--kit-cell", default="sky130_fd_sc_hd__and2_1")
    found.add_argument("--kit-netlist", default="build/extracted/sky130_fd_sc_hd__and2_1.spice")
    found.add_argument("--kit-lef", default=KIT_LEF)
    found.add_argument("--models", default=MODELS)
    found.add_argument("--limits", default="signoff/sr16.limits.toml", help="file that holds the corner")
    found.add_argument("--corner", default="tt_025C_1v80")
    found.add_argument("--settings", default="tech/sr16_char.toml")
    found.add_argument("--slew-ps", type=float, default=50, help="input slew, 20%% to 80%% (default: 50)")
    found.add_argument("--load-ff", type=float, default=5, help="output load (default: 5)")
    found.add_argument("--stop-ps", type=float, default=2000, help="length of each transient (default: 2000)")
    found.add_argument("--work", default="build/sizing/kitpair", help="folder of the ngspice run")
    found.add_argument("--output", default="doc/and2_1.md")
    return found


def setup(arguments):
    """The three cells, their port orders, the bench and the model library that ARGUMENTS name"""
    root = Path(arguments.root)
    name = arguments.cell
    own = Cell("sr16", name, name, root / expand(arguments.netlist), arguments.lef,
               read_area(root / expand(arguments.lef), name), name)
    short, first_area = committed_area(root, arguments.first_commit, arguments.first_lef, name)
    first = Cell("first", name, f"{name} first drawing ({short})", root / expand(arguments.first_netlist),
                 arguments.first_lef, first_area, f"{name}_first", short)
    kit_lef = expand(arguments.kit_lef)
    kit = Cell("kit", arguments.kit_cell, arguments.kit_cell, root / expand(arguments.kit_netlist), str(kit_lef),
               read_area(root / kit_lef, arguments.kit_cell), arguments.kit_cell)
    cells = (own, first, kit)
    ports = tuple(cell_ports(cell) for cell in cells)
    try:
        settings = read_settings(root / arguments.settings)
    except CharError as error:
        raise SizingError(str(error)) from None
    bench = Bench(corner_named(root / arguments.limits, arguments.corner), settings,
                  arguments.slew_ps * 1e-12, arguments.load_ff * 1e-15, arguments.stop_ps * 1e-12)
    return cells, ports, bench, expand(arguments.models)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    arguments = parser().parse_args(argv)
    command = " ".join([GENERATOR, *map(shlex.quote, argv)])
    root = Path(arguments.root)
    output = root / arguments.output

    # Leave the output out of the commit's changes, where it lies in the repository at all
    inside = output.resolve().is_relative_to(root.resolve())
    leave_out = [*STUDY_OUTPUTS, str(output.resolve().relative_to(root.resolve()))] if inside else STUDY_OUTPUTS

    try:
        cells, ports, bench, models = setup(arguments)
        made_on = commit(root, leave_out=leave_out)
        print(f"kitpair: {', '.join(cell.label for cell in cells)} at {bench.corner.name} in {arguments.work}",
              flush=True)
        found, wall, cpu = measure(cells, ports, bench, models, root / arguments.work)
        print(f"kitpair: ngspice took {wall:.1f} s wall and {cpu:.1f} s CPU", flush=True)
        text = document(cells, bench, found, command, made_on, wall, cpu, root)
    except (SizingError, ProvenanceError) as error:
        print(f"kitpair: {error}", file=sys.stderr, flush=True)
        return 2

    output.write_text(text)
    print(f"kitpair: wrote {output}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
