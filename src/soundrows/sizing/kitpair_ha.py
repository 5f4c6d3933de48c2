"""sr16_ha_1 beside sky130_fd_sc_hd__ha_1, from one ngspice run of both"""

import argparse
import re
import shlex
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from soundrows.char import CharError
from soundrows.char.__main__ import cpu_seconds
from soundrows.char.deck import DONE, MARK, NUMBER, marked_lines, model_lines, number
from soundrows.char.plan import read_ports, read_settings
from soundrows.provenance import ProvenanceError, commit
from soundrows.qa.errors import InputError
from soundrows.qa.library import read_macros
from soundrows.sizing import STUDY_OUTPUTS, SizingError
from soundrows.sizing.devices import run_deck
from soundrows.sizing.kitpair import KIT_LEF, MODELS, Bench, corner_named, expand, hold, level, relative, renamed, \
    settled

GENERATOR = "python -m soundrows.sizing.kitpair_ha"
PORTS = ("A", "B", "VGND", "VNB", "VPB", "VPWR", "COUT", "SUM")
INPUTS = ("A", "B")
OUTPUTS = ("SUM", "COUT")
ROLES = ("sr16", "kit")
DEVICE = re.compile(r"\bsky130_fd_pr__\w+")


def logic(a, b):
    """Levels of the outputs at inputs A and B"""
    return {"SUM": a ^ b, "COUT": a & b}


def sense(rising):
    return "rise" if rising else "fall"


@dataclass(frozen=True)
class Arc:
    """PIN ramps while the other input is held at SIDE"""

    pin: str
    rising: bool
    side: int

    @property
    def other(self):
        return "B" if self.pin == "A" else "A"

    def inputs(self, value):
        return (value, self.side) if self.pin == "A" else (self.side, value)

    @property
    def after(self):
        return logic(*self.inputs(int(self.rising)))

    @property
    def switched(self):
        """{output: whether it rises} of every output that the edge switches"""
        before = logic(*self.inputs(int(not self.rising)))
        return {out: bool(self.after[out]) for out in OUTPUTS if before[out] != self.after[out]}

    @property
    def key(self):
        return f"{self.pin}_{sense(self.rising)}_{self.other}{self.side}"

    @property
    def label(self):
        return f"{self.pin} {sense(self.rising)}, {self.other} {'high' if self.side else 'low'}"

    @property
    def effect(self):
        return " and ".join(f"{out} {sense(rises)}" for out, rises in self.switched.items())


ARCS = tuple(Arc(pin, rising, side) for pin in INPUTS for rising in (True, False) for side in (0, 1))
STATES = ((0, 0), (0, 1), (1, 0), (1, 1))


def state_key(state):
    return f"leak_A{state[0]}B{state[1]}"


def state_label(state):
    return f"A = {state[0]}, B = {state[1]}"


def edge_figures(arc):
    names = [f"{figure}_{out.lower()}" for out in arc.switched for figure in ("delay", "slew")]
    return (*names, "charge", "input")


@dataclass(frozen=True)
class Cell:
    """A cell as its column shows it, with its size where a LEF gives one"""

    role: str
    name: str
    netlist: Path
    lef: str
    size: tuple | None

    @property
    def area(self):
        return round(self.size[0] * self.size[1], 6) if self.size else None


def read_size(lef, macro):
    """(width, height) in um of MACRO from the SIZE in LEF"""
    try:
        macros, _ = read_macros(lef)
    except InputError as error:
        raise SizingError(str(error)) from None
    if macro not in macros:
        raise SizingError(f"{lef}: no macro {macro}")
    return macros[macro].width, macros[macro].height


def definition(cell):
    """Deck lines of the subcircuit of CELL, copied alone out of its netlist"""
    return [f"* {cell.netlist.resolve()}", *renamed(cell.netlist, cell.name, cell.name)]


def cell_ports(cell):
    """Port order of CELL in its netlist"""
    try:
        ports = read_ports(cell.netlist, cell.name)
    except CharError as error:
        raise SizingError(str(error)) from None
    if sorted(ports) != sorted(PORTS):
        raise SizingError(f"{cell.netlist}: {cell.name} has ports {' '.join(ports)}, not {' '.join(PORTS)}")
    definition(cell)
    return ports


