"""QA kit wells check on drawn cells"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "cases" / "qa"))

from qarun import clean, judged, qa  # noqa: E402
from rowcells import SITE, box, logic_cell, tap_cell  # noqa: E402

WIDTH = 3 * SITE

# depths of two notches or bumps, the left one deeper or the right one
NOTCHES = {"left": (0.01, 0.005), "right": (0.005, 0.01)}


# wells

@pytest.mark.parametrize(
    "bottom, top, finding",
    [
        (2.50, 5.63, None),
        (2.505, 5.63, "lower edge at 2.505 across the cell, stated 2.5"),
        (2.495, 5.63, "lower edge at 2.495 across the cell, stated 2.5"),
        (2.50, 5.625, "upper edge at 5.625 across the cell, stated 5.63"),
        (2.50, 5.635, "upper edge at 5.635 across the cell, stated 5.63"),
    ],
    ids=["stated", "bottom-up", "bottom-down", "top-down", "top-up"],
)
def test_nwell_edge(tmp_path, capsys, bottom, top, finding):
    cell = logic_cell()
    cell.shapes["nwell"] = ("nwell", box(-0.19, bottom, WIDTH + 0.19, top))
    run = qa(capsys, tmp_path, [cell], "wells")
    if finding is None:
        clean(run)
    else:
        judged(run, "edge", f"nwell band 2.5 to 5.63: {finding}")


def test_nwell_short_of_its_overhang(tmp_path, capsys):
    cell = logic_cell()
    cell.shapes["nwell"] = ("nwell", box(-0.19, 2.50, WIDTH + 0.185, 5.63))
    run = qa(capsys, tmp_path, [cell], "wells")
    judged(run, "short", "nwell band 2.5 to 5.63 does not run from x = -0.19 to 1.57")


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
    cell = logic_cell()
    cell.shapes[layer] = (layer, band)
    run = qa(capsys, tmp_path, [cell], "wells")
    judged(run, "edge", finding)


def test_implant_short_of_the_cell(tmp_path, capsys):
    cell = logic_cell()
    cell.shapes["psdm"] = ("psdm", box(0.005, 2.50, WIDTH, 5.63))
    run = qa(capsys, tmp_path, [cell], "wells")
    judged(run, "short", "psdm band 2.5 to 5.63 does not run from x = 0 to 1.38")


@pytest.mark.parametrize("deeper", NOTCHES)
@pytest.mark.parametrize(
    "edge, finding",
    [("lower", "lower edge at 2.51 across the cell, stated 2.5"), ("upper", "upper edge at 5.62 across the cell, stated 5.63")],
)
def test_nwell_worst_notch_is_reported(tmp_path, capsys, deeper, edge, finding):
    cell = logic_cell()
    for (x1, x2), depth in zip(((0.2, 0.4), (0.9, 1.1)), NOTCHES[deeper]):
        notch = box(x1, 2.50, x2, 2.50 + depth) if edge == "lower" else box(x1, 5.63 - depth, x2, 5.63)
        cell.cutouts.append(("nwell", notch))
    run = qa(capsys, tmp_path, [cell], "wells")
    judged(run, "edge", f"nwell band 2.5 to 5.63: {finding}")


@pytest.mark.parametrize("deeper", NOTCHES)
@pytest.mark.parametrize(
    "edge, where",
    [("lower", "within (0.200, 2.490) to (1.100, 2.500)"), ("upper", "within (0.200, 5.630) to (1.100, 5.640)")],
)
def test_nwell_worst_bump_is_reported(tmp_path, capsys, deeper, edge, where):
    cell = logic_cell()
    for index, ((x1, x2), height) in enumerate(zip(((0.2, 0.4), (0.9, 1.1)), NOTCHES[deeper])):
        bump = box(x1, 2.50 - height, x2, 2.50) if edge == "lower" else box(x1, 5.63, x2, 5.63 + height)
        cell.shapes[f"bump {index}"] = ("nwell", bump)
    run = qa(capsys, tmp_path, [cell], "wells")
    judged(run, "outside", "nwell outside its stated bands, 0.0030 um2", where)


def test_tap_band_edge(tmp_path, capsys):
    cell = tap_cell()
    cell.shapes["nsdm 0"] = ("nsdm", box(0, -0.19, SITE, 0.195))
    run = qa(capsys, tmp_path, [cell], "wells")
    judged(run, "edge", "nsdm band -0.19 to 0.19: upper edge at 0.195 across the cell, stated 0.19")


def test_tap_diffusion_moved(tmp_path, capsys):
    cell = tap_cell()
    cell.shapes["ptap"] = ("tap", box(0.15, 0.32, 0.32, 0.77))
    run = qa(capsys, tmp_path, [cell], "wells")
    judged(run, "tap", "tap diffusion differs from the stated p-tap and n-tap by 0.0045 um2")
