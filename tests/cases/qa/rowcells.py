"""Test cells on the sr16 row, drawn with klayout.db"""

import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

HERE = Path(__file__).resolve().parent
TEMPLATE = HERE / "row.toml"
ROW = tomllib.loads(TEMPLATE.read_text())
LAYERS = {name: tuple(pair) for name, pair in ROW["layers"].items()}
LABEL_LAYERS = {name: tuple(pair) for name, pair in ROW["label_layers"].items()}

DBU = 0.001
SITE = 0.46
HEIGHT = 5.44
RAIL = 0.48
LI_RAIL = 0.17
CUT = 0.17
OVERHANG = 0.19
WELL_EDGE = 2.50
WELL_TOP = 5.63


def box(x1, y1, x2, y2):
    return [(x1, y1), (x1, y2), (x2, y2), (x2, y1)]


def units(microns):
    return round(microns / DBU)


@dataclass
class Pin:
    use: str
    direction: str
    shapes: dict  # LEF layer to a list of point lists in um


@dataclass
class Cell:
    """One cell as drawn in the GDS and written in the LEF

    Shapes are named so that a test can move or drop one. Cutouts are taken
    out of the drawn shapes of their layer, for notches.
    """

    name: str
    width: float
    height: float = HEIGHT
    site: str | None = "sr16_site"
    size: tuple | None = None
    shapes: dict = field(default_factory=dict)
    cutouts: list = field(default_factory=list)
    labels: dict = field(default_factory=dict)
    pins: dict = field(default_factory=dict)
    obstructions: dict = field(default_factory=dict)


def add_rails(cell):
    """Draw both rails with li1 under them and an mcon on every site column"""
    for supply, centre in (("VGND", 0.0), ("VPWR", HEIGHT)):
        met1 = box(0, centre - RAIL / 2, cell.width, centre + RAIL / 2)
        li1 = box(0, centre - LI_RAIL / 2, cell.width, centre + LI_RAIL / 2)
        cell.shapes[f"{supply} met1"] = ("met1", met1)
        cell.shapes[f"{supply} li1"] = ("li1", li1)
        for column in range(round(cell.width / SITE)):
            x = SITE / 2 + column * SITE
            cell.shapes[f"{supply} mcon {column}"] = ("mcon", box(x - CUT / 2, centre - CUT / 2, x + CUT / 2, centre + CUT / 2))
        cell.labels[supply] = ("met1", cell.width / 2, centre)
        use = "GROUND" if supply == "VGND" else "POWER"
        cell.pins[supply] = Pin(use, "INOUT", {"li1": [li1], "met1": [met1]})


def logic_cell(name="qa_inv_2", sites=3):
    """An inverter outline, three sites wide unless told, that keeps to every number of the row"""
    width = round(sites * SITE, 3)
    cell = Cell(name, width)
    cell.shapes["boundary"] = ("boundary", box(0, 0, width, HEIGHT))
    cell.shapes["nwell"] = ("nwell", box(-OVERHANG, WELL_EDGE, width + OVERHANG, WELL_TOP))
    cell.shapes["nsdm"] = ("nsdm", box(0, -OVERHANG, width, WELL_EDGE))
    cell.shapes["psdm"] = ("psdm", box(0, WELL_EDGE, width, WELL_TOP))
    cell.shapes["poly"] = ("poly", box(0.33, 0.5, 0.48, 4.9))
    add_rails(cell)

    # Signal pins each exactly one cut wide, centred on a vertical track
    a = box(0.145, 2.04, 0.315, 2.72)
    y = box(0.605, 0.5, 0.775, 4.9)
    cell.shapes["A"] = ("li1", a)
    cell.shapes["Y"] = ("li1", y)
    cell.labels["A"] = ("li1", 0.23, 2.38)
    cell.labels["Y"] = ("li1", 0.69, 2.7)
    cell.pins["A"] = Pin("SIGNAL", "INPUT", {"li1": [a]})
    cell.pins["Y"] = Pin("SIGNAL", "OUTPUT", {"li1": [y]})
    return cell


def tap_cell(name="qa_tap_1"):
    """A one-site tap with the bands that row.toml states for it"""
    tap = ROW["tap_cells"][name]
    cell = Cell(name, SITE)
    cell.shapes["boundary"] = ("boundary", box(0, 0, SITE, HEIGHT))
    cell.shapes["nwell"] = ("nwell", box(-OVERHANG, WELL_EDGE, SITE + OVERHANG, WELL_TOP))
    for layer in ("nsdm", "psdm"):
        for index, (low, high) in enumerate(tap[layer]):
            cell.shapes[f"{layer} {index}"] = (layer, box(0, low, SITE, high))
    for which in ("ptap", "ntap"):
        (x1, x2), (y1, y2) = tap[which]["x"], tap[which]["y"]
        cell.shapes[which] = ("tap", box(x1, y1, x2, y2))
    add_rails(cell)
    return cell


