"""QA row template"""

import glob
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from soundrows.template import Values, flatten, read_template

from .errors import InputError

ENVIRONMENT = re.compile(r"\$(\w+)|\$\{(\w+)\}")


@dataclass
class Site:
    name: str
    width: float
    height: float
    rails: dict | None = None
    under: dict | None = None
    well: list | None = None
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
    roles: dict
    routing: list
    cuts: dict
    well_layers: list
    drawn_wells: list
    sites: dict
    row_site: str
    rail_layers: list
    pin_access: dict
    min_access_points: int
    tracks: dict
    well_overhang: float
    window: float
    conductors: list = field(default_factory=list)
    bodies: dict = field(default_factory=dict)
    tap_cells: dict = field(default_factory=dict)

    @property
    def pin_layers(self):
        return list(self.pin_access)

    @property
    def boundary(self):
        return self.roles["boundary"]

    @property
    def well(self):
        return self.roles["well"]

    @property
    def tap(self):
        return self.roles.get("tap")

    @property
    def implants(self):
        return self.roles["implants"]

    def layer(self, name):
        if name not in self.layers:
            raise InputError(f"{self.path}: layer {name} is not in [layers]")
        return self.layers[name]

    def role_layers(self):
        """Return each role's key and the layers it names, as (key, layer) pairs"""
        pairs = []
        for role, named in self.roles.items():
            if isinstance(named, list):
                pairs += [(f"roles.{role}", layer) for layer in named]
            else:
                pairs.append((f"roles.{role}", named))
        return pairs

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


class Keys(Values):
    """Template values that remember which keys were read

    A key counts as read when a reader asked for it by its whole dotted name.
    Tables only hold keys, so every value that is not a table has to be asked
    for, and one that no reader asks for is refused with its name.
    """

    def __init__(self, values):
        super().__init__(values.path, values.data)
        self.read = set()

    def get(self, key):
        value = super().get(key)
        self.read.add(key)
        return value

    def unread(self):
        """Return the dotted keys of the values that no reader asked for, in file order"""
        found = []

        def walk(table, prefix):
            for name, value in table.items():
                key = f"{prefix}{name}"
                if isinstance(value, dict) and value:
                    walk(value, f"{key}.")
                elif key not in self.read:
                    found.append(key)

        walk(self.data, "")
        return found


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
    for supply in table:
        numbers = flatten(values.get(f"{key}.{supply}"))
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
    for name in table:
        pair = values.get(f"{key}.{name}")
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


def read_site(values, name, implants):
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
    if optional(values, f"{key}.well") is not None:
        site.well = pairs(values, f"{key}.well.bands")
    if optional(values, f"{key}.implants") is not None:
        site.implants = implant_bands(values, f"{key}.implants", implants)
    if site.width <= 0 or site.height <= 0:
        raise InputError(f"{values.path}: site {name} has no area")
    return site


def implant_bands(values, key, implants, others=()):
    """Read the y pairs of each implant layer of roles.implants from the table KEY, which may hold OTHERS too"""
    table = values.get(key)
    if not isinstance(table, dict):
        raise InputError(f"{values.path}: {key} is not a table of implant layers")
    for layer in table:
        if layer not in implants and layer not in others:
            raise InputError(f"{values.path}: {key}.{layer} is not a layer of roles.implants")
    for layer in implants:
        if layer not in table:
            raise InputError(f"{values.path}: {key} states no bands for {layer} of roles.implants")
    return {layer: pairs(values, f"{key}.{layer}") for layer in implants}


def load(path):
    """Read a QA template, with every number and layer it names, and refuse a key that no check reads"""
    path = Path(path)
    try:
        values = Keys(read_template(path))
        template = build(values, path)
    except InputError:
        raise
    except ValueError as error:
        raise InputError(str(error)) from None
    except (TypeError, AttributeError, KeyError, IndexError) as error:
        raise InputError(f"{path}: malformed template ({type(error).__name__}: {error})") from None
    unread = values.unread()
    if unread:
        raise InputError(f"{path}: {unread[0]} is not a key that any check reads")
    return template


def read_roles(values, path, tap_cells):
    """Read [roles]: the layer each part of the row is drawn on

    The tap layer is asked for only where the template states tap cells,
    because only their check looks at it.
    """
    roles = {
        "boundary": words(values, "roles.boundary", single=True)[0],
        "well": words(values, "roles.well", single=True)[0],
        "implants": words(values, "roles.implants", single=True),
    }
    if tap_cells:
        roles["tap"] = words(values, "roles.tap", single=True)[0]
    if len(set(roles["implants"])) != len(roles["implants"]):
        raise InputError(f"{path}: roles.implants names a layer twice")
    return roles


