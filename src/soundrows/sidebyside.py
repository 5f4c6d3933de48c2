"""Standard cells from several Liberty files side by side"""

import argparse
import re
import shlex
import sys
from dataclasses import dataclass, field
from decimal import Decimal, InvalidOperation

from liberty.boolean_functions import parse_boolean_function

from soundrows.char import CharError
from soundrows.char.specify import read_library, text

GENERATOR = "python -m soundrows.sidebyside"
UNIT = re.compile(r"\s*([0-9.]+(?:[eE][-+]?[0-9]+)?)\s*([A-Za-z]+)\s*")

# Factors to ns, nW, pF and V
TIME_UNITS = {"ns": Decimal(1), "ps": Decimal("0.001")}
LEAKAGE_UNITS = {"mW": Decimal(1000000), "uW": Decimal(1000), "nW": Decimal(1), "pW": Decimal("0.001")}
CAPACITANCE_UNITS = {"pf": Decimal(1), "ff": Decimal("0.001")}
VOLTAGE_UNITS = {"V": Decimal(1), "mV": Decimal("0.001")}

SLEW_VARIABLES = ("input_net_transition", "input_transition_time")
LOAD_VARIABLES = ("total_output_net_capacitance",)
TEMPLATES = ("lu_table_template", "power_lut_template")
TIMING_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CAPACITANCES = ("capacitance", "rise_capacitance", "fall_capacitance")


class SideBySideError(Exception):
    """A file, cell or table that can't be set in the table"""


@dataclass
class Units:
    time: Decimal
    leakage: Decimal
    capacitance: Decimal
    voltage: Decimal

    # Scale internal power tables by C V^2, because Liberty gives them no unit of their own
    @property
    def energy(self):
        return self.capacitance * self.voltage * self.voltage


@dataclass
class Column:
    label: str
    path: str
    cell: str
    corner: str = ""
    figures: dict = field(default_factory=dict)
    leakage_labels: dict = field(default_factory=dict)
    notes: list = field(default_factory=list)


def attribute(group, name, where, required=True):
    values = group.get_attributes(name)
    if len(values) > 1:
        raise SideBySideError(f"{where}: {len(values)} {name} attributes, not one")
    if not values:
        if required:
            raise SideBySideError(f"{where}: no {name}")
        return None
    return values[0]


def number(value, where, name):
    try:
        result = Decimal(text(value).strip())
    except InvalidOperation:
        raise SideBySideError(f"{where}: {name} {value} is not a number") from None
    if not result.is_finite():
        raise SideBySideError(f"{where}: {name} {value} is not a number")
    return result


def unit_factor(value, known, where, name, fold_case=False):
    found = UNIT.fullmatch(text(value))
    suffix = found.group(2) if found else ""
    if fold_case:
        suffix = suffix.lower()
    if suffix not in known:
        raise SideBySideError(f"{where}: unknown {name} {value}")
    return Decimal(found.group(1)) * known[suffix]


def read_units(library, path):
    time = unit_factor(attribute(library, "time_unit", path), TIME_UNITS, path, "time_unit")
    leakage = unit_factor(attribute(library, "leakage_power_unit", path), LEAKAGE_UNITS, path, "leakage_power_unit")
    voltage = unit_factor(attribute(library, "voltage_unit", path), VOLTAGE_UNITS, path, "voltage_unit")

    # Read capacitive_load_unit as a pair, so (1, pf) and (1.0, "ff") both come through
    load = attribute(library, "capacitive_load_unit", path)
    if not isinstance(load, list) or len(load) != 2:
        raise SideBySideError(f"{path}: unknown capacitive_load_unit {load}")
    pair = f"{text(load[0])}{text(load[1])}"
    capacitance = unit_factor(pair, CAPACITANCE_UNITS, path, "capacitive_load_unit", fold_case=True)
    return Units(time, leakage, capacitance, voltage)


