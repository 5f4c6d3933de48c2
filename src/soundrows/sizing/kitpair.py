"""sr16_and2_1 beside sky130_fd_sc_hd__and2_1, from one ngspice run of both extracted cells"""

import argparse
import os
import shlex
import sys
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
ROLES = ("sr16", "kit")
KIT_LEF = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
MODELS = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"

EDGE_FIGURES = ("delay", "slew", "charge")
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
    role: str
    name: str
    netlist: Path
    area: float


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


def read_cell(role, name, netlist, lef):
    netlist = Path(netlist)
    try:
        ports = read_ports(netlist, name)
    except CharError as error:
        raise SizingError(str(error)) from None
    if sorted(ports) != sorted(PORTS):
        raise SizingError(f"{netlist}: {name} has ports {' '.join(ports)}, not {' '.join(PORTS)}")
    return Cell(role, name, netlist, read_area(lef, name)), ports


# Deck

def node(port, role):
    """Circuit node of a port: inputs shared, each cell on its own supply and output"""
    return {"A": "a", "B": "b", "VGND": "0", "VNB": "0", "VPWR": f"vpwr_{role}", "VPB": f"vpwr_{role}",
            "X": f"x_{role}"}[port]


def level(value, vdd):
    return number(vdd if value else 0)


def hold(pin, value, vdd):
    return f"alter @v_{pin.lower()}[pulse] = [ {level(value, vdd)} {level(value, vdd)} 0 1p 1p 1 2 ]"


def settled(vector, value, bench):
    tolerance = number(bench.vdd * bench.settings.settle_pct / 100)
    return f"abs({vector} - {level(value, bench.vdd)}) < {tolerance}"


def edge_commands(arc, bench):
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
    for role in ROLES:
        out = f"x_{role}"
        tag = f"{arc.key}_{role}"
        lines += [
            f"if {settled(f'v({out})[length(v({out}))-1]', end, bench)}",
            f"  meas tran d_{tag} trig v({arc.pin.lower()}) val={half} {sense}=1 targ v({out}) val={half} {sense}=LAST",
            f"  meas tran s_{tag} trig v({out}) val={first} {sense}=LAST targ v({out}) val={second} {sense}=LAST",
            f"  meas tran q_{tag} integ i(v_vpwr_{role}) from=0 to={number(bench.stop)}",
            f"  echo \"{MARK} {arc.key} {role} delay=$&d_{tag} slew=$&s_{tag} charge=$&q_{tag}\"",
            "else",
            f"  echo \"{MARK} {arc.key} {role} unsettled\"",
            "end",
        ]
    return lines + ["destroy all"]


