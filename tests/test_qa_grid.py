"""QA kit grid check on drawn cells"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "cases" / "qa"))

from qarun import clean, judged, qa  # noqa: E402
from rowcells import SITE, Pin, box, logic_cell  # noqa: E402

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
