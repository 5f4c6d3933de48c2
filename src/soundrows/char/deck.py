"""ngspice decks for one job, and what they print"""

import os
import re
from pathlib import Path

from soundrows.char import CharError, read_text
from soundrows.char.plan import Leak, Unloaded

MARK = "@@"
DONE = f"{MARK} done"
FAILURES = re.compile(r"^\s*(error\b|.*\baborted\b|.*timestep too small|.*singular matrix)", re.I)
INCLUDE = re.compile(r'^\.include\s+"?([^"\s]+)"?\s*$', re.I)
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")

FIGURES = {
    "edge": ("stop", "delay", "transition", "charge", "i0"),
    "capacitance": ("stop", "charge"),
    "unloaded": ("stop", "charge", "i0"),
    "leak": ("power",),
}


def kit_init():
    """Commands of the kit's ngspice start-up file, libs.tech/ngspice/spinit under PDK_ROOT"""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CharError("PDK_ROOT is not set, so the kit's ngspice start-up file can't be found")
    text = read_text(Path(root) / "sky130A" / "libs.tech" / "ngspice" / "spinit", "kit's ngspice start-up file")
    lines = [line.strip() for line in text.splitlines() if line.strip() and not line.lstrip().startswith("*")]
    if not any(line.startswith("set ngbehavior=") for line in lines):
        raise CharError("the kit's ngspice start-up file sets no ngbehavior")
    return lines


def kit_model_library():
    """The kit's combined model library under PDK_ROOT"""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CharError("PDK_ROOT is not set, so the kit's model library can't be found")
    path = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise CharError(f"{path}: no such model library")
    return path


def spice_environment(folder):
    """Environment of an ngspice run in FOLDER that starts up as the kit's own setup does

    The kit's models are written for ngspice's HSPICE compatibility mode, and outside it some
    bins give other figures: a 2.52/0.18 um pfet_01v8 at ff, -40 C and 1.95 V leaks 2.78 pA
    instead of 0.0175 pA. ngspice reads .spiceinit from SPICE_USERINIT_DIR before the deck.
    """
    folder = Path(folder)
    try:
        (folder / ".spiceinit").write_text("\n".join(kit_init()) + "\n")
    except OSError as error:
        raise CharError(f"{folder}: can't write .spiceinit: {error.strerror}") from None
    return {**os.environ, "SPICE_USERINIT_DIR": str(folder.resolve())}


def kind_of(point):
    if isinstance(point, Leak):
        return "leak"
    if isinstance(point, Unloaded):
        return "unloaded"
    return "edge" if point.output else "capacitance"


def node(port):
    """Circuit node of a cell port: bodies on their rails, ground on 0"""
    return {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}.get(port, port.lower())


def number(value):
    return f"{value:.6g}"


def model_lines(models, process, whole=False):
    """The lines of one process section of the kit's model library

    Write the section's own lines, with each include made absolute, instead of a .lib call,
    because ngspice reads the file's other sections too on a .lib call, which costs 8 to 12 s.
    Leave out the legacy discrete models under corners/ and rescap/ as well unless WHOLE is
    set: they define neither nfet_01v8 nor pfet_01v8, so a cell that uses another device
    fails to load.
    """
    models = Path(models)
    if whole:
        return [f".lib \"{models}\" {process}"]
    text = read_text(models, "model library")
    match = re.search(rf"^\.lib\s+{re.escape(process)}\s*$(.*?)^\.endl\s+{re.escape(process)}\s*$", text,
                      re.M | re.S)
    if not match:
        raise CharError(f"{models}: no section {process}")

    lines = []
    for line in match.group(1).splitlines():
        include = INCLUDE.match(line)
        if include:
            path = include.group(1)
            if path.startswith(("corners/", "rescap/")):
                continue
            line = f".include \"{(models.parent / path).resolve()}\""
        lines.append(line)
    return lines


