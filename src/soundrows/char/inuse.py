"""sr16_ha_1's A-to-SUM delay in use against the shipped Liberty"""

import argparse
import math
import os
import re
import sys
from bisect import bisect_right
from pathlib import Path

from soundrows.char import CharError, read_text
from soundrows.char.specify import read_library, text

CELL = "sr16_ha_1"
DRIVERS = ("and", "inv", "tie", "shared", "mixed")
SLEW_NS = 0.05
LOAD_PF = 0.005
SHARE = 0.05
FLOOR_PS = 2.0
MEASURE = re.compile(r"^\s*(d_\w+)\s*=\s*(\S+)", re.M)
NAME = re.compile(r"d_([a-z]+)_b([01])_a([rf])$")


def case_names():
    return [f"d_{driver}_b{level}_a{edge}" for edge in "rf" for driver in DRIVERS for level in "10"]


def read_delays(log):
    """Measured delays in ps by case name, from the deck's output"""
    found = {}
    for name, word in MEASURE.findall(log):
        if name in found:
            raise CharError(f"{name} is printed twice")
        try:
            seconds = float(word)
        except ValueError:
            raise CharError(f"{name} = {word} is not a number") from None
        if not 0 < seconds < 1e-8:
            raise CharError(f"{name} = {word} is no delay of a 4 ns run")
        found[name] = seconds * 1e12
    missing = [name for name in case_names() if name not in found]
    if missing:
        raise CharError(f"the run printed no {', '.join(missing)}")
    unknown = sorted(set(found) - set(case_names()))
    if unknown:
        raise CharError(f"the run printed {', '.join(unknown)}, which no case names")
    return found


def interpolate(indices, value):
    """Interval of INDICES that STA uses at VALUE, and the fraction along it"""
    if len(indices) < 2:
        raise CharError("a table axis has fewer than two points")
    if any(high <= low for low, high in zip(indices, indices[1:])):
        raise CharError(f"a table index does not rise: {', '.join(map(str, indices))}")
    i = min(max(bisect_right(indices, value) - 1, 0), len(indices) - 2)
    low, high = indices[i], indices[i + 1]
    return i, (value - low) / (high - low)


def numbers(value):
    items = value if isinstance(value, list) else [value]
    out = []
    for item in items:
        for word in text(item).replace("\\\n", "").split(","):
            try:
                out.append(float(word))
            except ValueError:
                raise CharError(f"{word.strip()!r} in a table is not a number") from None
    return out


def table_value(timing, name, slew, load):
    """Bilinear value of one delay table at SLEW (ns) and LOAD (pF), extrapolated as STA does"""
    tables = timing.get_groups(name)
    if len(tables) != 1:
        raise CharError(f"{len(tables)} {name} tables, not one")
    table = tables[0]
    try:
        slews, loads = numbers(table["index_1"]), numbers(table["index_2"])
        rows = table["values"]
    except KeyError as error:
        raise CharError(f"{name} has no {error.args[0]}") from None
    values = [numbers(row) for row in (rows if isinstance(rows, list) else [rows])]
    if len(values) != len(slews) or any(len(row) != len(loads) for row in values):
        raise CharError(f"{name} has values of another shape than its indices")
    i, x = interpolate(slews, slew)
    j, y = interpolate(loads, load)
    return ((1 - x) * (1 - y) * values[i][j] + x * (1 - y) * values[i + 1][j]
            + (1 - x) * y * values[i][j + 1] + x * y * values[i + 1][j + 1])


def check_units(library):
    time = text(library["time_unit"]) if "time_unit" in library else None
    if time != "1ns":
        raise CharError(f"time_unit is {time}, not 1ns")
    load = library.get_attributes("capacitive_load_unit")
    pair = [text(item) for item in load[0]] if len(load) == 1 and isinstance(load[0], list) else []
    if len(pair) != 2 or pair[1].lower() != "pf" or pair[0] not in ("1", "1.0"):
        raise CharError(f"capacitive_load_unit is {load or 'missing'}, not 1 pf")


