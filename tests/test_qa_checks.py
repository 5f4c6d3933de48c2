"""QA kit checks on drawn cells"""

import json
import sys
from dataclasses import dataclass
from pathlib import Path

import pytest

from soundrows.qa.run import main

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "cases" / "qa"))

from rowcells import SITE, Pin, box, logic_cell, tap_cell, write_library  # noqa: E402

WIDTH = 3 * SITE

# depths of two notches or bumps, the left one deeper or the right one
NOTCHES = {"left": (0.01, 0.005), "right": (0.005, 0.01)}


@dataclass
class Run:
    code: int
    out: str
    err: str
    findings: list

    def messages(self, kind):
        return [finding["message"] for finding in self.findings if finding["kind"] == kind]

    def kinds(self):
        return sorted({finding["kind"] for finding in self.findings})


def qa(capsys, folder, cells, *checks):
    """Write CELLS as a library in FOLDER and run the kit on it"""
    template = write_library(folder, cells)
    output = folder / "qa"
    argv = [str(template), "--output", str(output)]
    if checks:
        argv += ["--checks", *checks]
    print("sound-rows qa", " ".join(argv))
    code = main(argv)
    out, err = capsys.readouterr()
    print(out + err)
    report = output / "findings.json"
    findings = json.loads(report.read_text())["findings"] if report.exists() else []
    print(f"exit {code}, findings: {[(f['cell'], f['kind']) for f in findings]}")
    return Run(code, out, err, findings)


def judged(run, kind, *texts):
    """Assert the run found KIND once with each of TEXTS in its message"""
    assert run.code == 1
    messages = [message for message in run.messages(kind) if all(text in message for text in texts)]
    assert len(messages) == 1, run.findings


def clean(run):
    assert run.code == 0
    assert run.findings == []


def test_drawn_cells_pass_every_check(tmp_path, capsys):
    run = qa(capsys, tmp_path, [logic_cell(), tap_cell()])
    clean(run)
    assert "qa lef: 2 cells checked, 0 findings, 0 not checked" in run.out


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
        judged(run, "pin-off-track", "pin A has no vertical track (li1 X, met2 X) through it with room for a 0.17 um cut")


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
        judged(run, "pin-off-track", "pin A has no horizontal track (met1 Y) through it")


def test_signal_pin_of_another_layer(tmp_path, capsys):
    cell = logic_cell()
    cell.pins["A"] = Pin("SIGNAL", "INPUT", {"met1": [box(0.145, 2.04, 0.315, 2.72)]})
    run = qa(capsys, tmp_path, [cell], "grid")
    judged(run, "pin-layer", "pin A has no shape on li1")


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
