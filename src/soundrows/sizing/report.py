"""Markdown section of the device-length study"""

import re

from soundrows.sizing import SizingError
from soundrows.sizing.length import misses

BEGIN = "<!-- begin device-length study -->"
END = "<!-- end device-length study -->"

PW = 1e12
PS = 1e12
FF = 1e15


def percent(new, old):
    return f"{(new / old - 1) * 100:+.0f}%"


def figure_row(figures, reference, chosen):
    sizes = figures.sizes
    if figures is chosen:
        verdict = "chosen"
    elif reference is None:
        verdict = ""
    else:
        missed = misses(figures, reference)
        verdict = "misses " + ", ".join(missed) if missed else "meets"
    return (f"| {sizes.pfet_length:g} | {sizes.pfet_width:g} | {sizes.nfet_length:g} | {sizes.nfet_width:g} "
            f"| {figures.leak_low * PW:.3g} | {figures.leak_high * PW:.3g} "
            f"| {figures.cell_rise * PS:.1f} | {figures.cell_fall * PS:.1f} "
            f"| {figures.rise_transition * PS:.1f} | {figures.fall_transition * PS:.1f} "
            f"| {figures.capacitance * FF:.2f} | {figures.energy * FF:.2f} | {verdict} |")


FIGURE_HEADER = [
    "| pfet L | pfet W | nfet L | nfet W | leakage A=0 (pW) | leakage A=1 (pW) | rise (ps) | fall (ps) "
    "| rise slew (ps) | fall slew (ps) | input cap (fF) | energy a cycle (fJ) | against the kit cell |",
    "|---|---|---|---|---|---|---|---|---|---|---|---|---|",
]


def inverter_section(run):
    study = run["study"]
    reference = run["reference"]
    typical = run["corners"][0]
    chosen = run["chosen"]
    base = run["base"]
    by_corner = run["figures"]

    lines = [
        f"### {study.cell} by length",
        "",
        f"Each row is {study.cell}'s extracted netlist with both devices resized, the drain and source "
        f"areas following the width. The pfet and nfet widths are the least, on a 0.01 um grid, that give "
        f"back the {study.baseline.pfet_width:g}/{study.baseline.pfet_length:g} um pfet's rise delay "
        f"({base.cell_rise * PS:.1f} ps) and the {study.baseline.nfet_width:g}/{study.baseline.nfet_length:g} um "
        f"nfet's fall delay ({base.cell_fall * PS:.1f} ps) at {typical}, each searched in turn twice. A width "
        f"stops at the widest that the 3-site cell can hold ({study.pfet_width_max:g} um pfet, "
        f"{study.nfet_width_max:g} um nfet). Delays and slews are at the table point "
        f"{run['slew'] * 1e9:.4g} ns, {run['load'] * 1e12:.4g} pF, the capacitance is the larger of the rise "
        "and fall input capacitance, and the energy a cycle is the internal energy of the rising and the "
        "falling output edge together, all as the characteriser measures them. The leakage comes from an "
        "operating point of the study's own with A low and high.",
        "",
        f"The limits are {study.reference_cell}'s figures in the kit's {typical} Liberty at its own table point "
        f"({reference['point']}): leakage "
        f"{reference['leak_low'] * PW:.4g} pW with A low and {reference['leak_high'] * PW:.4g} pW with A high, "
        f"rise {reference['cell_rise'] * PS:.1f} ps and fall {reference['cell_fall'] * PS:.1f} ps. Of the rows "
        "that meet all four at the typical corner, the one with the least input capacitance is chosen.",
        "",
        f"#### {typical}",
        "",
    ]
    lines += FIGURE_HEADER
    lines += [figure_row(figures, reference, chosen) for figures in by_corner[typical]]

    if chosen is None:
        lines += ["", "No row meets every limit."]
    else:
        lines += [
            "",
            f"The chosen sizes are a {chosen.sizes.pfet_width:g}/{chosen.sizes.pfet_length:g} um pfet and a "
            f"{chosen.sizes.nfet_width:g}/{chosen.sizes.nfet_length:g} um nfet. Against the baseline the input "
            f"capacitance grows by {percent(chosen.capacitance, base.capacitance)} and the energy a cycle by "
            f"{percent(chosen.energy, base.energy)}, while the leakage with A high falls "
            f"{base.leak_high / chosen.leak_high:.0f} times and with A low "
            f"{base.leak_low / chosen.leak_low:.1f} times.",
        ]

    for corner in run["corners"][1:]:
        lines += ["", f"#### {corner}", "", "The same sizes, with the kit cell's limits of the typical corner "
                  "left out.", ""]
        lines += FIGURE_HEADER
        lines += [figure_row(figures, None, chosen if chosen and figures.sizes == chosen.sizes else None)
                  for figures in by_corner[corner]]
    return lines