def first_line(netlist):
    try:
        with open(netlist, errors="replace") as stream:
            return stream.readline()
    except OSError as error:
        raise SizingError(f"{netlist}: can't read the netlist: {error.strerror}") from None


def netlist_kind(netlist):
    """How NETLIST was made, as its first line tells"""
    line = first_line(netlist)
    if "extracted by" in line:
        return "extracted"
    if line.startswith("** sch_path"):
        return "schematic"
    return "other"


KINDS = {"extracted": "an extracted netlist that `signoff extract` writes",
         "schematic": "its schematic netlist, which holds no parasitics", "other": "a netlist"}


def source_sentence(own, kit, root):
    kinds = [netlist_kind(cell.netlist) for cell in (own, kit)]
    if kinds == ["extracted", "extracted"]:
        return (f"The sr16 cell is {relative(own.netlist, root)} and the kit cell is {relative(kit.netlist, root)}, "
                "both extracted netlists that `signoff extract` writes.")
    return (f"The sr16 cell is {relative(own.netlist, root)}, {KINDS[kinds[0]]}, and the kit cell is "
            f"{relative(kit.netlist, root)}, {KINDS[kinds[1]]}.")


def pass_inputs(cell):
    """Inputs of CELL that reach a drain or source of one of its devices"""
    found = set()
    for line in renamed(cell.netlist, cell.name, cell.name)[1:-1]:
        words = line.split()
        if len(words) > 5 and words[0][0] in "XxMm" and DEVICE.fullmatch(words[5]):
            found |= {words[1], words[3]} & set(INPUTS)
    return [pin for pin in INPUTS if pin in found]


def devices(netlist):
    try:
        return set(DEVICE.findall(Path(netlist).read_text(errors="replace")))
    except OSError as error:
        raise SizingError(f"{netlist}: can't read the netlist: {error.strerror}") from None


# Deck

def node(port, role):
    """Circuit node of a port: each cell on its own input sense sources, supply and outputs"""
    if port in ("VGND", "VNB"):
        return "0"
    if port in ("VPWR", "VPB"):
        return f"vpwr_{role}"
    return f"{port.lower()}_{role}"


def guarded(body, levels, vector, failure, bench):
    """BODY run only where every output sits at its level in LEVELS, else FAILURE and the first output that does not"""
    lines = body
    for out in reversed(OUTPUTS):
        lines = [f"if {settled(vector(out), levels[out], bench)}", *(f"  {line}" for line in lines), "else",
                 f"  echo \"{failure} {out}\"", "end"]
    return lines


def edge_commands(arc, bench, roles):
    settings = bench.settings
    vdd = bench.vdd
    ramp = settings.ramp(bench.slew)
    step = settings.step(bench.slew)
    start, end = (0, 1) if arc.rising else (1, 0)
    half = number(vdd * settings.delay_pct / 100)
    low = number(vdd * settings.slew_low_pct / 100)
    high = number(vdd * settings.slew_high_pct / 100)
    stop = number(bench.stop)

    lines = [
        f"* {arc.label}: {arc.effect}",
        f"alter @v_{arc.pin.lower()}[pulse] = [ {level(start, vdd)} {level(end, vdd)} "
        f"{number(settings.start)} {number(ramp)} {number(ramp)} 1 2 ]",
        hold(arc.other, arc.side, vdd),
        f"tran {number(step)} {stop} 0 {number(step)}",
    ]
    for role in roles:
        tag = f"{arc.key}_{role}"
        body = []
        printed = []
        for out, rises in arc.switched.items():
            net = f"v({out.lower()}_{role})"
            name = f"{out.lower()}_{tag}"
            first, second = (low, high) if rises else (high, low)
            body += [
                f"meas tran d_{name} trig v({arc.pin.lower()}) val={half} {sense(arc.rising)}=1 "
                f"targ {net} val={half} {sense(rises)}=LAST",
                f"meas tran s_{name} trig {net} val={first} {sense(rises)}=LAST "
                f"targ {net} val={second} {sense(rises)}=LAST",
            ]
            printed += [f"delay_{out.lower()}=$&d_{name}", f"slew_{out.lower()}=$&s_{name}"]
        body += [
            f"meas tran q_{tag} integ i(v_vpwr_{role}) from=0 to={stop}",
            f"meas tran p_{tag} integ i(v_{arc.pin.lower()}_{role}) from=0 to={stop}",
            f"echo \"{MARK} {arc.key} {role} {' '.join(printed)} charge=$&q_{tag} input=$&p_{tag}\"",
        ]

        def last(out):
            return f"v({out.lower()}_{role})[length(v({out.lower()}_{role}))-1]"

        lines += guarded(body, arc.after, last, f"{MARK} {arc.key} {role} unsettled", bench)
    return lines + ["destroy all"]


