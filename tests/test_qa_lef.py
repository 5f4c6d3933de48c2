"""QA kit lef check on drawn cells"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "cases" / "qa"))

from qarun import clean, judged, qa  # noqa: E402
from rowcells import SITE, Pin, box, logic_cell, tap_cell  # noqa: E402

import cells_extra as extra  # noqa: E402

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
    run = qa(capsys, tmp_path, [cell, tap_cell()])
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


# pin nets through poly

A_FAR = box(0.145, 3.4, 0.315, 3.9)


def pin_in_two_pieces(pad_bottom=3.5):
    """Pin A as two li1 pieces, each on a licon to a poly pad of the gate"""
    cell = logic_cell()
    cell.shapes["A far"] = ("li1", A_FAR)
    cell.shapes["A pad"] = ("poly", box(0.1, 2.2, 0.48, 2.55))
    cell.shapes["A licon"] = ("licon", box(0.145, 2.29, 0.315, 2.46))
    cell.shapes["A far pad"] = ("poly", box(0.1, pad_bottom, 0.48, 3.9))
    cell.shapes["A far licon"] = ("licon", box(0.145, 3.565, 0.315, 3.735))
    return cell


@pytest.mark.parametrize(
    "pad_bottom, listed, finding",
    [
        (3.5, 2, None),
        (3.5, 1, "0.0000 um2 in LEF only, 0.0850 um2 in GDS only, within (0.145, 3.400) to (0.315, 3.900)"),
        (3.73, 2, None),
        (3.735, 2, "0.0850 um2 in LEF only, 0.0000 um2 in GDS only, within (0.145, 3.400) to (0.315, 3.900)"),
    ],
    ids=["both-listed", "one-listed", "pad-one-step-over-the-licon", "pad-touching-the-licon"],
)
def test_pin_joined_through_poly(tmp_path, capsys, pad_bottom, listed, finding):
    cell = pin_in_two_pieces(pad_bottom)
    cell.pins["A"].shapes["li1"] += [A_FAR] if listed == 2 else []
    run = qa(capsys, tmp_path, [cell], "lef")
    if finding is None:
        clean(run)
    else:
        judged(run, "pin-shape", "pin A on li1 differs from the GDS shapes of its net: " + finding)


# diffusion and poly cut by device bodies

def pulldown(gate_top=4.9):
    """An nfet: Y lands by licon on the drain, the source on an li1 strap to the VGND rail"""
    cell = logic_cell()
    cell.shapes["poly"] = ("poly", box(0.33, 0.5, 0.48, gate_top))
    cell.shapes["ndiff"] = ("diff", box(0.06, 0.6, 0.9, 1.0))
    cell.shapes["drain licon"] = ("licon", box(0.605, 0.715, 0.775, 0.885))
    cell.shapes["source licon"] = ("licon", box(0.1, 0.715, 0.27, 0.885))
    strap = box(0.07, 0.0, 0.3, 0.95)
    cell.shapes["source strap"] = ("li1", strap)
    cell.pins["VGND"].shapes["li1"].append(strap)
    return cell


@pytest.mark.parametrize(
    "gate_top, joined",
    [(4.9, False), (1.0, False), (0.995, True), (None, True)],
    ids=["gate-across", "gate-flush", "gate-one-step-short", "no-gate"],
)
def test_gate_cuts_its_diffusion(tmp_path, capsys, gate_top, joined):
    cell = pulldown(gate_top or 4.9)
    if gate_top is None:
        del cell.shapes["poly"]
    run = qa(capsys, tmp_path, [cell], "lef")
    if joined:
        judged(run, "pin-shape", "pin Y on li1 differs from the GDS shapes of its net: 0.0000 um2 in LEF only")
        judged(run, "pin-shape", "pin VGND on li1 differs from the GDS shapes of its net: 0.0000 um2 in LEF only")
    else:
        clean(run)


def resistor_between_pins(marker_top=2.5):
    """Pins A and B, each on a licon to one poly strip, which a poly resistor marker crosses"""
    cell = logic_cell()
    b = box(1.065, 2.04, 1.235, 2.72)
    cell.shapes["B"] = ("li1", b)
    cell.labels["B"] = ("li1", 1.15, 2.38)
    cell.pins["B"] = Pin("SIGNAL", "INPUT", {"li1": [b]})
    cell.shapes["strip"] = ("poly", box(0.1, 2.2, 1.3, 2.5))
    cell.shapes["A licon"] = ("licon", box(0.145, 2.265, 0.315, 2.435))
    cell.shapes["B licon"] = ("licon", box(1.065, 2.265, 1.235, 2.435))
    if marker_top is not None:
        cell.shapes["resistor"] = ("poly_res", box(0.85, 2.2, 0.95, marker_top))
    return cell


@pytest.mark.parametrize(
    "marker_top, stated, joined",
    [(2.5, True, False), (2.495, True, True), (None, True, True), (2.5, False, True)],
    ids=["marker-across", "marker-one-step-short", "no-marker", "marker-not-in-the-template"],
)
def test_resistor_marker_cuts_its_poly(tmp_path, capsys, marker_top, stated, joined):
    cell = resistor_between_pins(marker_top)
    replace = extra.RESISTOR if stated else []
    run = extra.qa(capsys, tmp_path, [cell], "lef", replace=replace)
    if joined:
        judged(run, "pin-shape", "pin A on li1 differs from the GDS shapes of its net: 0.0000 um2 in LEF only, 0.1156 um2 in GDS only")
        judged(run, "pin-shape", "pin B on li1 differs from the GDS shapes of its net: 0.0000 um2 in LEF only, 0.1156 um2 in GDS only")
    else:
        clean(run)


def tapped_output(joined=False):
    """Y and VPWR each land by licon on an n-tap of the one nwell"""
    cell = logic_cell()
    strap = box(0.1, 4.6, 0.36, 5.44)
    cell.shapes["VPWR strap"] = ("li1", strap)
    cell.pins["VPWR"].shapes["li1"].append(strap)
    cell.shapes["VPWR ntap"] = ("tap", box(0.145, 4.67, 0.315, 5.12))
    cell.shapes["VPWR licon"] = ("licon", box(0.145, 4.8, 0.315, 4.97))
    cell.shapes["Y ntap"] = ("tap", box(0.605, 3.6, 0.775, 4.0))
    cell.shapes["Y licon"] = ("licon", box(0.605, 3.715, 0.775, 3.885))
    if joined:
        cell.shapes["tap bridge"] = ("tap", box(0.145, 3.6, 0.775, 4.7))
    return cell


@pytest.mark.parametrize("joined", [False, True], ids=["through-the-well", "through-the-tap"])
def test_no_net_through_a_well(tmp_path, capsys, joined):
    run = qa(capsys, tmp_path, [tapped_output(joined)], "lef")
    if joined:
        judged(run, "pin-shape", "pin Y on li1 differs from the GDS shapes of its net: 0.0000 um2 in LEF only")
    else:
        clean(run)


def test_device_bodies_leave_the_drawn_layers_whole(tmp_path, capsys):
    cell = pulldown()

    # Put the gate off the grid, so that a diffusion cut by it would be off the grid too
    cell.shapes["poly"] = ("poly", box(0.33, 0.5, 0.482, 4.9))
    run = qa(capsys, tmp_path, [cell], "lef", "grid")
    print(run.messages("gds-off-grid"))
    assert run.messages("gds-off-grid") == ["2 vertices of 66/20 off the 0.005 grid, one at (0.4820, 4.9000)"]
    assert run.kinds() == ["gds-off-grid"]


# labels

def met3_pin():
    cell = logic_cell()
    x = box(0.2, 3.0, 1.2, 3.6)
    cell.shapes["X"] = ("met3", x)
    cell.labels["X"] = ("met3", 0.7, 3.3)
    cell.pins["X"] = Pin("SIGNAL", "OUTPUT", {"met3": [x]})
    return cell


@pytest.mark.parametrize("listed", [True, False], ids=["purpose-listed", "purpose-not-listed"])
def test_label_on_met3_purpose(tmp_path, capsys, listed):
    replace = extra.MET3 + (extra.MET3_LABELS if listed else [])
    run = extra.qa(capsys, tmp_path, [met3_pin()], "lef", replace=replace)
    if listed:
        clean(run)
    else:
        judged(run, "pin-label", "pin X has no label in the GDS")


@pytest.mark.parametrize("depth", [1, 2])
@pytest.mark.parametrize("dropped", [None, "Y"], ids=["every-label", "no-Y-label"])
def test_labels_below_the_macro_cell(tmp_path, capsys, depth, dropped):
    cells = [logic_cell(), tap_cell()]
    if dropped:
        del cells[0].labels[dropped]
    run = extra.qa(capsys, tmp_path, cells, depth=depth)
    if dropped:
        judged(run, "pin-label", f"pin {dropped} has no label in the GDS")
        assert run.kinds() == ["pin-label"]
    else:
        clean(run)
    levels = [entry["cell"] for entry in extra.listed(tmp_path)["not_in_lef"]]
    assert levels == sorted(f"{name}_level{level}" for name in ("qa_inv_2", "qa_tap_1") for level in range(1, depth + 1))


def spare_cell(pin_a=False):
    """Two qa_inv_2 placed side by side in a macro of their own, with its own rail labels"""
    width = 6 * SITE
    inverter = logic_cell()
    spare = extra.Cell("qa_spare_6", width)
    spare.shapes["boundary"] = ("boundary", box(0, 0, width, 5.44))
    spare.labels["VGND"] = ("met1", width / 2, 0.0)
    spare.labels["VPWR"] = ("met1", width / 2, 5.44)
    for supply, centre in (("VGND", 0.0), ("VPWR", 5.44)):
        use = "GROUND" if supply == "VGND" else "POWER"
        shapes = {"li1": [box(0, centre - 0.085, width, centre + 0.085)], "met1": [box(0, centre - 0.24, width, centre + 0.24)]}
        spare.pins[supply] = Pin(use, "INOUT", shapes)

    # The inverters' own pins are OBS of the spare cell, unless A of the first is its pin
    own = [inverter.pins[name].shapes["li1"][0] for name in ("A", "Y")]
    shifted = [[(x + inverter.width, y) for x, y in points] for points in own]
    spare.obstructions["li1"] = own + shifted
    if pin_a:
        spare.pins["A"] = Pin("SIGNAL", "INPUT", {"li1": [own[0]]})
        spare.obstructions["li1"] = own[1:] + shifted
    return inverter, spare


@pytest.mark.parametrize("pin_a", [False, True], ids=["inverters-unlisted", "inverter-pin-listed"])
def test_spare_cell_does_not_take_its_macros_labels(tmp_path, capsys, pin_a):
    inverter, spare = spare_cell(pin_a)
    placements = {"qa_spare_6": [("qa_inv_2", 0.0, 0.0), ("qa_inv_2", inverter.width, 0.0)]}
    run = extra.qa(capsys, tmp_path, [inverter, spare], "lef", placements=placements)
    if pin_a:
        judged(run, "pin-label", "pin A has no label in the GDS")
        assert [finding["cell"] for finding in run.findings] == ["qa_spare_6"]
    else:
        clean(run)


# body pins and metal shorts

@pytest.mark.parametrize("use, finding", [("POWER", False), ("SIGNAL", True)])
def test_body_pin_given_as_a_signal(tmp_path, capsys, use, finding):
    cell = logic_cell()
    cell.pins["VPB"] = Pin(use, "INOUT", {"nwell": [box(0, 2.50, WIDTH, 5.44)]})
    cell.labels["VPB"] = ("nwell", 0.69, 3.97)
    run = qa(capsys, tmp_path, [cell], "lef", "grid")
    assert "pin-layer" not in run.kinds()
    if finding:
        judged(run, "pin-use", "pin VPB lies only on nwell but its USE is SIGNAL")
    else:
        clean(run)


@pytest.mark.parametrize("stated", [True, False], ids=["short-stated", "short-unstated"])
def test_metal_short_left_out_of_obs(tmp_path, capsys, stated):
    cell = logic_cell()
    cell.shapes["strap"] = ("met1", box(0.95, 1.0, 1.25, 1.4))
    cell.shapes["short"] = ("met1_short", box(1.05, 1.0, 1.15, 1.4))
    cell.obstructions["met1"] = [box(0.95, 1.0, 1.05, 1.4), box(1.15, 1.0, 1.25, 1.4)]
    run = extra.qa(capsys, tmp_path, [cell], "lef", replace=extra.MET1_SHORT if stated else ())
    if stated:
        clean(run)
    else:
        judged(run, "obs", "met1: 0.0400 um2 of drawn shapes under no pin or OBS, within (1.050, 1.000) to (1.150, 1.400)")

