"""QA kit site and rails checks on drawn cells"""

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


def test_drawn_cells_pass_every_check(tmp_path, capsys):
    run = qa(capsys, tmp_path, [logic_cell(), tap_cell()])
    clean(run)
    assert "qa lef: 2 cells checked, 0 findings, 0 not checked" in run.out


# site

@pytest.mark.parametrize("extra, sites", [(0.0, None), (0.005, "3.011"), (SITE / 2, "3.500")])
def test_boundary_width_in_sites(tmp_path, capsys, extra, sites):
    cell = logic_cell()
    cell.shapes["boundary"] = ("boundary", box(0, 0, WIDTH + extra, cell.height))
    run = qa(capsys, tmp_path, [cell], "site")
    if sites is None:
        clean(run)
    else:
        judged(run, "width", f"GDS boundary width {WIDTH + extra:g} is {sites} sites of sr16_site (0.46)")


def test_lef_width_half_a_site_off(tmp_path, capsys):
    cell = logic_cell()
    cell.size = (WIDTH + SITE / 2, cell.height)
    run = qa(capsys, tmp_path, [cell], "site")
    judged(run, "width", "LEF SIZE width 1.61 is 3.500 sites of sr16_site")


@pytest.mark.parametrize("where", ["LEF SIZE", "GDS boundary"])
def test_height_one_step_over_the_row(tmp_path, capsys, where):
    cell = logic_cell()
    if where == "LEF SIZE":
        cell.size = (WIDTH, 5.445)
    else:
        cell.shapes["boundary"] = ("boundary", box(0, 0, WIDTH, 5.445))
    run = qa(capsys, tmp_path, [cell], "site")
    judged(run, "height", f"{where} height 5.445, site sr16_site is 5.44")


# rails

@pytest.mark.parametrize(
    "name, rail, width",
    [
        ("VGND met1", box(0, -0.24, WIDTH, 0.24), None),
        ("VGND met1", box(0, -0.24, WIDTH, 0.235), "VGND met1 rail at y = 0 is 0.475 wide"),
        ("VPWR met1", box(0, 5.205, WIDTH, 5.68), "VPWR met1 rail at y = 5.44 is 0.475 wide"),
        ("VGND li1", box(0, -0.085, WIDTH, 0.085), None),
        ("VGND li1", box(0, -0.085, WIDTH, 0.08), "VGND li1 rail at y = 0 is 0.165 wide"),
    ],
    ids=["met1-stated", "met1-vgnd-narrow", "met1-vpwr-narrow", "li1-stated", "li1-narrow"],
)
def test_rail_width(tmp_path, capsys, name, rail, width):
    cell = logic_cell()
    cell.shapes[name] = (name.split()[1], rail)
    run = qa(capsys, tmp_path, [cell], "rails")
    if width is None:
        clean(run)
    else:
        judged(run, "narrow", width)


@pytest.mark.parametrize("deeper", NOTCHES)
def test_rail_narrowest_notch_is_reported(tmp_path, capsys, deeper):
    cell = logic_cell()
    for (x1, x2), depth in zip(((0.2, 0.4), (0.9, 1.1)), NOTCHES[deeper]):
        cell.cutouts.append(("met1", box(x1, 0.24 - depth, x2, 0.24)))
    run = qa(capsys, tmp_path, [cell], "rails")
    judged(run, "narrow", "VGND met1 rail at y = 0 is 0.47 wide across the cell (-0.24 to 0.23)")


def test_rail_off_centre(tmp_path, capsys):
    cell = logic_cell()
    cell.shapes["VGND met1"] = ("met1", box(0, -0.235, WIDTH, 0.245))
    run = qa(capsys, tmp_path, [cell], "rails")
    judged(run, "off-centre", "VGND met1 rail at y = 0 runs from -0.235 to 0.245, centred +0.005 off its edge")


@pytest.mark.parametrize("end, short", [(WIDTH, False), (WIDTH - 0.005, True)])
def test_rail_across_the_cell(tmp_path, capsys, end, short):
    cell = logic_cell()
    cell.shapes["VPWR met1"] = ("met1", box(0, 5.2, end, 5.68))
    run = qa(capsys, tmp_path, [cell], "rails")
    if short:
        judged(run, "short", "VPWR met1 rail at y = 5.44 does not run across the cell width 1.38 (covers x 0 to 1.375)")
    else:
        clean(run)


def test_rail_missing(tmp_path, capsys):
    cell = logic_cell()
    del cell.shapes["VPWR met1"]
    run = qa(capsys, tmp_path, [cell], "rails")
    judged(run, "missing", "VPWR met1 rail at y = 5.44 is missing")