def read_cuts(values, path):
    """Read [cuts]: the layers each cut joins, and the size of the cuts a router lands on a pin"""
    table = optional(values, "cuts")
    table = {} if table is None else table
    if not isinstance(table, dict):
        raise InputError(f"{path}: cuts is not a table of cut layers")
    cuts, sizes = {}, {}
    for cut in table:
        if not isinstance(table[cut], dict):
            raise InputError(f"{path}: cuts.{cut} is not a table with joins")
        between = words(values, f"cuts.{cut}.joins")
        if len(between) < 2 or len(set(between)) != len(between):
            raise InputError(f"{path}: cuts.{cut}.joins does not name two or more layers")
        cuts[cut] = tuple(between)
        if "size" in table[cut]:
            sizes[cut] = positive(values, f"cuts.{cut}.size")
    return cuts, sizes


def build(values, path):
    folder = path.resolve().parent
    layers = layer_table(values, "layers")
    label_layers = layer_table(values, "label_layers")

    tap_cells_table = optional(values, "tap_cells")
    if tap_cells_table is not None and not isinstance(tap_cells_table, dict):
        raise InputError(f"{path}: tap_cells is not a table of tap cells")
    roles = read_roles(values, path, tap_cells_table)
    implants = roles["implants"]

    # the row and its own site, which carries the row's rails and wells
    row_site = words(values, "row.site", single=True)[0]
    site_names = values.get("sites")
    if not isinstance(site_names, dict) or row_site not in site_names:
        raise InputError(f"{path}: the row's site {row_site} is not in [sites]")
    sites = {name: read_site(values, name, implants) for name in site_names}
    row = sites[row_site]
    if row.rails is None:
        row.rails = centres(values, "rails.centre")
    if row.well is None:
        row.well = [(values.number("well.bottom"), values.number("well.top"))]
    if row.implants is None:
        row.implants = implant_bands(values, "implants", implants)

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
    counted = row_tracks(values, path, row.height, rail_layers[0][0], tracks)

    tap_cells = {}
    for name in tap_cells_table or {}:
        key = f"tap_cells.{name}"
        bands = implant_bands(values, key, implants, others=("ptap", "ntap"))
        taps = []
        for tap in ("ptap", "ntap"):
            x, y = values.numbers(f"{key}.{tap}.x", 2), values.numbers(f"{key}.{tap}.y", 2)
            taps.append((tap, (x[0], y[0], x[1], y[1])))
        tap_cells[name] = TapCell(name, bands, taps)

    # cuts join every layer they name that they overlap (licon: poly, diff, tap and li1)
    cuts, sizes = read_cuts(values, path)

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

    pin_access = read_pin_access(values, path, cuts, sizes)
    window = positive(values, "wells.window")
    overhang = values.number("well.overhang")
    well_width(values, path, sites, overhang)

    template = Template(
        path=path,
        name=words(values, "name", single=True)[0],
        grid=positive(values, "grid"),
        lef_files=file_list(values, "files.lef", folder),
        gds_files=file_list(values, "files.gds", folder),
        layers=layers,
        label_layers=label_layers,
        roles=roles,
        routing=routing,
        cuts=cuts,
        well_layers=well_layers,
        drawn_wells=words(values, "lef.drawn_wells") if optional(values, "lef.drawn_wells") is not None else [],
        sites=sites,
        row_site=row_site,
        rail_layers=rail_layers,
        pin_access=pin_access,
        min_access_points=count(values, "pins.min_access_points"),
        tracks=tracks,
        well_overhang=overhang,
        window=window,
        conductors=conductors,
        bodies=bodies,
        tap_cells=tap_cells,
    )

    # every layer that a check uses must have a GDS number, and every GDS number a use
    named = {}
    for key, layer in template.role_layers():
        named.setdefault(layer, key)
    uses = [("rails.layer", layer) for layer, _ in rail_layers] + [("pins.layers", layer) for layer in template.pin_layers]
    uses += [("lef.routing", layer) for layer in routing] + [("lef.conductors", layer) for layer in conductors]
    for cut, between in cuts.items():
        uses += [(f"cuts.{cut}", cut)] + [(f"cuts.{cut}.joins", layer) for layer in between]
    for access in pin_access.values():
        key = f"pins.access.{access.layer}"
        uses += [(f"{key}.cut", access.cut)]
        uses += [(f"{key}.vertical_tracks", layer) for layer in access.vertical]
        uses += [(f"{key}.horizontal_tracks", layer) for layer in access.horizontal]
    uses += [("lef.drawn_wells", layer) for layer in template.drawn_wells]
    for layer, markers in bodies.items():
        uses += [(f"lef.device_bodies.{layer}", layer)] + [(f"lef.device_bodies.{layer}", marker) for marker in markers]
    for key, layer in uses:
        named.setdefault(layer, key)
    for layer, key in named.items():
        if layer not in layers:
            raise InputError(f"{path}: {key} names layer {layer}, which is not in [layers]")
    for layer in layers:
        if layer not in named and layer not in well_layers:
            raise InputError(f"{path}: layers.{layer} is a layer that no role or check uses")

    # every track set is crossed by a pin access or counts the row's height
    crossed = set(counted)
    for access in pin_access.values():
        for name in access.vertical:
            if "X" not in tracks.get(name, {}):
                raise InputError(f"{path}: vertical track layer {name} has no X tracks")
            crossed.add((name, "X"))
        for name in access.horizontal:
            if "Y" not in tracks.get(name, {}):
                raise InputError(f"{path}: horizontal track layer {name} has no Y tracks")
            crossed.add((name, "Y"))
    for layer, directions in tracks.items():
        for direction in directions:
            if (layer, direction) not in crossed:
                raise InputError(f"{path}: tracks.{layer}.{direction} is a track set that no pins.access crosses and row.tracks does not count")
    return template