def device_section(run):
    devices = run["devices"]
    conditions = list(devices)
    rule = run["rule"]
    study = run["study"]
    typical = next((c for c in conditions if c.process == "tt" and c.temp == 25), None)
    if typical is None:
        raise SizingError("the device sweep has no tt 25 C run")

    def current(condition, kind, width, length, state="off"):
        for device, values in devices[condition].items():
            if (device.kind, device.width, device.length) == (kind, width, length):
                return values[state]
        raise SizingError(f"no {kind} {width:g}/{length:g} um at {condition.name}")

    lines = [
        "### Single devices",
        "",
        f"Each device has its gate and source at one rail and its drain at the other, at {study.device_vdd:g} V, "
        "with the drain and source areas that the cells draw. The off current has the gate at the source's rail "
        "and the on current at the other rail. The models are binned by width at 0.55, 1.0 and 3.0 um and by "
        "length at 0.18 um.",
        "",
    ]
    for kind in ("pfet", "nfet"):
        lengths = study.device_lengths
        lines += [
            f"#### {kind}_01v8 off current at tt, 25 C (pA), and on current (uA)",
            "",
            "| W (um) | " + " | ".join(f"off, L {length:g}" for length in lengths) + " | "
            + " | ".join(f"on, L {length:g}" for length in lengths) + " |",
            "|---|" + "---|" * (2 * len(lengths)),
        ]
        for width in study.device_widths[kind]:
            off = [f"{current(typical, kind, width, length) * 1e12:.3g}" for length in lengths]
            on = [f"{current(typical, kind, width, length, 'on') * 1e6:.4g}" for length in lengths]
            lines.append(f"| {width:g} | " + " | ".join(off) + " | " + " | ".join(on) + " |")

        shortest = min(lengths)
        length = rule[kind]
        lines += [
            "",
            f"#### {kind}_01v8 off current at L {shortest:g} over that at L {length:g}",
            "",
            "| W (um) | " + " | ".join(f"{c.process} {c.temp:g} C" for c in conditions) + " |",
            "|---|" + "---|" * len(conditions),
        ]
        if length == shortest:
            lines[-4] = f"#### {kind}_01v8 off current at L {shortest:g} over that at L {max(lengths):g}"
            length = max(lengths)
        for width in study.device_widths[kind]:
            ratios = [current(c, kind, width, shortest) / current(c, kind, width, length) for c in conditions]
            lines.append(f"| {width:g} | " + " | ".join(f"{ratio:.3g}" for ratio in ratios) + " |")
        lines.append("")
    return lines


def written_by(run):
    return (f"This section was written by `{run['command']}` on commit {run['commit']}, in "
            f"{run['wall']:.0f} s of wall time and {run['cpu']:.0f} CPU-s on {run['workers']} "
            "ngspice processes at once.")


def section(run):
    lines = [
        BEGIN,
        "<!-- Generated by python -m soundrows.sizing (make studies); do not edit between these marks -->",
        "",
        "## Device length",
        "",
        written_by(run),
        "",
    ]
    lines += inverter_section(run)
    lines.append("")
    lines += device_section(run)
    lines.append(END)
    return "\n".join(lines) + "\n"


def replace_section(text, new, begin=BEGIN, end=END, after=None, required=False):
    """TEXT with the section between the marks BEGIN and END replaced by NEW

    A document without the section gets NEW after the line AFTER when it holds that line, and
    at the end otherwise, or fails when the section is REQUIRED.
    """
    pattern = re.compile(re.escape(begin) + r".*?" + re.escape(end) + r"\n?", re.S)
    found = pattern.findall(text)
    if len(found) > 1:
        raise SizingError("the document holds the study's section more than once")
    if text.count(begin) != len(found) or text.count(end) != len(found):
        raise SizingError("the document holds an unmatched mark of the study's section")
    if found:
        return pattern.sub(lambda _: new, text)
    if required:
        raise SizingError(f"the document has no {begin} and {end} marks, so the section has no place")
    if after:
        lines = text.splitlines(keepends=True)
        for index, line in enumerate(lines):
            if line.strip() == after:
                rest = "".join(lines[index + 1:])
                gap = "\n" if rest and not rest.startswith("\n") else ""
                return "".join(lines[:index + 1]) + "\n" + new + gap + rest
    return text.rstrip("\n") + "\n\n" + new