def write_deck(job, settings, models, whole_models=False):
    cell = job.cell
    corner = job.corner
    logic = cell.logic
    lines = [f"* {cell.name} at {corner.name}: {job.name}"]
    lines += model_lines(models, corner.process, whole_models)
    lines += [
        f".include \"{cell.netlist.resolve()}\"",
        f".temp {number(corner.temp)}",
        f".option gmin={number(settings.gmin)}",
        "",
        f"v_vpwr vpwr 0 {number(corner.vdd)}",
    ]
    lines += [f"v_{pin.lower()} {pin.lower()} 0 pulse(0 0 0 1p 1p 1 2)" for pin in logic.inputs]
    lines.append(f"xcell {' '.join(node(port) for port in cell.ports)} {cell.name}")
    lines += [f"c_{pin.lower()} {pin.lower()} 0 0" for pin in logic.outputs]
    lines += ["", ".control", "set num_threads=1"]

    for point in job.points:
        lines.append("")
        lines.append(f"* {point.key}")
        if isinstance(point, Leak):
            lines += leak_commands(point, cell, corner, settings)
        else:
            lines += edge_commands(point, cell, corner, settings)

    lines += ["", f"echo \"{DONE}\"", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def hold(pin, value, vdd):
    level = number(vdd if value else 0)
    return f"alter @v_{pin.lower()}[pulse] = [ {level} {level} 0 1p 1p 1 2 ]"


def settled(outputs, vdd, settings):
    """ngspice condition: every output within settle_pct of its rail at the last time point"""
    tolerance = number(vdd * settings.settle_pct / 100)
    terms = []
    for pin, value in outputs.items():
        vector = f"v({pin.lower()})"
        target = number(vdd if value else 0)
        terms.append(f"abs({vector}[length({vector})-1] - {target}) < {tolerance}")
    return " & ".join(terms) if terms else "1"


def edge_commands(edge, cell, corner, settings):
    logic = cell.logic
    vdd = corner.vdd
    state = dict(edge.state)
    start_level, end_level = (0, 1) if edge.rising else (1, 0)
    final = {**state, edge.pin: end_level}
    outputs = {pin: logic.value(pin, final) for pin in logic.outputs}

    ramp = settings.ramp(edge.slew)
    step = settings.step(edge.slew)
    lines = [f"alter @v_{edge.pin.lower()}[pulse] = [ {number(vdd * start_level)} {number(vdd * end_level)} "
             f"{number(settings.start)} {number(ramp)} {number(ramp)} 1 2 ]"]
    lines += [hold(pin, value, vdd) for pin, value in edge.state]
    lines += [f"alter c_{pin.lower()} {number(edge.load if pin == edge.output else 0)}" for pin in logic.outputs]

    stop = first_stop(edge, cell, settings)
    longest = last_stop(edge, cell, settings)
    if longest / step > settings.max_steps:
        raise CharError(f"{edge.key}: the last retry would take {longest / step:.3g} steps of {step:.3g} s, "
                        f"more than {settings.max_steps}")
    measures = edge_measures(edge, outputs, vdd, settings)
    condition = settled(outputs, vdd, settings)

    body = [f"echo \"{MARK} {edge.key} unsettled\""]
    for attempt in reversed(range(settings.settle_tries)):
        run_stop = number(stop * 2 ** attempt)
        inner = [f"tran {number(step)} {run_stop} 0 {number(step)}", f"if {condition}"]
        inner += ["  " + line for line in measures]
        inner += ["else", "  destroy all"] + ["  " + line for line in body] + ["end"]
        body = inner
    return lines + body + ["destroy all"]


def first_stop(edge, cell, settings):
    """Stop time of the first run, from a generous RC estimate of the output"""
    resistance = settings.stop_ohm_per_drive / cell.drive
    settle = settings.stop_time_constants * resistance * (edge.load + 10e-15)
    return settings.start + settings.ramp(edge.slew) + settle + 50e-12


def last_stop(edge, cell, settings):
    """Stop time of the last retry, each retry doubling the one before"""
    return first_stop(edge, cell, settings) * 2 ** (settings.settle_tries - 1)


def edge_measures(edge, outputs, vdd, settings):
    sense = "rise" if edge.rising else "fall"
    kind = kind_of(edge)
    lines = ["let m_stop = time[length(time)-1]"]
    supply = ["meas tran m_charge integ i(v_vpwr) from=0 to=$&m_stop", "let m_i0 = i(v_vpwr)[0]"]
    if kind == "edge":
        out = edge.output.lower()
        out_sense = "rise" if outputs[edge.output] else "fall"
        half = number(vdd * settings.delay_pct / 100)
        low = number(vdd * settings.slew_low_pct / 100)
        high = number(vdd * settings.slew_high_pct / 100)
        first, second = (low, high) if out_sense == "rise" else (high, low)
        lines += [
            f"meas tran m_delay trig v({edge.pin.lower()}) val={half} {sense}=1 "
            f"targ v({out}) val={half} {out_sense}=LAST",
            f"meas tran m_transition trig v({out}) val={first} {out_sense}=LAST "
            f"targ v({out}) val={second} {out_sense}=LAST",
        ] + supply
    elif kind == "unloaded":
        lines += supply
    else:
        lines.append(f"meas tran m_charge integ i(v_{edge.pin.lower()}) from=0 to=$&m_stop")
    printed = " ".join(f"{name}=$&m_{name}" for name in FIGURES[kind])
    return lines + [f"echo \"{MARK} {edge.key} {printed}\""]


def leak_commands(leak, cell, corner, settings):
    logic = cell.logic
    vdd = corner.vdd
    values = dict(leak.state)
    outputs = {pin: logic.value(pin, values) for pin in logic.outputs}
    lines = [hold(pin, value, vdd) for pin, value in leak.state]
    lines += [f"alter c_{pin.lower()} 0" for pin in logic.outputs]
    tolerance = number(vdd * settings.settle_pct / 100)
    terms = [f"abs(v({pin.lower()}) - {number(vdd if value else 0)}) < {tolerance}" for pin, value in outputs.items()]
    condition = " & ".join(terms) if terms else "1"
    return lines + [
        "op",
        f"if {condition}",
        f"  let m_power = -{number(vdd)} * i(v_vpwr)",
        f"  echo \"{MARK} {leak.key} power=$&m_power\"",
        "else",
        f"  echo \"{MARK} {leak.key} wrong-level\"",
        "end",
        "destroy all",
    ]


def marked_lines(text, label, error=CharError):
    """The marked lines of ngspice's output before the end mark, and whether the end mark came

    Raise ERROR on any line that shows a failed run.
    """
    for line in text.splitlines():
        if FAILURES.match(line):
            raise error(f"{label}: ngspice: {line.strip()}")
    lines = []
    done = False
    for line in text.splitlines():
        if not line.startswith(MARK):
            continue
        if line.strip() == DONE:
            done = True
            continue
        lines.append(line)
    return lines, done


def read_output(text, job, tries):
    """Figures of every point of JOB from ngspice's output, or CharError"""
    label = job.label
    lines, done = marked_lines(text, label)

    expected = {point.key: point for point in job.points}
    results = {}
    for line in lines:
        words = line.split()
        if len(words) < 3:
            raise CharError(f"{label}: can't read {line.strip()!r}")
        key = words[1]
        if key not in expected:
            raise CharError(f"{label}: unknown point in {line.strip()!r}")
        if key in results:
            raise CharError(f"{label}: {key} printed twice")
        if words[2] == "unsettled":
            raise CharError(f"{label}: {key}: the outputs did not settle within {tries} runs")
        if words[2] == "wrong-level":
            raise CharError(f"{label}: {key}: an output is not at the level its function gives")

        figures = {}
        for word in words[2:]:
            name, _, value = word.partition("=")
            if not NUMBER.fullmatch(value):
                raise CharError(f"{label}: {key}: {name} is not a number ({value!r})")
            figures[name] = float(value)
        wanted = FIGURES[kind_of(expected[key])]
        if sorted(figures) != sorted(wanted):
            raise CharError(f"{label}: {key}: printed {sorted(figures)}, not {sorted(wanted)}")
        results[key] = figures

    missing = [key for key in expected if key not in results]
    if missing:
        raise CharError(f"{label}: output is truncated: {len(missing)} of {len(expected)} points missing, "
                        f"first {missing[0]}")
    if not done:
        raise CharError(f"{label}: output is truncated: no end mark")
    return results
