"""Test cells beyond rowcells: kit layers, cells drawn below their macro, two-row cells and template changes"""

import json
from pathlib import Path

import klayout.db as kdb

import rowcells
from qarun import run_kit
from rowcells import DBU, HEIGHT, LI_RAIL, OVERHANG, RAIL, SITE, WELL_EDGE, Cell, Pin, box, units, write_lef, write_template

LAYERS = {**rowcells.LAYERS, "poly_res": (66, 13), "met1_short": (68, 15), "via2": (69, 44), "met3": (70, 20)}
LABEL_LAYERS = {**rowcells.LABEL_LAYERS, "met3": (70, 5)}

# template changes, each a list of (old, new) for write_template

# a met1 signal pin takes a via where a met2 column crosses a met1 row
MET1_PINS = [
    ('layers = ["li1"]', 'layers = ["li1", "met1"]'),
    (
        "# cuts: the layers",
        '[pins.access.met1]\ncut = "via"\nvertical_tracks = ["met2"]\nhorizontal_tracks = ["met1"]\n\n'
        "# cuts: the layers",
    ),
    ('via = { joins = ["met1", "met2"] }', 'via = { joins = ["met1", "met2"], size = 0.15 }'),
]

# poly is cut where the poly resistor marker crosses it
RESISTOR = [
    ("poly = [66, 20]\n", "poly = [66, 20]\npoly_res = [66, 13]\n"),
    ('device_bodies = { diff = ["poly"] }', 'device_bodies = { diff = ["poly"], poly = ["poly_res"] }'),
]

# a met1 short marker, a device body that cuts its met1
MET1_SHORT = [
    ("met1 = [68, 20]\n", "met1 = [68, 20]\nmet1_short = [68, 15]\n"),
    ('device_bodies = { diff = ["poly"] }', 'device_bodies = { diff = ["poly"], met1 = ["met1_short"] }'),
]

# met3 as a routing layer, without its label purpose
MET3 = [
    ("met2 = [69, 20]\n", "met2 = [69, 20]\nvia2 = [69, 44]\nmet3 = [70, 20]\n"),
    ('routing = ["li1", "met1", "met2"]', 'routing = ["li1", "met1", "met2", "met3"]'),
    ('via = { joins = ["met1", "met2"] }\n', 'via = { joins = ["met1", "met2"] }\nvia2 = { joins = ["met2", "met3"] }\n'),
]
MET3_LABELS = [("met1 = [68, 5]\n", "met1 = [68, 5]\nmet3 = [70, 5]\n")]

# the comment above [row], before which a change states more sites
ROW = "# the row: its site, and its height in met1 rows, the rail layer's Y tracks\n"

# two rows, N below FS, sharing the VPWR rail
DOUBLE_HEIGHT = 2 * HEIGHT
DOUBLE_TOP = round(DOUBLE_HEIGHT - WELL_EDGE, 3)


def two_rows(under="{ VGND = [0.0, 10.88] }"):
    """Return the change that states a double-height site, with li1 under the rails UNDER names"""
    rails = "centre = { VGND = [0.0, 10.88], VPWR = [5.44] }\n" + (f"under = {under}\n" if under else "")
    site = (
        '[sites.qa_double]\nwidth = 0.46\nheight = 10.88\n\n'
        f"[sites.qa_double.rails]\n{rails}\n"
        f"[sites.qa_double.well]\nbands = [[2.50, {DOUBLE_TOP}]]\n\n"
        f"[sites.qa_double.implants]\nnsdm = [[-0.19, 2.50], [{DOUBLE_TOP}, 11.07]]\npsdm = [[2.50, {DOUBLE_TOP}]]\n\n"
    )
    return [(ROW, site + ROW)]