def leak_commands(state, bench, roles):
    vdd = bench.vdd
    key = state_key(state)
    lines = [f"* {state_label(state)}", hold("A", state[0], vdd), hold("B", state[1], vdd), "op"]
    for role in roles:
        body = [f"let p_{role} = -{number(vdd)} * i(v_vpwr_{role})", f"echo \"{MARK} {key} {role} power=$&p_{role}\""]
        lines += guarded(body, logic(*state), lambda out: f"v({out.lower()}_{role})",
                         f"{MARK} {key} {role} wrong-level", bench)
    return lines + ["destroy all"]


def write_deck(cells, ports, bench, models):
    """Deck of the cells side by side, each on its own supply and loads, driven by the same inputs"""
    settings = bench.settings
    steps = bench.stop / settings.step(bench.slew)
    if steps > settings.max_steps:
        raise SizingError(f"a stop time of {bench.stop:g} s takes {steps:.3g} steps, more than {settings.max_steps}")
    if bench.stop <= settings.start + settings.ramp(bench.slew):
        raise SizingError(f"the stop time {bench.stop:g} s ends before the input ramp")

    names = [cell.name for cell in cells]
    if len(set(names)) != len(names):
        raise SizingError(f"the deck would define a subcircuit twice ({' '.join(names)})")

    lines = [f"* {' and '.join(names[:-1])} beside {names[-1]} at {bench.corner.name}"]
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
            f"x_{cell.role} {' '.join(node(port, cell.role) for port in order)} {cell.name}",
        ]
        lines += [f"c_{cell.role}_{out.lower()} {node(out, cell.role)} 0 {number(bench.load)}" for out in OUTPUTS]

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
    expected = {arc.key: edge_figures(arc) for arc in ARCS} | {state_key(state): ("power",) for state in STATES}
    results = {}
    for line in lines:
        words = line.split()
        if len(words) < 4 or words[1] not in expected or words[2] not in roles:
            raise SizingError(f"{label}: can't read {line.strip()!r}")
        key = (words[1], words[2])
        if key in results:
            raise SizingError(f"{label}: {key[0]} of {key[1]} printed twice")
        if words[3] in ("unsettled", "wrong-level"):
            out = words[4] if len(words) == 5 and words[4] in OUTPUTS else "an output"
            if words[3] == "unsettled":
                raise SizingError(f"{label}: {key[0]}: {out} of {key[1]} did not settle at its new level "
                                  "before the stop time")
            raise SizingError(f"{label}: {key[0]}: {out} of {key[1]} is not at the level of its function")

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
    """Input capacitance, delay, slew, energy and leakage of one cell in SI units

    Delay and slew are keyed by (arc key, output), the others by arc or state key.
    """
    found = {"input capacitance": {}, "delay": {}, "slew": {}, "energy": {}, "own energy": {}, "leakage": {}}
    swing_energy = bench.load * bench.vdd ** 2
    for arc in ARCS:
        values = results[(arc.key, role)]
        for out in arc.switched:
            for name in ("delay", "slew"):
                value = values[f"{name}_{out.lower()}"]
                if value <= 0:
                    raise SizingError(f"{role} {arc.label}: {name} to {out} is {value:g} s, not positive")
                found[name][(arc.key, out)] = value

        # Take the charge into the pin on a falling input with its sign turned
        capacitance = values["input"] / bench.vdd * (1 if arc.rising else -1)
        if capacitance <= 0:
            raise SizingError(f"{role} {arc.label}: the input drew {values['input']:g} C, so its capacitance "
                              f"is not positive")
        found["input capacitance"][arc.key] = capacitance

        # Take the charge into the source's positive node as drawn from it, and one load per rising output
        energy = -values["charge"] * bench.vdd
        found["energy"][arc.key] = energy
        found["own energy"][arc.key] = energy - swing_energy * sum(arc.switched.values())
    for state in STATES:
        power = results[(state_key(state), role)]["power"]
        if power <= 0:
            raise SizingError(f"{role} {state_label(state)}: leakage is {power:g} W, not positive")
        found["leakage"][state_key(state)] = power
    return found


