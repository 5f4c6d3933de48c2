"""QA kit grid check on drawn cells"""

import sys
from pathlib import Path
from types import SimpleNamespace

import klayout.db as kdb
import pytest

from soundrows.qa import access
from soundrows.qa.template import PinAccess

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "cases" / "qa"))

from qarun import clean, judged, qa  # noqa: E402
from rowcells import SITE, Pin, box, logic_cell  # noqa: E402

import cells_extra as extra  # noqa: E402

WIDTH = 3 * SITE

# depths of two notches or bumps, the left one deeper or the right one
NOTCHES = {"left": (0.01, 0.005), "right": (0.005, 0.01)}


# grid

@pytest.mark.parametrize("shift, off", [(0.001, True), (0.004, True), (0.005, False)])
def test_gds_vertex_off_grid(tmp_path, capsys, shift, off):
    cell = logic_cell()

    # Move one corner of the poly alone, which leaves its two edges non-Manhattan
    cell.shapes["poly"] = ("poly", [(0.33, 0.5), (0.48, 0.5), (0.48 + shift, 4.9), (0.33, 4.9)])
    run = qa(capsys, tmp_path, [cell], "grid")
    if off:
        judged(run, "gds-off-grid", f"of 66/20 off the 0.005 grid, one at ({0.48 + shift:.4f}, 4.9000)")
    else:
        clean(run)


@pytest.mark.parametrize("right, off", [(0.776, True), (0.780, False)])
def test_lef_pin_vertex_off_grid(tmp_path, capsys, right, off):
    cell = logic_cell()
    cell.pins["Y"].shapes["li1"] = [box(0.605, 0.5, right, 4.9)]
    run = qa(capsys, tmp_path, [cell], "grid")
    if off:
        judged(run, "lef-off-grid", f"LEF pin Y on li1 has a vertex off the 0.005 grid at ({right:g}, ")
    else:
        clean(run)


def test_lef_size_off_grid(tmp_path, capsys):
    cell = logic_cell()
    cell.size = (WIDTH + 0.001, cell.height)
    run = qa(capsys, tmp_path, [cell], "grid")
    judged(run, "lef-off-grid", "LEF SIZE has a vertex off the 0.005 grid at (1.381, 5.44)")


@pytest.mark.parametrize(
    "left, right, fits",
    [(0.145, 0.315, True), (0.150, 0.320, False), (0.140, 0.310, False), (0.145, 0.310, False)],
    ids=["exact", "right", "left", "narrow"],
)
def test_pin_on_vertical_track(tmp_path, capsys, left, right, fits):
    cell = logic_cell()
    cell.pins["A"].shapes["li1"] = [box(left, 2.04, right, 2.72)]
    run = qa(capsys, tmp_path, [cell], "grid")
    if fits:
        clean(run)
    else:
        judged(run, "pin-off-track", "pin A has no track crossing that holds its contact (li1: a 0.17 um mcon at li1 X, met2 X by met1 Y)")


@pytest.mark.parametrize(
    "bottom, top, fits",
    [(2.125, 2.295, True), (2.130, 2.300, False), (2.120, 2.290, False)],
    ids=["exact", "up", "down"],
)
def test_pin_on_horizontal_track(tmp_path, capsys, bottom, top, fits):
    cell = logic_cell()
    cell.pins["A"].shapes["li1"] = [box(0.145, bottom, 0.315, top)]
    run = qa(capsys, tmp_path, [cell], "grid")
    if fits:
        clean(run)
    else:
        judged(run, "pin-off-track", "pin A has no track crossing that holds its contact")


def test_signal_pin_of_another_layer(tmp_path, capsys):
    cell = logic_cell()
    cell.pins["A"] = Pin("SIGNAL", "INPUT", {"met1": [box(0.145, 2.04, 0.315, 2.72)]})
    run = qa(capsys, tmp_path, [cell], "grid")
    judged(run, "pin-layer", "pin A has no shape on li1 (it lies on met1)")


# pin layers

A_ON_MET1 = box(0.155, 1.9, 0.305, 2.6)


@pytest.mark.parametrize(
    "pin, layers, finding",
    [
        (A_ON_MET1, "li1 and met1", None),
        (box(0.16, 1.9, 0.305, 2.6), "li1 and met1", "pin-off-track"),
        (box(0.155, 1.9, 0.30, 2.6), "li1 and met1", "pin-off-track"),
        (box(0.155, 2.135, 0.305, 2.285), "li1 and met1", None),
        (box(0.155, 2.14, 0.305, 2.6), "li1 and met1", "pin-off-track"),
        (box(0.155, 1.9, 0.305, 2.28), "li1 and met1", "pin-off-track"),
        (A_ON_MET1, "li1", "pin-layer"),
    ],
    ids=["via-wide", "left-edge-in", "right-edge-in", "via-square", "bottom-edge-in", "top-edge-in", "li1-alone"],
)
def test_met1_signal_pin(tmp_path, capsys, pin, layers, finding):
    cell = logic_cell()
    cell.shapes["A"] = ("met1", pin)
    cell.labels["A"] = ("met1", 0.23, 2.21)
    cell.pins["A"] = Pin("SIGNAL", "INPUT", {"met1": [pin]})
    run = extra.qa(capsys, tmp_path, [cell], "grid", replace=extra.MET1_PINS if layers != "li1" else ())
    if finding is None:
        clean(run)
    elif finding == "pin-layer":
        judged(run, "pin-layer", "pin A has no shape on li1 (it lies on met1)")
    else:
        judged(run, "pin-off-track", "pin A has no track crossing that holds its contact (met1: a 0.15 um via at met2 X by met1 Y)")


