"""QA row template"""

import glob
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from soundrows.template import flatten, read_template

from .errors import InputError

ENVIRONMENT = re.compile(r"\$(\w+)|\$\{(\w+)\}")


@dataclass
class Site:
    name: str
    width: float
    height: float
    rails: dict | None = None
    under: dict | None = None
    nwell: list | None = None
    implants: dict | None = None

    def under_rail(self, supply, position):
        """Tell whether the under-rail layer lies below the rail of SUPPLY at POSITION"""
        if self.under is None:
            return True
        return any(abs(position - y) < 1e-9 for y in self.under.get(supply, []))


@dataclass
class PinAccess:
    """How a router lands on a signal pin of one layer: the contact and the tracks that cross"""

    layer: str
    cut: str
    size: float
    vertical: list
    horizontal: list


@dataclass
class TapCell:
    name: str
    implants: dict
    taps: list


@dataclass
class Template:
    path: Path
    name: str
    grid: float
    lef_files: list
    gds_files: list
    layers: dict
    label_layers: dict
    routing: list
    cuts: dict
    well_layers: list
    drawn_wells: list
    sites: dict
    row_site: str
    boundary: str
    rail_layers: list
    pin_access: dict
    min_access_points: int
    tracks: dict
    nwell_overhang: float
    window: float
    conductors: list = field(default_factory=list)
    bodies: dict = field(default_factory=dict)
    tap_cells: dict = field(default_factory=dict)

    @property
    def pin_layers(self):
        return list(self.pin_access)

    def layer(self, name):
        if name not in self.layers:
            raise InputError(f"{self.path}: layer {name} is not in [layers]")
        return self.layers[name]

    def site_of(self, cell_height, named):
        """Return the site whose rails and bands a cell of CELL_HEIGHT um follows

        The height decides, because some kit LEFs put two-row cells on the
        one-row site. The named site wins among sites of that height, then the
        row's own site, then the first stated. None when no site has the height.
        """
        fits = [site for site in self.sites.values() if abs(site.height - cell_height) < 1e-6]
        for wanted in (named, self.row_site):
            for site in fits:
                if site.name == wanted:
                    return site
        return fits[0] if fits else None


def pairs(values, key):
    """Return a list of (low, high) pairs from one pair or a list of pairs"""
    flat = values.numbers(key)
    if len(flat) % 2 or not flat:
        raise InputError(f"{values.path}: {key} is not a list of y pairs ({values.get(key)!r})")
    bands = [(flat[i], flat[i + 1]) for i in range(0, len(flat), 2)]
    for low, high in bands:
        if low >= high:
            raise InputError(f"{values.path}: {key} has an empty band {low:g} to {high:g}")
    return bands


def centres(values, key):
    """Return the rail centres of KEY as a dict of supply to a list of y"""
    table = values.get(key)
    if not isinstance(table, dict) or not table:
        raise InputError(f"{values.path}: {key} is not a table of supplies")
    result = {}
    for supply, value in table.items():
        numbers = flatten(value)
        if not numbers:
            raise InputError(f"{values.path}: {key}.{supply} is not a number or list of numbers")
        result[supply] = list(numbers)
    return result


def expand(path_text, folder, where):
    """Expand $VARIABLES and resolve PATH_TEXT against the template's folder"""

    def variable(match):
        name = match.group(1) or match.group(2)
        if name not in os.environ:
            raise InputError(f"{where}: {path_text} names ${name}, which is not set")
        return os.environ[name]

    text = ENVIRONMENT.sub(variable, path_text)
    path = Path(text)
    return path if path.is_absolute() else folder / path


def file_list(values, key, folder):
    """Return the files that the patterns of KEY match, each pattern matching at least one"""
    patterns = values.get(key)
    if isinstance(patterns, str):
        patterns = [patterns]
    if not isinstance(patterns, list) or not all(isinstance(p, str) for p in patterns) or not patterns:
        raise InputError(f"{values.path}: {key} is not a list of paths")
    found = []
    for pattern in patterns:
        path = expand(pattern, folder, f"{values.path}: {key}")
        matches = sorted(Path(p) for p in glob.glob(str(path)))
        if not matches:
            raise InputError(f"{values.path}: {key}: no file matches {path}")
        found.extend(m for m in matches if m not in found)
    return found


def layer_table(values, key):
    table = values.get(key)
    if not isinstance(table, dict):
        raise InputError(f"{values.path}: {key} is not a table")
    result = {}
    for name, pair in table.items():
        if (
            not isinstance(pair, list)
            or len(pair) != 2
            or not all(isinstance(n, int) and not isinstance(n, bool) and n >= 0 for n in pair)
        ):
            raise InputError(f"{values.path}: {key}.{name} is not a [layer, datatype] pair ({pair!r})")
        result[name] = tuple(pair)
    return result