def worst(values, points):
    """((arc, output), value) of the greatest of VALUES over POINTS, the earlier point on a tie"""
    if not points:
        raise SizingError("no arc to take the worst of")
    chosen = max(points, key=lambda point: values[(point[0].key, point[1])])
    return chosen, values[(chosen[0].key, chosen[1])]


def timing_rows(found, name):
    """(first column, second column, {role: value}, {role: note}) of each arc and output, in ps"""
    listed = [(arc.label, f"{out} {sense(rises)}", {role: found[role][name][(arc.key, out)] * 1e12 for role in found},
               {}) for arc in ARCS for out, rises in arc.switched.items()]
    if name != "delay":
        return listed
    for out in OUTPUTS:
        for rising in (True, False):
            points = [(arc, out) for arc in ARCS if arc.switched.get(out) == rising]
            picks = {role: worst(found[role]["delay"], points) for role in found}
            listed.append(("worst", f"{out} {sense(rising)}",
                           {role: value * 1e12 for role, (_, value) in picks.items()},
                           {role: arc.label for role, ((arc, _), _) in picks.items()}))
    return listed


def edge_rows(found, name, scale):
    return [(arc.label, arc.effect, {role: found[role][name][arc.key] * scale for role in found}, {})
            for arc in ARCS]


def leak_rows(found):
    rows = []
    for state in STATES:
        levels = logic(*state)
        rows.append((state_label(state), ", ".join(f"{out} = {levels[out]}" for out in OUTPUTS),
                     {role: found[role]["leakage"][state_key(state)] * 1e12 for role in found}, {}))
    return rows


def shown(value, note=""):
    if value is None:
        return "not given"
    return f"{value:.4g}" + (f" ({note})" if note else "")


def table(cells, heads, listed):
    """Rows of both cells' figures under HEADS, then the ratio of the sr16 figure to the kit figure"""
    own, kit = cells
    lines = [f"| {' | '.join(heads)} | {own.name} | {kit.name} | ratio |",
             "|" + "---|" * len(heads) + "---:|---:|---:|"]
    for *labels, values, notes in listed:
        columns = [shown(values[cell.role], notes.get(cell.role, "")) for cell in cells]
        mine, base = values[own.role], values[kit.role]
        columns.append(f"{mine / base:.2f}" if mine is not None and base and base > 0 else "n/a")
        lines.append(f"| {' | '.join([*labels, *columns])} |")
    return lines


def size_sentence(own, kit):
    if own.size is None:
        return (f"This run leaves out the area of {own.name}, so its area row gives none. The kit cell's area "
                f"comes from the SIZE in {kit.lef}.")
    return f"Areas come from the SIZE in {own.lef} and in {kit.lef}."


def kit_sentence(own, kit):
    only = sorted(name.removeprefix("sky130_fd_pr__") for name in devices(kit.netlist) - devices(own.netlist))
    parts = []
    if only:
        parts.append(f"The kit cell uses {' and '.join(only)}, which {own.name} does not.")
    if own.size and kit.size and own.size[1] != kit.size[1]:
        parts.append(f"Its row is {kit.size[1]:g} um tall, against {own.size[1]:g} um for {own.name}.")
    parts.append(f"The ratio is the {own.name} figure over the {kit.name} figure.")
    return " ".join(parts)


