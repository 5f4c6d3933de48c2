"""QA kit wells check on drawn cells"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "cases" / "qa"))

from qarun import clean, judged, qa  # noqa: E402
from rowcells import SITE, box, logic_cell, tap_cell, write_library  # noqa: E402

from soundrows.qa import outline, wells  # noqa: E402
from soundrows.qa.errors import InputError  # noqa: E402
from soundrows.qa.library import read_library  # noqa: E402
from soundrows.qa.template import load  # noqa: E402

WIDTH = 3 * SITE
WINDOW = 1.27
STEP = 0.005

# a cell wide enough that its middle lies beyond both windows
WIDE_SITES = 10
WIDE = round(WIDE_SITES * SITE, 3)

# depths of two notches or bumps, the left one deeper or the right one
NOTCHES = {"left": (0.01, 0.005), "right": (0.005, 0.01)}


def only(run, kind, *texts):
    """Assert the run found KIND once with each of TEXTS, and nothing else"""
    judged(run, kind, *texts)
    assert run.kinds() == [kind], run.findings


# stated cells

@pytest.mark.parametrize("sites", [1, 3, WIDE_SITES])
def test_stated_cell_is_clean(tmp_path, capsys, sites):
    print(f"logic cell {sites} sites wide as the row states it")
    clean(qa(capsys, tmp_path, [logic_cell(sites=sites)], "wells"))


def test_tap_cell_is_clean(tmp_path, capsys):
    print("tap cell as the row states it")
    clean(qa(capsys, tmp_path, [tap_cell()], "wells"))


# edges across the whole cell

@pytest.mark.parametrize(
    "bottom, top, finding",
    [
        (2.505, 5.63, "lower edge at 2.505 in the left and right windows, stated 2.5"),
        (2.495, 5.63, "lower edge at 2.495 in the left and right windows, stated 2.5"),
        (2.50, 5.625, "upper edge at 5.625 in the left and right windows, stated 5.63"),
        (2.50, 5.635, "upper edge at 5.635 in the left and right windows, stated 5.63"),
    ],
    ids=["bottom-up", "bottom-down", "top-down", "top-up"],
)
def test_nwell_edge(tmp_path, capsys, bottom, top, finding):
    print(f"nwell drawn from y = {bottom} to {top} across the cell")
    cell = logic_cell()
    cell.shapes["nwell"] = ("nwell", box(-0.19, bottom, WIDTH + 0.19, top))
    only(qa(capsys, tmp_path, [cell], "wells"), "edge", f"nwell band 2.5 to 5.63: {finding}")


@pytest.mark.parametrize(
    "layer, band, finding",
    [
        ("nsdm", box(0, -0.19, WIDTH, 2.505), "nsdm band -0.19 to 2.5: upper edge at 2.505"),
        ("nsdm", box(0, -0.185, WIDTH, 2.50), "nsdm band -0.19 to 2.5: lower edge at -0.185"),
        ("psdm", box(0, 2.505, WIDTH, 5.63), "psdm band 2.5 to 5.63: lower edge at 2.505"),
        ("psdm", box(0, 2.495, WIDTH, 5.63), "psdm band 2.5 to 5.63: lower edge at 2.495"),
    ],
    ids=["nsdm-top", "nsdm-bottom", "psdm-bottom-up", "psdm-bottom-down"],
)
def test_implant_edge(tmp_path, capsys, layer, band, finding):
    print(f"{layer} drawn as {band}")
    cell = logic_cell()
    cell.shapes[layer] = (layer, band)
    only(qa(capsys, tmp_path, [cell], "wells"), "edge", finding)


# edges in one window only

@pytest.mark.parametrize("side", ["left", "right"])
def test_nwell_edge_in_one_window(tmp_path, capsys, side):
    print(f"nwell lower edge one step up across the {side} window of a {WIDE} um cell")
    cell = logic_cell(sites=WIDE_SITES)
    strip = (-0.19, 1.5) if side == "left" else (WIDE - 1.5, WIDE + 0.19)
    cell.cutouts.append(("nwell", box(strip[0], 2.50, strip[1], 2.50 + STEP)))
    only(
        qa(capsys, tmp_path, [cell], "wells"),
        "edge", f"nwell band 2.5 to 5.63: lower edge at 2.505 in the {side} window, stated 2.5",
    )


@pytest.mark.parametrize("side", ["left", "right"])
def test_psdm_edge_down_in_one_window(tmp_path, capsys, side):
    print(f"psdm lower edge one step down across the {side} window of a {WIDE} um cell")
    cell = logic_cell(sites=WIDE_SITES)
    strip = (0, 1.5) if side == "left" else (WIDE - 1.5, WIDE)
    cell.shapes["psdm step"] = ("psdm", box(strip[0], 2.50 - STEP, strip[1], 2.50))
    only(
        qa(capsys, tmp_path, [cell], "wells"),
        "edge", f"psdm band 2.5 to 5.63: lower edge at 2.495 in the {side} window, stated 2.5",
    )


# bands short of the cell edge

def test_nwell_short_of_its_overhang(tmp_path, capsys):
    print("nwell ends one step short of its overhang on the right")
    cell = logic_cell()
    cell.shapes["nwell"] = ("nwell", box(-0.19, 2.50, WIDTH + 0.185, 5.63))
    only(
        qa(capsys, tmp_path, [cell], "wells"),
        "short", "nwell band 2.5 to 5.63 does not cover the right window, x = 0.11 to 1.57",
    )


@pytest.mark.parametrize("side", ["left", "right"])
def test_implant_short_of_the_cell(tmp_path, capsys, side):
    print(f"psdm ends one step short of the {side} cell edge of a {WIDE} um cell")
    cell = logic_cell(sites=WIDE_SITES)
    left, right = (STEP, WIDE) if side == "left" else (0, WIDE - STEP)
    cell.shapes["psdm"] = ("psdm", box(left, 2.50, right, 5.63))
    window = "x = 0 to 1.27" if side == "left" else f"x = {WIDE - WINDOW:g} to {WIDE:g}"
    only(qa(capsys, tmp_path, [cell], "wells"), "short", f"psdm band 2.5 to 5.63 does not cover the {side} window, {window}")


def test_hole_inside_a_window(tmp_path, capsys):
    print("psdm with a hole across its middle in the left window")
    cell = logic_cell(sites=WIDE_SITES)
    cell.cutouts.append(("psdm", box(0.38, 4.0, 1.0, 4.5)))
    only(
        qa(capsys, tmp_path, [cell], "wells"),
        "short", "psdm band 2.5 to 5.63 does not cover the left window, x = 0 to 1.27, over y = 4 to 4.5",
    )


# notches against the windows

def notch_at(layer, side, shift):
    """A notch 0.58 um deep from the band's lower edge whose near edge lies SHIFT past the window's inner edge"""
    inner = WINDOW if side == "left" else WIDE - WINDOW
    x1, x2 = (inner + shift, inner + shift + 1.0) if side == "left" else (inner - shift - 1.0, inner - shift)
    return (layer, box(round(x1, 3), 2.50, round(x2, 3), 3.08))


@pytest.mark.parametrize("layer", ["psdm", "nwell"])
def test_notch_beyond_both_windows_is_clean(tmp_path, capsys, layer):
    print(f"{layer} notched from x = 1.37 to {WIDE - 1.37:g}, beyond both windows, like sdfrtp_2's psdm")
    cell = logic_cell(sites=WIDE_SITES)
    cell.cutouts.append((layer, box(1.37, 2.50, round(WIDE - 1.37, 3), 3.08)))
    clean(qa(capsys, tmp_path, [cell], "wells"))


@pytest.mark.parametrize("layer", ["psdm", "nwell"])
@pytest.mark.parametrize("side", ["left", "right"])
@pytest.mark.parametrize("shift", [-STEP, STEP], ids=["inside", "outside"])
def test_notch_at_the_window_edge(tmp_path, capsys, layer, side, shift):
    cell = logic_cell(sites=WIDE_SITES)
    cell.cutouts.append(notch_at(layer, side, shift))
    print(f"{layer} notch {cell.cutouts[-1][1][0]} to {cell.cutouts[-1][1][2]}, near edge {shift:+g} past the {side} window")
    run = qa(capsys, tmp_path, [cell], "wells")
    if shift > 0:
        clean(run)
    else:
        only(run, "edge", f"{layer} band 2.5 to 5.63: lower edge at 3.08 in the {side} window, stated 2.5")


@pytest.mark.parametrize("deeper", NOTCHES)
@pytest.mark.parametrize(
    "edge, finding",
    [
        ("lower", "lower edge at 2.51 in the left and right windows, stated 2.5"),
        ("upper", "upper edge at 5.62 in the left and right windows, stated 5.63"),
    ],
)
def test_nwell_worst_notch_is_reported(tmp_path, capsys, deeper, edge, finding):
    print(f"two {edge} nwell notches in both windows, the {deeper} one deeper")
    cell = logic_cell()
    for (x1, x2), depth in zip(((0.2, 0.4), (0.9, 1.1)), NOTCHES[deeper]):
        notch = box(x1, 2.50, x2, 2.50 + depth) if edge == "lower" else box(x1, 5.63 - depth, x2, 5.63)
        cell.cutouts.append(("nwell", notch))
    only(qa(capsys, tmp_path, [cell], "wells"), "edge", f"nwell band 2.5 to 5.63: {finding}")


@pytest.mark.parametrize("deeper", NOTCHES)
@pytest.mark.parametrize("side", ["left", "right"])
def test_psdm_worst_notch_in_one_window(tmp_path, capsys, deeper, side):
    print(f"two psdm notches in the {side} window of a {WIDE} um cell, the {deeper} one deeper")
    cell = logic_cell(sites=WIDE_SITES)
    spans = ((0.2, 0.4), (0.8, 1.0)) if side == "left" else ((WIDE - 1.0, WIDE - 0.8), (WIDE - 0.4, WIDE - 0.2))
    for (x1, x2), depth in zip(spans, NOTCHES[deeper]):
        cell.cutouts.append(("psdm", box(round(x1, 3), 2.50, round(x2, 3), 2.50 + depth)))
    only(
        qa(capsys, tmp_path, [cell], "wells"),
        "edge", f"psdm band 2.5 to 5.63: lower edge at 2.51 in the {side} window, stated 2.5",
    )


@pytest.mark.parametrize("deeper", NOTCHES)
@pytest.mark.parametrize(
    "edge, where",
    [("lower", "within (0.200, 2.490) to (1.100, 2.500)"), ("upper", "within (0.200, 5.630) to (1.100, 5.640)")],
)
def test_nwell_worst_bump_is_reported(tmp_path, capsys, deeper, edge, where):
    print(f"two {edge} nwell bumps in both windows, the {deeper} one higher")
    cell = logic_cell()
    for index, ((x1, x2), height) in enumerate(zip(((0.2, 0.4), (0.9, 1.1)), NOTCHES[deeper])):
        bump = box(x1, 2.50 - height, x2, 2.50) if edge == "lower" else box(x1, 5.63, x2, 5.63 + height)
        cell.shapes[f"bump {index}"] = ("nwell", bump)
    only(
        qa(capsys, tmp_path, [cell], "wells"),
        "outside", "nwell outside its stated bands in the left and right windows, 0.0030 um2", where,
    )


# one piece from window to window

@pytest.mark.parametrize("layer, low, high", [("nwell", 2.50, 5.63), ("psdm", 2.50, 5.63), ("nsdm", -0.19, 2.50)])
def test_band_cut_in_two(tmp_path, capsys, layer, low, high):
    middle = WIDE / 2
    x1, x2 = round(middle - 0.65, 3), round(middle + 0.65, 3)
    print(f"{layer} erased from x = {x1} to {x2} across its full height")
    cell = logic_cell(sites=WIDE_SITES)
    cell.cutouts.append((layer, box(x1, low, x2, high)))
    only(
        qa(capsys, tmp_path, [cell], "wells"),
        "split", f"{layer} band {low:g} to {high:g} is not one piece from the left window to the right (gap at x = {x1:g} to {x2:g})",
    )


def test_band_cut_along_a_step(tmp_path, capsys):
    print("nwell cut in two along a step, so that neither piece ends where the other starts")
    cell = logic_cell(sites=WIDE_SITES)
    cell.cutouts.append(("nwell", box(1.65, 2.50, 1.80, 4.15)))
    cell.cutouts.append(("nwell", box(1.65, 4.00, 2.95, 4.15)))
    cell.cutouts.append(("nwell", box(2.80, 4.00, 2.95, 5.63)))
    only(
        qa(capsys, tmp_path, [cell], "wells"),
        "split", "nwell band 2.5 to 5.63 is not one piece from the left window to the right (pieces interleave between x = 1.8 and 2.8)",
    )


def test_notch_that_leaves_the_band_connected(tmp_path, capsys):
    middle = WIDE / 2
    print("nwell erased over a 1.3 um strip in the middle, up to 0.2 um below its top")
    cell = logic_cell(sites=WIDE_SITES)
    cell.cutouts.append(("nwell", box(round(middle - 0.65, 3), 2.50, round(middle + 0.65, 3), 5.43)))
    clean(qa(capsys, tmp_path, [cell], "wells"))


# layer outside the bands

@pytest.mark.parametrize("side", ["left", "right"])
def test_island_inside_a_window(tmp_path, capsys, side):
    x1 = 0.5 if side == "left" else round(WIDE - 0.9, 3)
    print(f"psdm island at x = {x1} in the nsdm band, in the {side} window")
    cell = logic_cell(sites=WIDE_SITES)
    cell.shapes["island"] = ("psdm", box(x1, 1.0, round(x1 + 0.4, 3), 1.4))
    only(qa(capsys, tmp_path, [cell], "wells"), "outside", f"psdm outside its stated bands in the {side} window, 0.1600 um2")


def test_island_beyond_both_windows_is_clean(tmp_path, capsys):
    print("psdm island in the nsdm band in the middle of a wide cell")
    cell = logic_cell(sites=WIDE_SITES)
    cell.shapes["island"] = ("psdm", box(2.1, 1.0, 2.5, 1.4))
    clean(qa(capsys, tmp_path, [cell], "wells"))


# narrow cells, where the windows overlap

def test_narrow_cell_edge(tmp_path, capsys):
    print("one-site cell with its nwell raised one step")
    cell = logic_cell(sites=1)
    cell.cutouts.append(("nwell", box(-0.19, 2.50, SITE + 0.19, 2.505)))
    only(
        qa(capsys, tmp_path, [cell], "wells"),
        "edge", "nwell band 2.5 to 5.63: lower edge at 2.505 in the left and right windows, stated 2.5",
    )


def test_narrow_cell_short(tmp_path, capsys):
    print("one-site cell with its nwell one step short of the left overhang")
    cell = logic_cell(sites=1)
    cell.shapes["nwell"] = ("nwell", box(-0.185, 2.50, SITE + 0.19, 5.63))
    only(
        qa(capsys, tmp_path, [cell], "wells"),
        "short", "nwell band 2.5 to 5.63 does not cover the left and right windows, x = -0.19 to 0.65",
    )


def test_narrow_cell_island(tmp_path, capsys):
    print("one-site cell with an nsdm island in the psdm band")
    cell = logic_cell(sites=1)
    cell.shapes["island"] = ("nsdm", box(0.1, 3.0, 0.3, 3.2))
    only(
        qa(capsys, tmp_path, [cell], "wells"),
        "outside", "nsdm outside its stated bands in the left and right windows, 0.0400 um2",
    )


# tap cell's own bands

def test_tap_band_edge(tmp_path, capsys):
    print("tap cell with its lower nsdm band one step high")
    cell = tap_cell()
    cell.shapes["nsdm 0"] = ("nsdm", box(0, -0.19, SITE, 0.195))
    judged(
        qa(capsys, tmp_path, [cell], "wells"),
        "edge", "nsdm band -0.19 to 0.19: upper edge at 0.195 in the left and right windows, stated 0.19",
    )


def test_tap_band_short(tmp_path, capsys):
    print("tap cell with its upper psdm band one step short of the right edge")
    cell = tap_cell()
    cell.shapes["psdm 1"] = ("psdm", box(0, 5.25, SITE - STEP, 5.63))
    only(
        qa(capsys, tmp_path, [cell], "wells"),
        "short", "psdm band 5.25 to 5.63 does not cover the left and right windows, x = 0 to 0.46",
    )


def test_tap_diffusion_moved(tmp_path, capsys):
    print("tap cell with its p-tap moved")
    cell = tap_cell()
    cell.shapes["ptap"] = ("tap", box(0.15, 0.32, 0.32, 0.77))
    judged(qa(capsys, tmp_path, [cell], "wells"), "tap", "tap diffusion differs from the stated p-tap and n-tap by 0.0045 um2")


# a check that can't run

def test_site_without_bands_stops_the_check(tmp_path):
    print("wells run on a cell whose site states no well")
    template = load(write_library(tmp_path, [logic_cell()]))
    cell = read_library(template, []).cells["qa_inv_2"]
    outline.row_site(template, cell).well = None
    with pytest.raises(InputError, match="states no well and implant bands"):
        list(wells.run(template, cell))