def leak_commands(state, bench):
    vdd = bench.vdd
    key = state_key(state)
    lines = [f"* A = {state[0]}, B = {state[1]}", hold("A", state[0], vdd), hold("B", state[1], vdd), "op"]
    for role in ROLES:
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
    """Deck of both cells side by side, each on its own supply and load, driven by the same inputs"""
    settings = bench.settings
    steps = bench.stop / settings.step(bench.slew)
    if steps > settings.max_steps:
        raise SizingError(f"a stop time of {bench.stop:g} s takes {steps:.3g} steps, more than {settings.max_steps}")
    if bench.stop <= settings.start + settings.ramp(bench.slew):
        raise SizingError(f"the stop time {bench.stop:g} s ends before the input ramp")

    lines = [f"* {cells[0].name} beside {cells[1].name} at {bench.corner.name}"]
    try:
        lines += model_lines(models, bench.corner.process)
    except CharError as error:
        raise SizingError(str(error)) from None
    lines += [f".include \"{cell.netlist.resolve()}\"" for cell in cells]
    lines += [
        f".temp {number(bench.corner.temp)}",
        f".option gmin={number(settings.gmin)}",
        "",
        "v_a a 0 pulse(0 0 0 1p 1p 1 2)",
        "v_b b 0 pulse(0 0 0 1p 1p 1 2)",
    ]
    for cell, order in zip(cells, ports):
        lines += [
            f"v_vpwr_{cell.role} vpwr_{cell.role} 0 {number(bench.vdd)}",
            f"x_{cell.role} {' '.join(node(port, cell.role) for port in order)} {cell.name}",
            f"c_{cell.role} x_{cell.role} 0 {number(bench.load)}",
        ]

    lines += ["", ".control", "set num_threads=1", ""]
    for arc in ARCS:
        lines += edge_commands(arc, bench) + [""]
    for state in STATES:
        lines += leak_commands(state, bench) + [""]
    lines += [f"echo \"{DONE}\"", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


# Output

def read_output(text, label):
    """{(point, role): {figure: value}} of every arc and leakage state of both cells, or SizingError"""
    lines, done = marked_lines(text, label, SizingError)
    expected = {arc.key: EDGE_FIGURES for arc in ARCS} | {state_key(state): LEAK_FIGURES for state in STATES}
    results = {}
    for line in lines:
        words = line.split()
        if len(words) < 4 or words[1] not in expected or words[2] not in ROLES:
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

    missing = [(point, role) for point in expected for role in ROLES if (point, role) not in results]
    if missing:
        raise SizingError(f"{label}: output is truncated: {len(missing)} of {2 * len(expected)} results missing, "
                          f"first {missing[0][0]} of {missing[0][1]}")
    if not done:
        raise SizingError(f"{label}: output is truncated: no end mark")
    return results


# Figures

def figures(results, role, bench):
    """Delay, slew, energy and leakage of one cell in SI units, keyed by arc or state"""
    found = {"delay": {}, "slew": {}, "energy": {}, "own energy": {}, "leakage": {}}
    swing_energy = bench.load * bench.vdd ** 2
    for arc in ARCS:
        values = results[(arc.key, role)]
        for name in ("delay", "slew"):
            if values[name] <= 0:
                raise SizingError(f"{role} {arc.label}: {name} is {values[name]:g} s, not positive")
            found[name][arc.key] = values[name]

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

    listed = [row(f"delay, {arc.label} (ps)", "delay", arc.key, 1e12) for arc in ARCS]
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
    roles = [cell.role for cell in cells]
    lines = [f"| figure | {cells[0].name} | {cells[1].name} | ratio |", "|---|---:|---:|---:|"]
    areas = {cell.role: cell.area for cell in cells}
    for label, values, arcs in [("area (um2)", areas, {})] + rows(found):
        shown = [f"{values[role]:.4g}" + (f" ({arcs[role].pin})" if role in arcs else "") for role in roles]
        first, second = (values[role] for role in roles)
        ratio = f"{first / second:.2f}" if second > 0 else "n/a"
        lines.append(f"| {label} | {shown[0]} | {shown[1]} | {ratio} |")
    return lines


def document(cells, bench, found, command, made_on, wall, cpu):
    own, kit = cells
    corner = bench.corner
    return "\n".join([
        f"<!-- Generated by {command} on commit {made_on}, from one ngspice run of {wall:.1f} s wall "
        f"and {cpu:.1f} s CPU. Do not edit. -->",
        "",
        f"# {own.name} beside {kit.name}",
        "",
        f"The table sets {own.name} beside the kit's {kit.name} at {corner.name} ({corner.process}, "
        f"{corner.vdd:g} V, {corner.temp:g} C). Both cells are the netlists that `signoff extract` writes "
        f"({own.netlist.name} and {kit.netlist.name}), and they are placed side by side in one ngspice deck "
        f"with the kit's {corner.process} models. The same inputs drive both cells with a straight ramp of "
        f"{bench.slew * 1e12:g} ps from {bench.settings.slew_low_pct:g}% to {bench.settings.slew_high_pct:g}%, "
        f"and each output is loaded with {bench.load * 1e15:g} fF.",
        "",
        "Each arc ramps one input while the other is held high. A delay runs from 50% of the input to 50% of X, "
        f"and the output slew from {bench.settings.slew_low_pct:g}% to {bench.settings.slew_high_pct:g}% of X. "
        "The worst rise and fall rows give in parentheses the input that sets them in each cell.",
        "",
        "The total energy of an edge is the charge that the cell draws from its own VPWR source over the edge, "
        "times VDD. The own energy leaves out the load's C V^2 on a rising output, so it is what the cell "
        "spends in itself. Leakage is the static power drawn from VPWR at an operating point in each input "
        f"state, with gmin at {bench.settings.gmin:g} S. Area is the LEF SIZE.",
        "",
        f"The kit cell's pfets are pfet_01v8_hvt, which sr16 does not use, and its row is half as tall. "
        f"The ratio is the {own.name} figure over the {kit.name} figure.",
        "",
        *table(cells, found),
        "",
    ])


# Command

def measure(cells, ports, bench, models, folder):
    """Figures of both cells from one ngspice run in FOLDER, with its wall and CPU seconds"""
    label = f"kitpair/{bench.corner.name}"
    deck = write_deck(cells, ports, bench, models)
    start_wall = time.monotonic()
    start_cpu = cpu_seconds()
    text = run_deck(deck, folder, "kitpair", label)
    wall = time.monotonic() - start_wall
    cpu = cpu_seconds() - start_cpu
    results = read_output(text, label)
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
    found = argparse.ArgumentParser(prog=GENERATOR, description="Set sr16_and2_1 beside sky130_fd_sc_hd__and2_1 "
                                    "from one ngspice run of both extracted cells.")
    found.add_argument("--root", default=".", help="project root (default: .)")
    found.add_argument("--cell", default="sr16_and2_1")
    found.add_argument("--netlist", default="build/extracted/sr16_and2_1.spice")
    found.add_argument("--lef", default="lef/sr16_and2_1.lef")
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
    """Both cells, their port orders, the bench and the model library that ARGUMENTS name"""
    root = Path(arguments.root)
    own, own_ports = read_cell("sr16", arguments.cell, root / expand(arguments.netlist), root / expand(arguments.lef))
    kit, kit_ports = read_cell("kit", arguments.kit_cell, root / expand(arguments.kit_netlist),
                               root / expand(arguments.kit_lef))
    try:
        settings = read_settings(root / arguments.settings)
    except CharError as error:
        raise SizingError(str(error)) from None
    bench = Bench(corner_named(root / arguments.limits, arguments.corner), settings,
                  arguments.slew_ps * 1e-12, arguments.load_ff * 1e-15, arguments.stop_ps * 1e-12)
    return (own, kit), (own_ports, kit_ports), bench, expand(arguments.models)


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
        print(f"kitpair: {cells[0].name} and {cells[1].name} at {bench.corner.name} in {arguments.work}", flush=True)
        found, wall, cpu = measure(cells, ports, bench, models, root / arguments.work)
        print(f"kitpair: ngspice took {wall:.1f} s wall and {cpu:.1f} s CPU", flush=True)
        text = document(cells, bench, found, command, made_on, wall, cpu)
    except (SizingError, ProvenanceError) as error:
        print(f"kitpair: {error}", file=sys.stderr, flush=True)
        return 2

    output.write_text(text)
    print(f"kitpair: wrote {output}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