def pass_paragraph(cell):
    """A paragraph on inputs of CELL that reach its devices' drains and sources, where it has any"""
    pins = pass_inputs(cell)
    if not pins:
        return []
    return ["", f"In {cell.name}, {' and '.join(pins)} also {'reaches' if len(pins) == 1 else 'reach'} the drain "
            "or source of pass devices, so an input edge can charge internal nodes through them from the input source "
            "instead of VPWR. That charge counts in the input capacitance and not in the energy, and the own energy "
            "of such an edge can fall below zero."]


def document(cells, bench, found, command, made_on, wall, cpu, root):
    own, kit = cells
    corner = bench.corner
    settings = bench.settings
    return "\n".join([
        f"<!-- Generated by {command} on commit {made_on}, from one ngspice run of {wall:.1f} s wall "
        f"and {cpu:.1f} s CPU. Do not edit. -->",
        "",
        f"# {own.name} beside {kit.name}",
        "",
        f"The tables set {own.name} beside the kit's {kit.name} at {corner.name} ({corner.process}, "
        f"{corner.vdd:g} V, {corner.temp:g} C). {source_sentence(own, kit, root)} Both cells are placed side by "
        f"side in one ngspice deck with the kit's {corner.process} models, each on its own supply source. "
        f"{size_sentence(own, kit)}",
        "",
        f"The same inputs drive both cells with a straight ramp of {bench.slew * 1e12:g} ps from "
        f"{settings.slew_low_pct:g}% to {settings.slew_high_pct:g}%, and SUM and COUT are each loaded with "
        f"{bench.load * 1e15:g} fF. Each arc ramps one input while the other is held at a fixed level. COUT "
        "switches only while the other input is high, and SUM switches at either level of it, so every input "
        "edge is run twice, once with the other input low and once with it high.",
        "",
        f"{kit_sentence(own, kit)}",
        "",
        "## Delay and slew",
        "",
        f"A delay runs from {settings.delay_pct:g}% of the input to {settings.delay_pct:g}% of the output, and "
        f"the output slew from {settings.slew_low_pct:g}% to {settings.slew_high_pct:g}% of the output. Each "
        "row names the input edge, the level of the other input and the output edge that it causes. The worst "
        "rows take the slowest arc of each output edge in each cell and name that arc in parentheses.",
        "",
        *table(cells, ("delay (ps)", "output edge"), timing_rows(found, "delay")),
        "",
        *table(cells, ("output slew (ps)", "output edge"), timing_rows(found, "slew")),
        "",
        "## Energy",
        "",
        "The total energy of an input edge is the charge that the cell draws from its own VPWR source over the "
        "edge, times VDD. Each row is one input edge, and the output edges column names every output edge that "
        "it causes. Where the other input is high, the edge switches both SUM and COUT, and the row holds the "
        "energy of both output edges together, counted once. The own energy leaves out the load's C V^2 of "
        "each rising output. The energy that a driver spends on an "
        "input is not in these rows, and it follows from the input capacitance below.",
        *pass_paragraph(own),
        "",
        *table(cells, ("own energy (fJ)", "output edges"), edge_rows(found, "own energy", 1e15)),
        "",
        *table(cells, ("total energy (fJ)", "output edges"), edge_rows(found, "energy", 1e15)),
        "",
        "## Input capacitance",
        "",
        "Each cell takes A and B through its own zero-volt source. The input capacitance of an arc is the "
        "charge that flows into the pin over the edge, divided by VDD. Because at least one output switches on "
        "every arc, this includes the charge that the outputs couple back into the pin at the ramp and loads "
        "above. The characteriser takes the same charge over VDD, but with the outputs unloaded and a ramp of "
        f"{settings.capacitance_slew * 1e12:g} ps, so its Liberty values can differ.",
        "",
        *table(cells, ("input capacitance (fF)", "output edges"), edge_rows(found, "input capacitance", 1e15)),
        "",
        "## Leakage and area",
        "",
        "Leakage is the static power drawn from VPWR at an operating point in each input state, with gmin at "
        f"{settings.gmin:g} S.",
        "",
        *table(cells, ("leakage (pW)", "outputs"), leak_rows(found)),
        "",
        *table(cells, ("figure",), [("area (um2)", {cell.role: cell.area for cell in cells}, {})]),
        "",
    ])