def read_corner(library, path, units):
    name = attribute(library, "default_operating_conditions", path, required=False)
    if name is None:
        conditions = library.get_groups("operating_conditions")
        if len(conditions) == 1 and conditions[0].args:
            name = conditions[0].args[0]
    voltage = attribute(library, "nom_voltage", path, required=False)
    temperature = attribute(library, "nom_temperature", path, required=False)

    parts = [text(name)] if name is not None else []
    if voltage is not None and temperature is not None:
        volts = number(voltage, path, "nom_voltage") * units.voltage
        parts.append(f"at {volts.normalize():f} V and {number(temperature, path, 'nom_temperature').normalize():f} C")
    if not parts:
        raise SideBySideError(f"{path}: no operating_conditions and no nom_voltage with nom_temperature")
    return " ".join(parts)


def index_numbers(value, where, name):
    items = value if isinstance(value, list) else [value]
    numbers = []
    for item in items:
        for word in text(item).replace("\\\n", "").split(","):
            numbers.append(number(word, where, name))
    return numbers


def value_rows(value, where):
    items = value if isinstance(value, list) else [value]
    return [index_numbers(item, where, "values") for item in items]


def nearest(indices, target):
    """Position of the index value nearest TARGET"""
    # Break a tie in distance towards the smaller index value. The indices are
    # Decimal, so a point half-way between two indices really is a tie.
    return min(range(len(indices)), key=lambda i: (abs(indices[i] - target), indices[i]))


def table_at(library, group, name, point, units, where):
    """Value of table NAME in GROUP at the index point nearest POINT, with that point"""
    tables = group.get_groups(name)
    if len(tables) != 1:
        raise SideBySideError(f"{where}: {len(tables)} {name} tables, not one")
    table = tables[0]
    where = f"{where} {name}"

    # Find the template, whose variables give the order of the axes
    template_name = text(table.args[0]) if table.args else ""
    templates = [t for t in library.groups if t.group_name in TEMPLATES and t.args and text(t.args[0]) == template_name]
    if len(templates) != 1:
        raise SideBySideError(f"{where}: {len(templates)} templates named {template_name!r}, not one")
    template = templates[0]
    variables = [text(attribute(template, f"variable_{n}", f"{where} template {template_name}")) for n in (1, 2)]
    if variables[0] in SLEW_VARIABLES and variables[1] in LOAD_VARIABLES:
        swapped = False
    elif variables[0] in LOAD_VARIABLES and variables[1] in SLEW_VARIABLES:
        swapped = True
    else:
        raise SideBySideError(f"{where}: template {template_name} has variables {', '.join(variables)}, "
                              "not input transition and output load")

    # Take each index from the table, or from the template where the table has none
    indices = []
    for n in (1, 2):
        index = attribute(table, f"index_{n}", where, required=False)
        if index is None:
            index = attribute(template, f"index_{n}", f"{where} template {template_name}")
        indices.append(index_numbers(index, where, f"index_{n}"))
    values = value_rows(attribute(table, "values", where), where)
    counts = [len(row) for row in values]
    if len(values) != len(indices[0]) or any(count != len(indices[1]) for count in counts):
        raise SideBySideError(f"{where}: index_1 has {len(indices[0])} values and index_2 {len(indices[1])}, "
                              f"but values has {len(values)} rows of {', '.join(map(str, counts))}")

    # Pick the nearest index on each axis separately
    slews, loads = (indices[1], indices[0]) if swapped else (indices[0], indices[1])
    slews = [slew * units.time for slew in slews]
    loads = [load * units.capacitance for load in loads]
    i = nearest(slews, point[0])
    j = nearest(loads, point[1])
    value = values[j][i] if swapped else values[i][j]
    return value, (slews[i], loads[j])


def related(group, pin):
    names = group.get_attributes("related_pin")
    return any(pin in text(name).split() for name in names)


def condition_key(condition, where):
    try:
        return str(parse_boolean_function(condition))
    except Exception:  # the parser raises bare exceptions on bad input
        raise SideBySideError(f"{where}: can't read the condition {condition!r}") from None


def conditions(groups):
    found = [g.get_attributes("when") for g in groups]
    return ", ".join(f"when {text(when[0])}" if when else "no when" for when in found)


def point_text(points):
    return "; ".join(f"{slew.normalize():f} ns, {load.normalize():f} pF" for slew, load in sorted(set(points)))