def polygon(points):
    return kdb.Polygon([kdb.Point(units(x), units(y)) for x, y in points])


def draw(layout, cell):
    target = layout.create_cell(cell.name)
    draw_into(layout, target, cell)
    return target


def draw_into(layout, target, cell, shift=(0.0, 0.0), layers=LAYERS, label_layers=LABEL_LAYERS):
    """Draw CELL's shapes and labels into TARGET, moved by SHIFT in um"""
    move = kdb.Trans(units(shift[0]), units(shift[1]))
    regions = {}
    for layer, points in cell.shapes.values():
        regions.setdefault(layer, kdb.Region()).insert(polygon(points))
    for layer, points in cell.cutouts:
        regions[layer] -= kdb.Region(polygon(points))
    for layer, region in regions.items():
        target.shapes(layout.layer(*layers[layer])).insert(region.transformed(move))
    for text, (layer, x, y) in cell.labels.items():
        label = kdb.Text(text, kdb.Trans(units(x), units(y))).transformed(move)
        target.shapes(layout.layer(*label_layers[layer])).insert(label)


def write_gds(cells, path, wrapper=None):
    """Write CELLS to one GDS file, placed under a WRAPPER cell when one is named"""
    layout = kdb.Layout()
    layout.dbu = DBU
    drawn = [draw(layout, cell) for cell in cells]
    if wrapper:
        top = layout.create_cell(wrapper)
        for index, cell in enumerate(drawn):
            top.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans(index * units(10), 0)))
    layout.write(str(path))
    return path


def geometry(points):
    xs, ys = sorted({x for x, _ in points}), sorted({y for _, y in points})
    if len(points) == 4 and len(xs) == 2 and len(ys) == 2:
        return f"RECT {xs[0]:.3f} {ys[0]:.3f} {xs[1]:.3f} {ys[1]:.3f} ;"
    return "POLYGON " + " ".join(f"{x:.3f} {y:.3f}" for x, y in points) + " ;"


def lef_text(cells):
    lines = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;']
    for cell in cells:
        width, height = cell.size or (cell.width, cell.height)
        lines += [f"MACRO {cell.name}", "  CLASS CORE ;", "  ORIGIN 0.000 0.000 ;", f"  SIZE {width:.3f} BY {height:.3f} ;"]
        lines.append("  SYMMETRY X Y ;")
        if cell.site:
            lines.append(f"  SITE {cell.site} ;")
        for name, pin in cell.pins.items():
            lines += [f"  PIN {name}", f"    DIRECTION {pin.direction} ;", f"    USE {pin.use} ;", "    PORT"]
            for layer, items in pin.shapes.items():
                lines.append(f"      LAYER {layer} ;")
                lines += [f"        {geometry(points)}" for points in items]
            lines += ["    END", f"  END {name}"]
        if cell.obstructions:
            lines.append("  OBS")
            for layer, items in cell.obstructions.items():
                lines.append(f"    LAYER {layer} ;")
                lines += [f"      {geometry(points)}" for points in items]
            lines.append("  END")
        lines.append(f"END {cell.name}")
    lines.append("END LIBRARY")
    return "\n".join(lines) + "\n"


def write_lef(cells, path):
    Path(path).write_text(lef_text(cells))
    return path


def write_template(folder, lef=None, gds=None, replace=()):
    """Write row.toml into FOLDER, with other [files] patterns or text replaced"""
    text = TEMPLATE.read_text()
    for key, patterns in (("lef", lef), ("gds", gds)):
        if patterns is not None:
            listed = ", ".join(f'"{pattern}"' for pattern in patterns)
            text = re.sub(rf"^{key} = .*$", f"{key} = [{listed}]", text, count=1, flags=re.MULTILINE)
    for old, new in replace:
        if old not in text:
            raise ValueError(f"{TEMPLATE}: no {old!r} to replace")
        text = text.replace(old, new)

    # Name the tap cell and its tap layer only in a library that has it, as the kit requires
    library = Path(folder) / "cells.lef"
    if not library.exists() or "MACRO qa_tap_1\n" not in library.read_text():
        text = text[: text.index("[tap_cells.qa_tap_1]")].replace('tap = "tap"\n', "", 1)
    path = Path(folder) / "row.toml"
    path.write_text(text)
    return path


def write_library(folder, cells, lef_cells=None):
    """Write the template, cells.gds and cells.lef into FOLDER and return the template path"""
    folder = Path(folder)
    write_gds(cells, folder / "cells.gds")
    write_lef(cells if lef_cells is None else lef_cells, folder / "cells.lef")
    return write_template(folder)