# Command

def measure(cells, ports, bench, models, folder):
    """Figures of both cells from one ngspice run in FOLDER, with its wall and CPU seconds"""
    label = f"kitpair_ha/{bench.corner.name}"
    deck = write_deck(cells, ports, bench, models)
    start_wall = time.monotonic()
    start_cpu = cpu_seconds()
    text = run_deck(deck, folder, "kitpair_ha", label)
    wall = time.monotonic() - start_wall
    cpu = cpu_seconds() - start_cpu
    results = read_output(text, label, [cell.role for cell in cells])
    return {cell.role: figures(results, cell.role, bench) for cell in cells}, wall, cpu


def parser():
    found = argparse.ArgumentParser(prog=GENERATOR, description="Set sr16_ha_1 beside sky130_fd_sc_hd__ha_1 "
                                    "from one ngspice run of both extracted cells.")
    found.add_argument("--root", default=".", help="project root (default: .)")
    found.add_argument("--cell", default="sr16_ha_1")
    found.add_argument("--netlist", default="build/extracted/sr16_ha_1.spice")
    found.add_argument("--lef", default="lef/sr16_ha_1.lef")
    found.add_argument("--no-area", action="store_true",
                       help="leave out the sr16 area, for a trial before the cell has a LEF")
    found.add_argument("--kit-cell", default="sky130_fd_sc_hd__ha_1")
    found.add_argument("--kit-netlist", default="build/extracted/sky130_fd_sc_hd__ha_1.spice")
    found.add_argument("--kit-lef", default=KIT_LEF)
    found.add_argument("--models", default=MODELS)
    found.add_argument("--limits", default="signoff/sr16.limits.toml", help="file that holds the corner")
    found.add_argument("--corner", default="tt_025C_1v80")
    found.add_argument("--settings", default="tech/sr16_char.toml")
    found.add_argument("--slew-ps", type=float, default=50, help="input slew, 20%% to 80%% (default: 50)")
    found.add_argument("--load-ff", type=float, default=5, help="load on each output (default: 5)")
    found.add_argument("--stop-ps", type=float, default=2000, help="length of each transient (default: 2000)")
    found.add_argument("--work", default="build/sizing/kitpair_ha", help="folder of the ngspice run")
    found.add_argument("--output", default="doc/ha_1.md")
    return found


def setup(arguments):
    """Both cells, their port orders, the bench and the model library that ARGUMENTS name"""
    root = Path(arguments.root)
    name = arguments.cell
    size = None if arguments.no_area else read_size(root / expand(arguments.lef), name)
    own = Cell("sr16", name, root / expand(arguments.netlist), arguments.lef, size)
    kit_lef = expand(arguments.kit_lef)
    kit = Cell("kit", arguments.kit_cell, root / expand(arguments.kit_netlist), arguments.kit_lef,
               read_size(root / kit_lef, arguments.kit_cell))
    cells = (own, kit)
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
        print(f"kitpair_ha: {' and '.join(cell.name for cell in cells)} at {bench.corner.name} in {arguments.work}",
              flush=True)
        found, wall, cpu = measure(cells, ports, bench, models, root / arguments.work)
        print(f"kitpair_ha: ngspice took {wall:.1f} s wall and {cpu:.1f} s CPU", flush=True)
        text = document(cells, bench, found, command, made_on, wall, cpu, root)
    except (SizingError, ProvenanceError) as error:
        print(f"kitpair_ha: {error}", file=sys.stderr, flush=True)
        return 2

    output.write_text(text)
    print(f"kitpair_ha: wrote {output}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
