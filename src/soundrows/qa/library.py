"""Library reader: LEF macros and their flattened GDS cells"""

import contextlib
import io
import os
import re
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb
import sc_leflib

from .errors import InputError

STATEMENT = re.compile(r"^[ \t]*(MACRO|END|SITE|CLASS|ORIGIN|PIN|OBS)\b[ \t]*([^;\n]*)", re.MULTILINE)


@dataclass
class Pin:
    name: str
    use: str
    direction: str
    shapes: dict  # LEF layer name to a list of polygons, each a list of (x, y) in um


@dataclass
class Macro:
    name: str
    lef: Path
    width: float
    height: float
    site: str | None
    cell_class: str | None
    pins: dict
    obstructions: dict  # LEF layer name to polygons


@dataclass
class Label:
    text: str
    layer: str
    x: int
    y: int


@dataclass
class Cell:
    """One macro with its GDS cell, flattened, in database units"""

    macro: Macro
    gds: Path
    layout: kdb.Layout
    cell: kdb.Cell
    regions: dict = field(default_factory=dict)
    macro_names: frozenset = frozenset()

    @property
    def name(self):
        return self.macro.name

    @property
    def dbu(self):
        return self.layout.dbu

    def units(self, microns):
        """Return MICRONS in whole database units"""
        return round(microns / self.dbu)

    def region(self, number):
        """Return the merged shapes of GDS layer NUMBER, flattened from every depth"""
        if number not in self.regions:
            index = self.layout.find_layer(*number)
            region = kdb.Region()
            if index is not None:
                region = kdb.Region(self.cell.begin_shapes_rec(index))
            self.regions[number] = region.merged()
        return self.regions[number]

    def labels(self, layers):
        """Return the text labels on LAYERS, a dict of layer name to GDS number, at any depth

        Labels below a child cell that is itself a LEF macro name that macro's
        nets, as in a spare-cell macro built of library cells, so they are left out.
        """
        others = [
            child
            for child in self.cell.called_cells()
            if self.layout.cell(child).name in self.macro_names and child != self.cell.cell_index()
        ]
        found = []
        for name, number in layers.items():
            index = self.layout.find_layer(*number)
            if index is None:
                continue
            shapes = self.cell.begin_shapes_rec(index)
            shapes.shape_flags = kdb.Shapes.STexts
            if others:
                shapes.unselect_cells(others)
            while not shapes.at_end():
                text = shapes.shape().text.transformed(shapes.trans())
                found.append(Label(text.string, name, text.x, text.y))
                shapes.next()
        return found

    def lef_region(self, polygons):
        """Return LEF polygons in um as a merged region in this cell's units"""
        region = kdb.Region()
        for points in polygons:
            region.insert(kdb.Polygon([kdb.Point(self.units(x), self.units(y)) for x, y in points]))
        return region.merged()


@dataclass
class Library:
    macros: dict
    cells: dict
    not_in_lef: list
    sites: dict


def parse_lef(path):
    """Parse one LEF file with sc_leflib, keeping the parser's own message on failure"""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"{path}: cannot read ({error})") from None

    # Catch what the parser prints, both through Python's streams and below
    # them, so that the message can name the cause
    written = io.StringIO()
    with tempfile.TemporaryFile(mode="w+") as captured:
        sys.stdout.flush()
        sys.stderr.flush()
        saved = [os.dup(1), os.dup(2)]
        try:
            os.dup2(captured.fileno(), 1)
            os.dup2(captured.fileno(), 2)
            with contextlib.redirect_stdout(written), contextlib.redirect_stderr(written):
                data = sc_leflib.parse(str(path))
        finally:
            os.dup2(saved[0], 1)
            os.dup2(saved[1], 2)
            for descriptor in saved:
                os.close(descriptor)
        captured.seek(0)
        messages = captured.read() + written.getvalue()
    if data is None:
        cause = " ".join(line.strip() for line in messages.splitlines() if "ERROR" in line) or "parse failed"
        raise InputError(f"{path}: cannot parse LEF: {cause}")
    if not data.get("macros") and not data.get("sites"):
        raise InputError(f"{path}: LEF holds no MACRO and no SITE")
    return text, data


def macro_statements(text):
    """Read each macro's SITE, CLASS and ORIGIN, which sc_leflib does not return"""
    statements = {}
    macro = None
    block = None
    for match in STATEMENT.finditer(text):
        word, rest = match.group(1), match.group(2).split()
        if word == "MACRO" and rest:
            macro, block = rest[0], None
            statements[macro] = {}
        elif macro is None:
            continue

        # skip what PIN and OBS blocks hold, PORT and its END included
        elif word == "PIN":
            block = rest[:1] or [""]
        elif word == "OBS":
            block = []
        elif word == "END":
            if block is not None:
                if rest == block or (block == [] and not rest):
                    block = None
            elif rest == [macro]:
                macro = None
        elif block is None and rest:
            statements[macro][word] = rest
    return statements


def polygons(layer_geometries, path, owner):
    """Collect the shapes of LEF layer geometries as polygons in um, keyed by layer"""
    shapes = {}
    for geometry in layer_geometries:
        layer = geometry.get("layer")
        if layer is None:
            raise InputError(f"{path}: {owner} has a via or geometry with no layer, which the kit does not read")
        for shape in geometry.get("shapes", []):
            if "iterate" in shape:
                raise InputError(f"{path}: {owner} has an iterated shape on {layer}, which the kit does not read")
            if "rect" in shape:
                x1, y1, x2, y2 = shape["rect"]
                x1, x2 = sorted((x1, x2))
                y1, y2 = sorted((y1, y2))
                points = [(x1, y1), (x1, y2), (x2, y2), (x2, y1)]
            elif "polygon" in shape:
                points = [tuple(point) for point in shape["polygon"]]
            else:
                kind = ", ".join(key for key in shape if key != "mask")
                raise InputError(f"{path}: {owner} has a {kind} shape on {layer}, which the kit does not read")
            shapes.setdefault(layer, []).append(points)
        if "via" in geometry:
            raise InputError(f"{path}: {owner} places a via on {layer}, which the kit does not read")
    return shapes