def check_corner(library, vdd, temp):
    """The Liberty must be the one of the corner that signoff simulated"""
    try:
        nominal = float(library["nom_voltage"]), float(library["nom_temperature"])
    except (KeyError, ValueError, TypeError):
        raise CharError("the Liberty gives no nom_voltage and nom_temperature") from None
    if not all(math.isfinite(x) for x in nominal):
        raise CharError("the Liberty's nom_voltage or nom_temperature is not a finite number")
    if abs(nominal[0] - vdd) > 1e-6 or abs(nominal[1] - temp) > 1e-6:
        raise CharError(f"the Liberty is at {nominal[0]} V and {nominal[1]} C, the run at {vdd} V and {temp} C")


def arc_timing(library):
    """Timing groups of A to SUM, by the level of B"""
    cells = [c for c in library.get_groups("cell") if text(c.args[0]) == CELL]
    if len(cells) != 1:
        raise CharError(f"{len(cells)} cells named {CELL}, not one")
    pins = [p for p in cells[0].get_groups("pin") if text(p.args[0]) == "SUM"]
    if len(pins) != 1:
        raise CharError(f"{CELL} has {len(pins)} pins SUM, not one")
    groups = {}
    for timing in pins[0].get_groups("timing"):
        if "related_pin" not in timing or text(timing["related_pin"]) != "A":
            continue
        when = text(timing["when"]).replace(" ", "") if "when" in timing else ""
        level = {"B": "1", "!B": "0"}.get(when)
        if level is None:
            raise CharError(f"A to SUM has a timing group when {when or 'always'}, not when B or !B")
        if level in groups:
            raise CharError(f"A to SUM has two timing groups when {when}")
        groups[level] = timing
    if set(groups) != {"0", "1"}:
        raise CharError("A to SUM lacks a timing group when B or when !B")
    return groups


def compare(delays, library):
    """Lines of figures: each case's delay, the table's and the error over its bar"""
    groups = arc_timing(library)
    lines = []
    for name in case_names():
        driver, level, edge = NAME.match(name).groups()
        sum_rises = (edge == "r") != (level == "1")
        table = "cell_rise" if sum_rises else "cell_fall"
        try:
            listed = table_value(groups[level], table, SLEW_NS, LOAD_PF) * 1000
        except CharError as error:
            raise CharError(f"A to SUM when {'B' if level == '1' else '!B'}: {error}") from None
        used = delays[name]
        bar = max(SHARE * used, FLOOR_PS)
        case = name[2:]
        lines.append(f"use_{case} = {used:.2f}")
        lines.append(f"lib_{case} = {listed:.2f}")
        lines.append(f"err_{case} = {abs(used - listed) / bar:.3f}")
        lines.append(f"a_sum_error = {abs(used - listed) / bar:.3f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m soundrows.char.inuse", description=__doc__)
    parser.add_argument("--log", help="the deck's output (default: $SIGNOFF_DIR/run.log)")
    parser.add_argument("--liberty", help="the Liberty (default: lib/sr16__$SIGNOFF_CORNER.lib)")
    args = parser.parse_args(argv)

    try:
        environment = {key: os.environ.get(f"SIGNOFF_{key}") for key in ("DIR", "CORNER", "VDD", "TEMP")}
        log = args.log or (environment["DIR"] and str(Path(environment["DIR"]) / "run.log"))
        liberty = args.liberty or (environment["CORNER"] and f"lib/sr16__{environment['CORNER']}.lib")
        if not log or not liberty:
            raise CharError("no run.log or Liberty: set SIGNOFF_DIR and SIGNOFF_CORNER, or --log and --liberty")
        if environment["VDD"] is None or environment["TEMP"] is None:
            raise CharError("SIGNOFF_VDD and SIGNOFF_TEMP are not set")
        try:
            vdd, temp = float(environment["VDD"]), float(environment["TEMP"])
        except ValueError:
            raise CharError("SIGNOFF_VDD or SIGNOFF_TEMP is not a number") from None
        if not (math.isfinite(vdd) and math.isfinite(temp)):
            raise CharError("SIGNOFF_VDD or SIGNOFF_TEMP is not a finite number")

        delays = read_delays(read_text(log, "bench output"))
        library = read_library(liberty)
        check_units(library)
        check_corner(library, vdd, temp)
        lines = compare(delays, library)
    except CharError as error:
        print(f"inuse: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