def two_row_cell(name="qa_fill_dbl", sites=3, height=DOUBLE_HEIGHT):
    """A cell two rows high that names the one-row site, with VGND rails at its edges and VPWR in the middle"""
    width = round(sites * SITE, 3)
    cell = Cell(name, width, height=height)
    cell.shapes["boundary"] = ("boundary", box(0, 0, width, height))
    cell.shapes["nwell"] = ("nwell", box(-OVERHANG, WELL_EDGE, width + OVERHANG, DOUBLE_TOP))
    cell.shapes["nsdm low"] = ("nsdm", box(0, -OVERHANG, width, WELL_EDGE))
    cell.shapes["nsdm high"] = ("nsdm", box(0, DOUBLE_TOP, width, height + OVERHANG))
    cell.shapes["psdm"] = ("psdm", box(0, WELL_EDGE, width, DOUBLE_TOP))

    # Draw li1 under every rail, the middle one included
    shapes = {"VGND": {"li1": [], "met1": []}, "VPWR": {"li1": [], "met1": []}}
    for supply, where, centre in (("VGND", "low", 0.0), ("VPWR", "middle", HEIGHT), ("VGND", "high", height)):
        for layer, half in (("met1", RAIL / 2), ("li1", LI_RAIL / 2)):
            rail = box(0, centre - half, width, centre + half)
            cell.shapes[f"{where} {layer}"] = (layer, rail)
            shapes[supply][layer].append(rail)
        for column in range(sites):
            x = SITE / 2 + column * SITE
            cell.shapes[f"{where} mcon {column}"] = ("mcon", box(x - 0.085, centre - 0.085, x + 0.085, centre + 0.085))
    cell.labels["VGND"] = ("met1", width / 2, 0.0)
    cell.labels["VPWR"] = ("met1", width / 2, HEIGHT)
    cell.pins["VGND"] = Pin("GROUND", "INOUT", shapes["VGND"])
    cell.pins["VPWR"] = Pin("POWER", "INOUT", shapes["VPWR"])
    return cell


# GDS

def insert(layout, target, cell, shift=(0.0, 0.0)):
    """Draw CELL's shapes and labels into TARGET, moved by SHIFT in um, with the extra layers"""
    rowcells.draw_into(layout, target, cell, shift, LAYERS, LABEL_LAYERS)


def write_gds(cells, path, depth=0, step=(1.0, 2.0), placements=None):
    """Write CELLS to one GDS, each drawn DEPTH levels below its macro cell

    Each level is placed at STEP um in its parent and drawn back by the sum of
    the steps, so the flattened cell is the same at every depth. PLACEMENTS maps
    a macro to the (cell name, x, y) it places, as a spare-cell macro does.
    """
    layout = kdb.Layout()
    layout.dbu = DBU
    made = {}
    for cell in cells:
        target = made[cell.name] = layout.create_cell(cell.name)

        # Chain the levels below the macro cell
        for level in range(1, depth + 1):
            child = layout.create_cell(f"{cell.name}_level{level}")
            target.insert(kdb.CellInstArray(child.cell_index(), kdb.Trans(units(step[0]), units(step[1]))))
            target = child
        insert(layout, target, cell, (-depth * step[0], -depth * step[1]))

    for parent, placed in (placements or {}).items():
        for name, x, y in placed:
            made[parent].insert(kdb.CellInstArray(made[name].cell_index(), kdb.Trans(units(x), units(y))))
    layout.write(str(path))
    return path


# runs

def qa(capsys, folder, cells, *checks, lef_cells=None, replace=(), **drawing):
    """Write CELLS and a template changed by REPLACE into FOLDER, and run the kit on them"""
    folder = Path(folder)
    write_gds(cells, folder / "cells.gds", **drawing)
    write_lef(cells if lef_cells is None else lef_cells, folder / "cells.lef")
    template = write_template(folder, replace=replace)
    return run_kit(capsys, template, checks)


def listed(folder):
    """Return the cells the last run in FOLDER listed rather than judged"""
    return json.loads((Path(folder) / "qa" / "findings.json").read_text())["listed"]