def row_tracks(values, path, height, rail_layer, tracks):
    """Check the row's height in horizontal tracks of the rail layer, where row.tracks states it

    Return the track sets that row.tracks counts.
    """
    if optional(values, "row.tracks") is None:
        return []
    stated = count(values, "row.tracks")
    if "Y" not in tracks.get(rail_layer, {}):
        raise InputError(f"{path}: row.tracks counts {rail_layer} Y tracks, and tracks.{rail_layer} has none")
    pitch = tracks[rail_layer]["Y"][1]
    if abs(stated * pitch - height) > 1e-6:
        raise InputError(f"{path}: row.tracks is {stated}, and {stated} {rail_layer} Y tracks of {pitch:g} um are not the row's {height:g} um")
    return [(rail_layer, "Y")]


def well_width(values, path, sites, overhang):
    """Refuse a template whose stated well is narrower than well.min_width, where it states one

    The narrowest well a cell draws is one site wide with the overhang at
    both sides, and the band's height is its width in y.
    """
    if optional(values, "well.min_width") is None:
        return
    least = positive(values, "well.min_width")
    for site in sites.values():
        widths = [site.width + 2 * overhang] + [high - low for low, high in site.well or []]
        if min(widths) < least - 1e-9:
            raise InputError(
                f"{path}: well.min_width is {least:g}, and a cell of site {site.name} as the template states it "
                f"draws a well {min(widths):g} wide"
            )


def count(values, key):
    value = values.get(key)
    if not isinstance(value, int) or isinstance(value, bool) or value < 1:
        raise InputError(f"{values.path}: {key} must be a whole number of 1 or more ({value!r})")
    return value


def read_pin_access(values, path, cuts, sizes):
    """Read [pins]: the layers a signal pin may lie on, and the access of each

    The access names its cut, whose size is the one [cuts] states; a size on
    a cut that no pin access names is read by no check and so is refused.
    """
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
        cut = words(values, f"{key}.cut", single=True)[0]
        if cut not in cuts:
            raise InputError(f"{path}: {key}.cut names {cut}, which is not in [cuts]")
        if cut not in sizes:
            raise InputError(f"{path}: {key}.cut names {cut}, and cuts.{cut} states no size")
        access[layer] = PinAccess(
            layer=layer,
            cut=cut,
            size=sizes[cut],
            vertical=words(values, f"{key}.vertical_tracks"),
            horizontal=words(values, f"{key}.horizontal_tracks"),
        )
    landed = {item.cut for item in access.values()}
    for cut in sizes:
        if cut not in landed:
            raise InputError(f"{path}: cuts.{cut}.size is the size of a cut that no pins.access names, and no check reads it")
    return access