def read_leakage(cell, column, units, where):
    states = {}
    for group in cell.get_groups("leakage_power"):
        value = number(attribute(group, "value", f"{where} leakage_power"), where, "leakage_power value")
        when = attribute(group, "when", f"{where} leakage_power", required=False)
        if when is None:
            key, state = "", "no when"
        else:
            key, state = condition_key(text(when), where), f"when {text(when)}"
        states.setdefault(key, (state, []))[1].append(value * units.leakage)

    # Keep the largest of repeated conditions, which the library should not hold
    for key, (state, values) in states.items():
        column.figures[f"leakage {key}"] = max(values)
        column.leakage_labels[key] = f"leakage {state} (nW)"
        if len(values) > 1:
            column.notes.append(f"{column.label} {column.cell} has {len(values)} leakage_power groups "
                                f"{state}, and the largest is shown.")

    total = attribute(cell, "cell_leakage_power", where, required=False)
    if total is not None:
        column.figures["cell_leakage_power"] = number(total, where, "cell_leakage_power") * units.leakage


def read_column(label, path, cell_name, input_pin, output_pin, point):
    column = Column(label, path, cell_name)
    library = read_library(path)
    if library.group_name != "library":
        raise SideBySideError(f"{path}: holds a {library.group_name} group, not a library")
    units = read_units(library, path)
    column.corner = read_corner(library, path, units)

    cells = [cell for cell in library.get_groups("cell") if cell.args and text(cell.args[0]) == cell_name]
    if len(cells) != 1:
        raise SideBySideError(f"{path}: {len(cells)} cells named {cell_name}, not one")
    cell = cells[0]
    where = f"{path}: {cell_name}"

    column.figures["area"] = number(attribute(cell, "area", where), where, "area")
    read_leakage(cell, column, units, where)

    # Find both pins
    pins = {}
    for name in (input_pin, output_pin):
        found = [pin for pin in cell.get_groups("pin") if any(text(arg) == name for arg in pin.args)]
        if len(found) != 1:
            raise SideBySideError(f"{where}: {len(found)} pins named {name}, not one")
        pins[name] = found[0]

    # Read the input capacitance, of which only capacitance is required
    for name in CAPACITANCES:
        value = attribute(pins[input_pin], name, f"{where}/{input_pin}", required=name == "capacitance")
        if value is not None:
            column.figures[name] = number(value, where, name) * units.capacitance

    # Take the largest value over the timing groups of the arc, which is the slowest side state
    arc = f"{where} {input_pin} to {output_pin}"
    timings = [g for g in pins[output_pin].get_groups("timing") if related(g, input_pin)]
    if not timings:
        raise SideBySideError(f"{arc}: no timing group")
    if len(timings) > 1:
        column.notes.append(f"{label} {cell_name} has {len(timings)} timing groups from {input_pin} to {output_pin} "
                            f"({conditions(timings)}), and each delay and transition is the largest of them at the point.")
    points = []
    for name in TIMING_TABLES:
        holding = [g for g in timings if g.get_groups(name)]
        if not holding:
            raise SideBySideError(f"{arc}: no {name} table")
        picks = [table_at(library, g, name, point, units, f"{arc} timing") for g in holding]
        column.figures[name] = max(value for value, _ in picks) * units.time
        points += [spot for _, spot in picks]
    column.figures["table point"] = point_text(points)

    # Sum rise and fall energy in each internal_power group, then take the largest sum
    powers = [g for g in pins[output_pin].get_groups("internal_power") if related(g, input_pin)]
    if not powers:
        raise SideBySideError(f"{arc}: no internal_power group")
    if len(powers) > 1:
        column.notes.append(f"{label} {cell_name} has {len(powers)} internal_power groups from {input_pin} to "
                            f"{output_pin} ({conditions(powers)}), and the energy is the largest sum of them.")
    sums = []
    points = []
    for group in powers:
        rise, rise_point = table_at(library, group, "rise_power", point, units, f"{arc} internal_power")
        fall, fall_point = table_at(library, group, "fall_power", point, units, f"{arc} internal_power")
        sums.append((rise + fall) * units.energy)
        points += [rise_point, fall_point]
    column.figures["energy"] = max(sums)
    column.figures["power table point"] = point_text(points)
    return column


