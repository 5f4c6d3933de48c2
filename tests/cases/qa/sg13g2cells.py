"""Test cells on IHP's sg13g2 row, drawn with klayout.db under the layer names of templates/sg13g2_stdcell.toml"""

import re
import tomllib
from pathlib import Path

import klayout.db as kdb

from rowcells import DBU, Cell, Pin, box, draw_into, write_lef

ROOT = Path(__file__).resolve().parents[3]
TEMPLATE = ROOT / "templates" / "sg13g2_stdcell.toml"
ROW = tomllib.loads(TEMPLATE.read_text())
LAYERS = {name: tuple(pair) for name, pair in ROW["layers"].items()}
LABEL_LAYERS = {name: tuple(pair) for name, pair in ROW["label_layers"].items()}

SITE = 0.48
HEIGHT = 3.78
RAIL = 0.44
OVERHANG = 0.24
WELL_BOTTOM = 1.75
WELL_TOP = 4.17
PSD = [(-0.18, 0.18), (1.76, 3.60)]


def row_cell(name, sites, well_bottom=WELL_BOTTOM):
    """A cell with the row's outline, well, pSD bands and Metal1 rails, and no signal pin"""
    width = round(sites * SITE, 3)
    cell = Cell(name, width, height=HEIGHT, site="CoreSite")
    cell.shapes["boundary"] = ("prBoundary", box(0, 0, width, HEIGHT))
    cell.shapes["well"] = ("NWell", box(-OVERHANG, well_bottom, width + OVERHANG, WELL_TOP))
    for index, (low, high) in enumerate(PSD):
        cell.shapes[f"pSD {index}"] = ("pSD", box(0, low, width, high))

    # Rails on Metal1, each tied by a Cont to the tap Activ below it
    for supply, centre in (("VSS", 0.0), ("VDD", HEIGHT)):
        rail = box(0, centre - RAIL / 2, width, centre + RAIL / 2)
        cell.shapes[f"{supply} Metal1"] = ("Metal1", rail)
        cell.shapes[f"{supply} Activ"] = ("Activ", box(0, centre - 0.15, width, centre + 0.15))
        cell.shapes[f"{supply} Cont"] = ("Cont", box(0.16, centre - 0.08, 0.32, centre + 0.08))
        cell.labels[supply] = ("Metal1", width / 2, centre)
        use = "GROUND" if supply == "VSS" else "POWER"
        cell.pins[supply] = Pin(use, "INOUT", {"Metal1": [rail]})
    return cell


def add_pin(cell, name, shape, direction="INPUT"):
    cell.shapes[name] = ("Metal1", shape)
    x1, y1 = shape[0]
    x2, y2 = shape[2]
    cell.labels[name] = ("Metal1", (x1 + x2) / 2, (y1 + y2) / 2)
    cell.pins[name] = Pin("SIGNAL", direction, {"Metal1": [shape]})


def inverter():
    """Three sites with A and Y on Metal1, each holding a Via1 at two track crossings or more"""
    cell = row_cell("qa_sg_inv_1", 3)
    add_pin(cell, "A", box(0.37, 1.15, 0.59, 2.20))
    add_pin(cell, "Y", box(0.85, 0.75, 1.07, 3.00), "OUTPUT")
    return cell


def off_row_cell():
    """Four sites whose well starts 0.1 um high and whose pin A lies between two Metal2 columns"""
    cell = row_cell("qa_sg_nand2_1", 4, well_bottom=WELL_BOTTOM + 0.10)
    add_pin(cell, "A", box(0.60, 1.15, 0.80, 2.20))
    add_pin(cell, "Y", box(1.33, 0.75, 1.55, 3.00), "OUTPUT")
    return cell


def write_gds(cells, path):
    layout = kdb.Layout()
    layout.dbu = DBU
    for cell in cells:
        draw_into(layout, layout.create_cell(cell.name), cell, layers=LAYERS, label_layers=LABEL_LAYERS)
    layout.write(str(path))
    return path


def write_library(folder, cells, replace=()):
    """Write cells.gds, cells.lef and the sg13g2 template with its files in FOLDER and changed by REPLACE"""
    folder = Path(folder)
    write_gds(cells, folder / "cells.gds")
    write_lef(cells, folder / "cells.lef")
    text = TEMPLATE.read_text()
    text = re.sub(r"^lef = .*$", 'lef = ["cells.lef"]', text, count=1, flags=re.MULTILINE)
    text = re.sub(r"^gds = .*$", 'gds = ["cells.gds"]', text, count=1, flags=re.MULTILINE)
    for old, new in replace:
        if old not in text:
            raise ValueError(f"{TEMPLATE}: no {old!r} to replace")
        text = text.replace(old, new)
    path = folder / "sg13g2.toml"
    path.write_text(text)
    return path