def shifted(shapes, origin):
    dx, dy = origin
    return {layer: [[(x + dx, y + dy) for x, y in points] for points in items] for layer, items in shapes.items()}


def read_macros(path):
    """Read the macros of one LEF file"""
    text, data = parse_lef(path)
    statements = macro_statements(text)
    macros = {}
    for name, body in data.get("macros", {}).items():
        extra = statements.get(name, {})
        origin = (0.0, 0.0)
        if "ORIGIN" in extra:
            try:
                origin = tuple(float(v) for v in extra["ORIGIN"][:2])
            except ValueError:
                raise InputError(f"{path}: macro {name} has ORIGIN {' '.join(extra['ORIGIN'])}") from None

        pins = {}
        for pin_name, pin in body.get("pins", {}).items():
            shapes = {}
            for port in pin.get("ports", []):
                for layer, items in polygons(port.get("layer_geometries", []), path, f"pin {name}/{pin_name}").items():
                    shapes.setdefault(layer, []).extend(items)
            pins[pin_name] = Pin(pin_name, pin.get("use", "SIGNAL"), pin.get("direction", ""), shifted(shapes, origin))

        obstructions = {}
        for group in body.get("obs", []):
            for layer, items in polygons(group, path, f"OBS of {name}").items():
                obstructions.setdefault(layer, []).extend(items)

        size = body.get("size")
        if not size:
            raise InputError(f"{path}: macro {name} has no SIZE")
        site = extra.get("SITE", [None])[0]
        cell_class = " ".join(extra["CLASS"]) if "CLASS" in extra else None
        macros[name] = Macro(
            name, Path(path), size["width"], size["height"], site, cell_class, pins, shifted(obstructions, origin)
        )
    return macros, data.get("sites", {})


def known_layers(template, macro):
    """Stop on a LEF layer that the template does not name"""
    named = set(template.layers) | set(template.well_layers) | set(template.routing) | set(template.cuts)
    for table in [pin.shapes for pin in macro.pins.values()] + [macro.obstructions]:
        for layer in table:
            if layer not in named:
                raise InputError(f"{macro.lef}: macro {macro.name} uses layer {layer}, which {template.path} does not name")


def read_gds(path):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise InputError(f"{path}: cannot read GDS: {str(error).splitlines()[0]}") from None
    if layout.cells() == 0:
        raise InputError(f"{path}: GDS holds no cell")
    return layout


def drawn(layout, number):
    """Tell whether any cell of LAYOUT holds a shape on the GDS layer NUMBER"""
    index = layout.find_layer(*number)
    return index is not None and any(not cell.shapes(index).is_empty() for cell in layout.each_cell())


def drawn_roles(template, layouts):
    """Stop on a role whose layer no cell of the GDS files draws, which is a wrong name or number"""
    for key, layer in template.role_layers():
        number = template.layer(layer)
        if not any(drawn(layout, number) for _, layout in layouts):
            files = ", ".join(str(path) for path, _ in layouts)
            raise InputError(
                f"{template.path}: {key} names {layer} ({number[0]}/{number[1]}), which no cell of the GDS draws ({files})"
            )


def read_library(template, names=None):
    """Read the template's LEF and GDS files and pair each macro with its GDS cell"""
    macros = {}
    sites = {}
    for path in template.lef_files:
        found, defined = read_macros(path)
        sites.update(defined)
        for name, macro in found.items():
            if name in macros:
                raise InputError(f"{path}: macro {name} is also in {macros[name].lef}")
            macros[name] = macro

    layouts = []
    where = {}
    for path in template.gds_files:
        layout = read_gds(path)
        layouts.append((path, layout))
        for cell in layout.each_cell():
            where.setdefault(cell.name, []).append((path, layout, cell))

    if not macros:
        raise InputError(f"{template.path}: the LEF files hold no macro")
    for macro in macros.values():
        known_layers(template, macro)
    for name in template.tap_cells:
        if name not in macros:
            raise InputError(f"{template.path}: tap cell {name} is not a LEF macro")

    if names:
        unknown = [name for name in names if name not in macros]
        if unknown:
            raise InputError(f"{template.path}: no LEF macro named {', '.join(unknown)}")
        chosen = {name: macros[name] for name in names}
    else:
        chosen = macros

    cells = {}
    for name, macro in chosen.items():
        if name not in where:
            files = ", ".join(str(path) for path, _ in layouts)
            raise InputError(f"{macro.lef}: macro {name} is in no GDS ({files})")
        if len(where[name]) > 1:
            files = ", ".join(str(path) for path, _, _ in where[name])
            raise InputError(f"{macro.lef}: macro {name} is defined in more than one GDS ({files})")
        path, layout, cell = where[name][0]
        cells[name] = Cell(macro, path, layout, cell, macro_names=frozenset(macros))

    drawn_roles(template, layouts)
    not_in_lef = sorted(name for name in where if name not in macros)
    return Library(macros, cells, not_in_lef, sites)