def rows(columns):
    """Key and label of each row, in table order"""
    leakage = {}
    for column in columns:
        for key, label in column.leakage_labels.items():
            leakage.setdefault(key, label)
    listed = [("area", "area (um2)")]
    listed += [(f"leakage {key}", label) for key, label in leakage.items()]
    listed += [("cell_leakage_power", "cell_leakage_power (nW)")]
    listed += [(name, f"{name} (pF)") for name in CAPACITANCES]
    listed += [("table point", "table point")]
    listed += [(name, f"{name} (ns)") for name in TIMING_TABLES]
    listed += [("power table point", "power table point"), ("energy", "energy a cycle (pJ)")]
    return [(key, label) for key, label in listed if any(key in column.figures for column in columns)]


def cell_text(value):
    if value is None:
        return "absent"
    if isinstance(value, str):
        return value
    return format(value, ".6g")


def change(first, value):
    if not isinstance(first, Decimal) or not isinstance(value, Decimal):
        return "" if isinstance(first, str) else "n/a"
    if first == 0 or first * value < 0:
        return "n/a"
    return f"{(value / first - 1) * 100:+.1f} %"


def sentence_list(items):
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def write_table(columns, point, input_pin, output_pin, argv):
    lines = [f"Generated by `{GENERATOR} {shlex.join(argv)}`. Do not edit.", ""]
    corners = [f"{column.corner} ({column.label})" for column in columns]
    lines.append(f"The corner is {corners[0]}." if len(corners) == 1 else f"The corners are {sentence_list(corners)}.")
    lines.append(f"Timing and energy are read from {input_pin} to {output_pin} at the index point of each file's "
                 f"own tables nearest to {point[0]} ns input transition and {point[1]} pF load.")
    lines.append("")

    header = ["figure", f"{columns[0].label} {columns[0].cell}"]
    for column in columns[1:]:
        header += [f"{column.label} {column.cell}", "change"]
    lines.append("| " + " | ".join(header) + " |")
    lines.append("|" + "|".join(["---"] + ["---:"] * (len(header) - 1)) + "|")
    for key, label in rows(columns):
        first = columns[0].figures.get(key)
        cells = [label, cell_text(first)]
        for column in columns[1:]:
            value = column.figures.get(key)
            cells += [cell_text(value), change(first, value)]
        lines.append("| " + " | ".join(cells) + " |")
    lines.append("")

    lines.append("Energy a cycle is the sum of rise_power and fall_power, because the characterisers "
                 "may split the C V^2 of the load between the two edges differently.")
    if len(columns) > 1:
        lines.append(f"Change is relative to {columns[0].label}, and is n/a where the {columns[0].label} "
                     "value is zero or absent or has the other sign.")
    for column in columns:
        lines += column.notes
    return "\n".join(lines) + "\n"


def decimal_argument(value):
    try:
        result = Decimal(value)
    except InvalidOperation:
        raise argparse.ArgumentTypeError(f"{value} is not a number") from None
    if not result.is_finite() or result < 0:
        raise argparse.ArgumentTypeError(f"{value} is negative or not finite")
    return result


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog=GENERATOR,
                                     description="Set cells from several Liberty files side by side in a Markdown table.")
    parser.add_argument("--point", nargs=2, type=decimal_argument, required=True, metavar=("SLEW_NS", "LOAD_PF"),
                        help="input transition in ns and output load in pF")
    parser.add_argument("--column", nargs=3, action="append", required=True, metavar=("LABEL", "LIB", "CELL"))
    parser.add_argument("--pin", default="A", help="input pin")
    parser.add_argument("--output", default="Y", help="output pin")
    arguments = parser.parse_args(argv)

    try:
        columns = [read_column(label, path, cell, arguments.pin, arguments.output, arguments.point)
                   for label, path, cell in arguments.column]
        table = write_table(columns, arguments.point, arguments.pin, arguments.output, argv)
    except (SideBySideError, CharError) as error:
        print(f"sidebyside: {error}", file=sys.stderr)
        return 2
    sys.stdout.write(table)
    return 0


if __name__ == "__main__":
    sys.exit(main())
