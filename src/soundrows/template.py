"""Row template sources"""

import re
import tomllib
from pathlib import Path

TOLERANCE = 1e-6

TCL_VARIABLE = re.compile(r"variable\s+(\w+)\s+(.+)")
NUMBER = re.compile(r"-?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
TCL_WORD = re.compile(r"[\w.:-]+")


class Values:
    """Values read from one file, looked up by dotted key"""

    def __init__(self, path, data):
        self.path = Path(path)
        self.data = data

    def get(self, key):
        value = self.data
        for part in key.split("."):
            if not isinstance(value, dict) or part not in value:
                raise ValueError(f"{self.path}: no {key}")
            value = value[part]
        return value

    def number(self, key):
        value = self.get(key)
        if not is_number(value):
            raise ValueError(f"{self.path}: {key} is not a number ({value!r})")
        return float(value)

    def numbers(self, key, count=None):
        value = self.get(key)
        flat = flatten(value)
        if flat is None:
            raise ValueError(f"{self.path}: {key} is not a list of numbers ({value!r})")
        if count is not None and len(flat) != count:
            raise ValueError(f"{self.path}: {key} has {len(flat)} numbers, not {count}")
        return flat


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def flatten(value):
    """Return VALUE as a flat tuple of floats, or None if it holds anything else"""
    if is_number(value):
        return (float(value),)
    if not isinstance(value, (list, tuple)):
        return None
    flat = []
    for item in value:
        numbers = flatten(item)
        if numbers is None:
            return None
        flat.extend(numbers)
    return tuple(flat)


def read_text(path):
    path = Path(path)
    try:
        return path.read_text()
    except FileNotFoundError:
        raise ValueError(f"{path}: no such file") from None
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error.strerror})") from None


def read_template(path):
    """Read a row template TOML file"""
    text = read_text(path)
    try:
        return Values(path, tomllib.loads(text))
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"{path}: {error}") from None


def read_site_lef(path):
    """Read the SITE blocks of a LEF file, keyed by site name"""
    sites = {}
    name = None
    for number, line in enumerate(read_text(path).splitlines(), start=1):
        words = line.replace(";", " ; ").split()
        if not words:
            continue

        # open and close a site
        if words[0] == "SITE":
            if name is not None or len(words) != 2:
                raise ValueError(f"{path}:{number}: cannot parse {line.strip()!r}")
            name = words[1]
            sites[name] = {}
            continue
        if name is None:
            continue
        if words[0] == "END":
            if words[1:] != [name]:
                raise ValueError(f"{path}:{number}: site {name} ends with {line.strip()!r}")
            if "width" not in sites[name]:
                raise ValueError(f"{path}: site {name} has no SIZE")
            name = None
            continue

        # read the statements inside
        if words[-1] != ";":
            raise ValueError(f"{path}:{number}: cannot parse {line.strip()!r}")
        words = words[:-1]
        if words[0] == "SIZE":
            if len(words) != 4 or words[2] != "BY" or not all(NUMBER.fullmatch(w) for w in words[1::2]):
                raise ValueError(f"{path}:{number}: cannot parse {line.strip()!r}")
            sites[name]["width"] = float(words[1])
            sites[name]["height"] = float(words[3])
        elif words[0] == "CLASS" and len(words) == 2:
            sites[name]["class"] = words[1]
        elif words[0] == "SYMMETRY" and len(words) > 1:
            sites[name]["symmetry"] = " ".join(words[1:])

    if name is not None:
        raise ValueError(f"{path}: site {name} has no END")
    if not sites:
        raise ValueError(f"{path}: no SITE")
    return Values(path, sites)


def read_tracks(path):
    """Read a tracks file of LAYER X|Y OFFSET PITCH lines, keyed LAYER.X or LAYER.Y"""
    tracks = {}
    for number, line in enumerate(read_text(path).splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if (
            len(words) != 4
            or words[1] not in ("X", "Y")
            or not all(NUMBER.fullmatch(w) for w in words[2:])
        ):
            raise ValueError(f"{path}:{number}: cannot parse {line.strip()!r}")

        layer, direction = words[:2]
        offset, pitch = float(words[2]), float(words[3])
        if pitch <= 0:
            raise ValueError(f"{path}:{number}: {layer} {direction} pitch must be positive")
        if direction in tracks.get(layer, {}):
            raise ValueError(f"{path}:{number}: {layer} {direction} is given twice")
        tracks.setdefault(layer, {})[direction] = (offset, pitch)

    if not tracks:
        raise ValueError(f"{path}: no tracks")
    return Values(path, tracks)


def tcl_value(text):
    """Return a Tcl word as a float, a tuple of list items, a string, or None if it needs evaluating"""
    if NUMBER.fullmatch(text):
        return float(text)
    if text.startswith("{") and text.endswith("}"):
        items = text[1:-1].split()
        if any(c in text[1:-1] for c in "{}"):
            return None
        if all(NUMBER.fullmatch(item) for item in items):
            return tuple(float(item) for item in items)
        return tuple(items)
    if text.startswith('"') and text.endswith('"') and len(text) >= 2:
        inner = text[1:-1]
        return inner if not any(c in inner for c in '"$[]\\') else None
    if TCL_WORD.fullmatch(text):
        return text
    return None


def read_tcl_variables(path):
    """Read the `variable NAME VALUE` lines of a Tcl file"""
    variables = {}
    for number, line in enumerate(read_text(path).splitlines(), start=1):
        match = TCL_VARIABLE.fullmatch(line.strip())
        if not match:
            continue
        name, text = match.groups()
        value = tcl_value(text.strip())
        if value is None:
            raise ValueError(f"{path}:{number}: cannot parse {line.strip()!r}")
        if name in variables:
            raise ValueError(f"{path}:{number}: {name} is set twice")
        variables[name] = value
    return Values(path, variables)


def describe(numbers):
    return " ".join(f"{n:g}" for n in numbers)


def agree(what, *sources):
    """Check that every source gives the same numbers for WHAT, and describe them

    A source is a (Values, key) pair, or a (label, number or list) pair for
    a value worked out from others.
    """
    readings = []
    for source, key in sources:
        if isinstance(source, Values):
            readings.append((f"{source.path.name} {key}", source.numbers(key)))
        else:
            numbers = flatten(key)
            if numbers is None:
                raise ValueError(f"{what}: {source} is not a number or list of numbers ({key!r})")
            readings.append((source, numbers))

    first_label, first = readings[0]
    for label, numbers in readings[1:]:
        if len(numbers) != len(first) or any(abs(a - b) > TOLERANCE for a, b in zip(numbers, first)):
            raise ValueError(f"{what}: {first_label} gives {describe(first)} but {label} gives {describe(numbers)}")
    return f"{what} {describe(first)}: " + ", ".join(label for label, _ in readings)


def off_grid(values, grid):
    """List the numbers in VALUES that are not whole multiples of GRID"""
    found = []

    def walk(key, value):
        if isinstance(value, dict):
            for name, item in value.items():
                walk(f"{key}.{name}" if key else name, item)
        elif isinstance(value, (list, tuple)):
            for index, item in enumerate(value):
                walk(f"{key}[{index}]", item)
        elif is_number(value):
            steps = value / grid
            if abs(steps - round(steps)) > TOLERANCE:
                found.append(f"{key} = {value:g}")

    walk("", values.data)
    return found
