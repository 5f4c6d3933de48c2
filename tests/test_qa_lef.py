"""QA kit lef check on drawn cells"""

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


# lef

@pytest.mark.parametrize("extra, wide", [(0.0, False), (0.005, True), (SITE, True)])
def test_size_against_boundary(tmp_path, capsys, extra, wide):
    cell = logic_cell()
    cell.size = (WIDTH + extra, cell.height)
    run = qa(capsys, tmp_path, [cell], "lef")
    if wide:
        judged(run, "size", f"LEF SIZE {WIDTH + extra:g} by 5.44 at the origin, GDS boundary (0.000, 0.000) to (1.380, 5.440)")
    else:
        clean(run)


def test_no_boundary_taken_at_lef_size(tmp_path, capsys):
    cell = logic_cell()
    del cell.shapes["boundary"]
    run = qa(capsys, tmp_path, [cell])
    judged(run, "no-boundary", "no boundary on boundary in the GDS; the cell is taken at its LEF SIZE 1.38 by 5.44")
    assert run.kinds() == ["no-boundary"]


@pytest.mark.parametrize(
    "site, finding",
    [(None, "macro has no SITE; checked against sr16_site"), ("nokit_site", "SITE nokit_site is not a site of the template")],
    ids=["missing", "unknown"],
)
def test_site_statement(tmp_path, capsys, site, finding):
    cell = logic_cell()
    cell.site = site
    run = qa(capsys, tmp_path, [cell], "lef")
    judged(run, "site", finding)


def test_pin_shape_against_its_net(tmp_path, capsys):
    cell = logic_cell()
    cell.pins["A"].shapes["li1"] = [box(0.145, 2.045, 0.315, 2.725)]
    run = qa(capsys, tmp_path, [cell], "lef")
    judged(run, "pin-shape", "pin A on li1 differs from the GDS shapes of its net", "within (0.145, 2.040) to (0.315, 2.725)")


def test_rail_cuts_join_the_li1_rail(tmp_path, capsys):
    cell = logic_cell()
    for column in range(3):
        del cell.shapes[f"VGND mcon {column}"]
    run = qa(capsys, tmp_path, [cell], "lef")
    judged(run, "pin-shape", "pin VGND on li1 differs from the GDS shapes of its net: 0.2346 um2 in LEF only, 0.0000 um2 in GDS only")


def test_pin_without_label(tmp_path, capsys):
    cell = logic_cell()
    del cell.labels["Y"]
    run = qa(capsys, tmp_path, [cell], "lef")
    judged(run, "pin-label", "pin Y has no label in the GDS")


def test_label_names_no_pin(tmp_path, capsys):
    cell = logic_cell()
    cell.labels["B"] = ("li1", 0.23, 2.5)
    run = qa(capsys, tmp_path, [cell], "lef")
    judged(run, "label", "GDS label B on li1 at (0.23, 2.5) names no LEF pin")


@pytest.mark.parametrize("cover, bare", [(None, True), (1.2, False), (1.195, True)], ids=["no-obs", "exact", "short"])
def test_obs_over_other_shapes(tmp_path, capsys, cover, bare):
    cell = logic_cell()
    cell.shapes["inner"] = ("li1", box(0.95, 1.0, 1.2, 2.0))
    if cover is not None:
        cell.obstructions["li1"] = [box(0.95, 1.0, cover, 2.0)]
    run = qa(capsys, tmp_path, [cell], "lef")
    if bare:
        judged(run, "obs", "li1: ", f"of drawn shapes under no pin or OBS, within ({cover or 0.95:.3f}, 1.000) to (1.200, 2.000)")
    else:
        clean(run)


@pytest.mark.parametrize("bottom, outside", [(2.50, False), (2.495, True)], ids=["inside", "one-step-below"])
def test_body_pin_inside_the_drawn_nwell(tmp_path, capsys, bottom, outside):
    cell = logic_cell()
    cell.pins["VPB"] = Pin("POWER", "INOUT", {"nwell": [box(0, bottom, WIDTH, 5.44)]})
    cell.labels["VPB"] = ("nwell", 0.69, 3.97)
    run = qa(capsys, tmp_path, [cell], "lef")
    if outside:
        judged(run, "pin-well", "pin VPB on nwell reaches 0.0069 um2 outside the drawn nwell, within (0.000, 2.495) to (1.380, 2.500)")
    else:
        clean(run)