@pytest.mark.parametrize(
    "li1, met1, holds",
    [
        (box(0.145, 2.04, 0.315, 2.72), box(0.16, 1.9, 0.305, 2.6), True),
        (box(0.15, 2.04, 0.315, 2.72), A_ON_MET1, True),
        (box(0.15, 2.04, 0.315, 2.72), box(0.16, 1.9, 0.305, 2.6), False),
    ],
    ids=["li1-holds", "met1-holds", "neither"],
)
def test_pin_on_both_layers_needs_one_point(tmp_path, capsys, li1, met1, holds):
    cell = logic_cell()
    cell.shapes["A"] = ("li1", li1)
    cell.shapes["A met1"] = ("met1", met1)
    cell.pins["A"] = Pin("SIGNAL", "INPUT", {"li1": [li1], "met1": [met1]})
    run = extra.qa(capsys, tmp_path, [cell], "grid", replace=extra.MET1_PINS)
    if holds:
        clean(run)
    else:
        judged(
            run, "pin-off-track",
            "pin A has no track crossing that holds its contact "
            "(li1: a 0.17 um mcon at li1 X, met2 X by met1 Y; met1: a 0.15 um via at met2 X by met1 Y)",
        )


# track crossings; the contact is an mcon 0.17 um square, columns lie at x = 0.23 + k 0.46 and rows at y = 0.17 + k 0.34

# a U whose bar fits a contact on the column x = 1.61 between rows, and whose legs fit one on rows between columns
U_SHAPE = [box(1.27, 1.0, 1.93, 1.2), box(1.27, 1.0, 1.47, 2.5), box(1.73, 1.0, 1.93, 2.5)]

# an L with its corner on the crossing (1.61, 2.21), arms up and right or down and left
L_LOWER_LEFT = {"left": 1.525, "bottom": 2.125}
L_UPPER_RIGHT = {"right": 1.695, "top": 2.295}


def l_shape(corner, moved=None):
    edges = dict(L_LOWER_LEFT if corner == "lower-left" else L_UPPER_RIGHT)
    if moved:
        edges[moved] += 0.005 if moved in ("left", "bottom") else -0.005
    if corner == "lower-left":
        left, bottom = edges["left"], edges["bottom"]
        return [box(left, bottom, 1.695, 2.5), box(left, bottom, 1.95, 2.295)]
    right, top = edges["right"], edges["top"]
    return [box(1.525, 1.95, right, top), box(1.3, 2.125, right, top)]


def plus_shape(thinner=()):
    across = box(1.3, 2.125, 1.95, 2.29 if "across" in thinner else 2.295)
    upright = box(1.525, 1.95, 1.69 if "upright" in thinner else 1.695, 2.5)
    return [across, upright]


def shaped_pin(shapes):
    cell = logic_cell(sites=5)
    del cell.shapes["A"]
    for index, points in enumerate(shapes):
        cell.shapes[f"A {index}"] = ("li1", points)
    cell.labels["A"] = ("li1", 1.61, 2.21)
    cell.pins["A"] = Pin("SIGNAL", "INPUT", {"li1": shapes})
    return cell


@pytest.mark.parametrize(
    "shapes, holds",
    [
        (U_SHAPE, False),
        (l_shape("lower-left"), True),
        (l_shape("lower-left", "left"), False),
        (l_shape("lower-left", "bottom"), False),
        (l_shape("upper-right"), True),
        (l_shape("upper-right", "right"), False),
        (l_shape("upper-right", "top"), False),
        (plus_shape(), True),
        (plus_shape(["across"]), True),
        (plus_shape(["upright"]), True),
        (plus_shape(["across", "upright"]), False),
    ],
    ids=[
        "u", "l-up-right", "l-left-edge-in", "l-bottom-edge-in", "l-down-left", "l-right-edge-in", "l-top-edge-in",
        "plus", "plus-across-thinner", "plus-upright-thinner", "plus-both-thinner",
    ],
)
def test_contact_at_a_track_crossing(tmp_path, capsys, shapes, holds):
    run = qa(capsys, tmp_path, [shaped_pin(shapes)], "grid")
    if holds:
        clean(run)
    else:
        judged(run, "pin-off-track", "pin A has no track crossing that holds its contact (li1: a 0.17 um mcon at li1 X, met2 X by met1 Y)")


def test_u_shape_fits_each_direction_alone():
    print("U: a contact fits on a column in the bar and on a row in a leg, but at no crossing")
    region = kdb.Region()
    for points in U_SHAPE:
        region.insert(kdb.Polygon([kdb.Point(round(x * 1000), round(y * 1000)) for x, y in points]))
    region.merge()
    on_column = kdb.Region(kdb.Box(1525, 1015, 1695, 1185))
    on_row = kdb.Region(kdb.Box(1285, 1445, 1455, 1615))
    assert (on_column - region).is_empty() and (on_row - region).is_empty()

    cell = SimpleNamespace(units=lambda microns: round(microns / 0.001))
    template = SimpleNamespace(tracks={"li1": {"X": [0.23, 0.46]}, "met2": {"X": [0.23, 0.46]}, "met1": {"Y": [0.17, 0.34]}})
    pin_access = PinAccess("li1", "mcon", 0.17, ["li1", "met2"], ["met1"])
    assert access.points(cell, template, pin_access, region) == []

    # Fill the bar up to the row at y = 1.19, which gives that crossing alone
    filled = region + kdb.Region(kdb.Box(1525, 1105, 1695, 1275))
    assert access.points(cell, template, pin_access, filled) == [(1610, 1190)]