def words(values, key, single=False):
    """Return KEY as a list of names; SINGLE allows one bare name"""
    value = values.get(key)
    if single and isinstance(value, str):
        value = [value]
    if not isinstance(value, list) or not value or not all(isinstance(item, str) and item for item in value):
        raise InputError(f"{values.path}: {key} is not a list of names ({value!r})")
    return value


def positive(values, key):
    value = values.number(key)
    if value <= 0:
        raise InputError(f"{values.path}: {key} must be positive ({value:g})")
    return value


def optional(values, key):
    try:
        return values.get(key)
    except ValueError:
        return None


def read_site(values, name):
    key = f"sites.{name}"
    site = Site(name, values.number(f"{key}.width"), values.number(f"{key}.height"))
    if optional(values, f"{key}.rails") is not None:
        site.rails = centres(values, f"{key}.rails.centre")
        if optional(values, f"{key}.rails.under") is not None:
            site.under = centres(values, f"{key}.rails.under")
            for supply, positions in site.under.items():
                stated = site.rails.get(supply, [])
                if not all(any(abs(y - s) < 1e-9 for s in stated) for y in positions):
                    raise InputError(f"{values.path}: {key}.rails.under.{supply} names a rail that {key}.rails.centre does not")
    if optional(values, f"{key}.nwell") is not None:
        site.nwell = pairs(values, f"{key}.nwell.bands")
    if optional(values, f"{key}.implants") is not None:
        site.implants = {layer: pairs(values, f"{key}.implants.{layer}") for layer in values.get(f"{key}.implants")}
    if site.width <= 0 or site.height <= 0:
        raise InputError(f"{values.path}: site {name} has no area")
    return site


def load(path):
    """Read a QA template, with every number and layer it names"""
    path = Path(path)
    try:
        values = read_template(path)
        return build(values, path)
    except InputError:
        raise
    except ValueError as error:
        raise InputError(str(error)) from None
    except (TypeError, AttributeError, KeyError, IndexError) as error:
        raise InputError(f"{path}: malformed template ({type(error).__name__}: {error})") from None


def build(values, path):
    folder = path.resolve().parent
    layers = layer_table(values, "layers")
    label_layers = layer_table(values, "label_layers")

    # the row and its own site, which carries the row's rails and wells
    row_site = words(values, "row.site", single=True)[0]
    row_height = positive(values, "row.height")
    site_names = values.get("sites")
    if not isinstance(site_names, dict) or row_site not in site_names:
        raise InputError(f"{path}: the row's site {row_site} is not in [sites]")
    sites = {name: read_site(values, name) for name in site_names}
    row = sites[row_site]
    if abs(row.height - row_height) > 1e-9:
        raise InputError(f"{path}: site {row_site} is {row.height:g} high, the row {row_height:g}")
    if row.rails is None:
        row.rails = centres(values, "rails.centre")
    if row.nwell is None:
        row.nwell = [(values.number("nwell.bottom"), values.number("nwell.top"))]
    if row.implants is None:
        row.implants = {
            layer: pairs(values, f"implants.{layer}")
            for layer in values.get("implants")
            if layer != "overhang"
        }

    # supply rails as (layer, width), the rail layer first
    rail_layers = [(words(values, "rails.layer", single=True)[0], positive(values, "rails.width"))]
    if optional(values, "rails.under") is not None:
        rail_layers.append((words(values, "rails.under.layer", single=True)[0], positive(values, "rails.under.width")))

    tracks = {}
    table = values.get("tracks")
    if not isinstance(table, dict):
        raise InputError(f"{path}: tracks is not a table")
    for layer, directions in table.items():
        if not isinstance(directions, dict) or not directions or set(directions) - {"X", "Y"}:
            raise InputError(f"{path}: tracks.{layer} is not a table of X and Y")
        tracks[layer] = {d: values.numbers(f"tracks.{layer}.{d}", 2) for d in directions}
        if any(pitch <= 0 for _, pitch in tracks[layer].values()):
            raise InputError(f"{path}: tracks.{layer} has a pitch that is not positive")

    tap_cells = {}
    table = optional(values, "tap_cells")
    if table is not None and not isinstance(table, dict):
        raise InputError(f"{path}: tap_cells is not a table of tap cells")
    for name in table or {}:
        key = f"tap_cells.{name}"
        implants = {layer: pairs(values, f"{key}.{layer}") for layer in ("nsdm", "psdm")}
        taps = []
        for tap in ("ptap", "ntap"):
            x, y = values.numbers(f"{key}.{tap}.x", 2), values.numbers(f"{key}.{tap}.y", 2)
            taps.append((tap, (x[0], y[0], x[1], y[1])))
        tap_cells[name] = TapCell(name, implants, taps)

    # cuts join every layer they name that they overlap (licon: poly, diff, tap and li1)
    cuts = {}
    table = optional(values, "lef.cuts")
    table = {} if table is None else table
    if not isinstance(table, dict):
        raise InputError(f"{path}: lef.cuts is not a table")
    for cut in table:
        between = words(values, f"lef.cuts.{cut}")
        if len(between) < 2 or len(set(between)) != len(between):
            raise InputError(f"{path}: lef.cuts.{cut} does not name two or more layers")
        cuts[cut] = tuple(between)

    # device bodies: where a marker crosses a conductor, the conductor is a device and no net passes
    routing = words(values, "lef.routing")
    conductors = words(values, "lef.conductors") if optional(values, "lef.conductors") is not None else []
    well_layers = words(values, "lef.wells") if optional(values, "lef.wells") is not None else []
    followed = [layer for layer in [*routing, *conductors] if layer in well_layers]
    if followed:
        raise InputError(f"{path}: lef.routing or lef.conductors names the well {followed[0]}, and no net is followed through a well")
    bodies = {}
    table = optional(values, "lef.device_bodies")
    table = {} if table is None else table
    if not isinstance(table, dict):
        raise InputError(f"{path}: lef.device_bodies is not a table")
    for layer in table:
        bodies[layer] = words(values, f"lef.device_bodies.{layer}")
        if layer not in routing and layer not in conductors:
            raise InputError(f"{path}: lef.device_bodies.{layer} cuts a layer that is not in lef.routing or lef.conductors")

    pin_access = read_pin_access(values, path)

    template = Template(
        path=path,
        name=words(values, "name", single=True)[0],
        grid=positive(values, "grid"),
        lef_files=file_list(values, "files.lef", folder),
        gds_files=file_list(values, "files.gds", folder),
        layers=layers,
        label_layers=label_layers,
        routing=routing,
        cuts=cuts,
        well_layers=well_layers,
        drawn_wells=words(values, "lef.drawn_wells") if optional(values, "lef.drawn_wells") is not None else [],
        sites=sites,
        row_site=row_site,
        boundary=words(values, "row.boundary", single=True)[0],
        rail_layers=rail_layers,
        pin_access=pin_access,
        min_access_points=count(values, "pins.min_access_points"),
        tracks=tracks,
        nwell_overhang=values.number("nwell.overhang"),
        window=positive(values, "wells.window"),
        conductors=conductors,
        bodies=bodies,
        tap_cells=tap_cells,
    )

    # every layer that a check uses must have a GDS number
    named = [template.boundary, *[layer for layer, _ in rail_layers], *template.pin_layers, *template.routing]
    named += [layer for group in cuts.values() for layer in group] + list(cuts) + ["nwell", *row.implants]
    for access in pin_access.values():
        named += [access.cut, *access.vertical, *access.horizontal]
    named += [layer for site in sites.values() for layer in site.implants or {}]
    named += ["tap"] if tap_cells else []
    named += template.drawn_wells + template.conductors
    named += list(bodies) + [layer for markers in bodies.values() for layer in markers]
    for name in named:
        template.layer(name)
    for access in pin_access.values():
        for name in access.vertical:
            if "X" not in tracks.get(name, {}):
                raise InputError(f"{path}: vertical track layer {name} has no X tracks")
        for name in access.horizontal:
            if "Y" not in tracks.get(name, {}):
                raise InputError(f"{path}: horizontal track layer {name} has no Y tracks")
    return template


def count(values, key):
    value = values.get(key)
    if not isinstance(value, int) or isinstance(value, bool) or value < 1:
        raise InputError(f"{values.path}: {key} must be a whole number of 1 or more ({value!r})")
    return value


def read_pin_access(values, path):
    """Read [pins]: the layers a signal pin may lie on, and the access of each"""
    layers = words(values, "pins.layers")
    table = optional(values, "pins.access")
    if not isinstance(table, dict):
        raise InputError(f"{path}: pins.access is not a table of pin layers")
    unstated = [layer for layer in layers if layer not in table]
    if unstated:
        raise InputError(f"{path}: pins.layers lists {unstated[0]}, which has no pins.access.{unstated[0]} table")
    extra = [layer for layer in table if layer not in layers]
    if extra:
        raise InputError(f"{path}: pins.access.{extra[0]} is not a layer of pins.layers")
    access = {}
    for layer in layers:
        key = f"pins.access.{layer}"
        access[layer] = PinAccess(
            layer=layer,
            cut=words(values, f"{key}.cut", single=True)[0],
            size=positive(values, f"{key}.size"),
            vertical=words(values, f"{key}.vertical_tracks"),
            horizontal=words(values, f"{key}.horizontal_tracks"),
        )
    return access
