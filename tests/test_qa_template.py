"""QA templates: every key read or refused, layers looked up by role, and IHP's sg13g2 row"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "cases" / "qa"))

from qarun import clean, judged, run_kit  # noqa: E402
from rowcells import logic_cell, tap_cell, write_library, write_template  # noqa: E402

import cells_extra as extra  # noqa: E402
import sg13g2cells as sg13g2  # noqa: E402
from soundrows.qa.template import load  # noqa: E402

ROLES = '[roles]\nboundary = "boundary"\nwell = "nwell"\ntap = "tap"\nimplants = ["nsdm", "psdm"]\n'
CUTS = 'mcon = { joins = ["li1", "met1"], size = 0.17 }\nvia = { joins = ["met1", "met2"] }\n'
TRACKS = "met1 = { Y = [0.17, 0.34] }\n"
WELL = "overhang = 0.19\nmin_width = 0.84\n"


def refused(capsys, template, *texts):
    """Run the kit on TEMPLATE and assert exit 2 with every one of TEXTS in the message"""
    run = run_kit(capsys, template, ())
    assert run.code == 2
    assert run.err.startswith("qa: error: ")
    for text in texts:
        assert text in run.err
    return run


def row(folder, replace=()):
    """Write an inverter and a tap with the sr16 test row changed by REPLACE"""
    write_library(folder, [logic_cell(), tap_cell()])
    return write_template(folder, replace=replace)


# keys that no check reads

@pytest.mark.parametrize(
    "replace, key",
    [
        ([("grid = 0.005\n", "grid = 0.005\nnokey = 1\n")], "nokey"),
        ([("grid = 0.005\n", 'grid = 0.005\nkit = "sky130"\n')], "kit"),
        ([("grid = 0.005\n", 'grid = 0.005\nunits = "um"\n')], "units"),
        ([("[wells]\nwindow = 1.27\n", "[wells]\nwindow = 1.27\nnokey = 0.5\n")], "wells.nokey"),
        ([("[pins]\n", "[pin_layers]\nli1 = [67, 16]\n\n[pins]\n")], "pin_layers.li1"),
        ([("height = 5.44\n", 'height = 5.44\nclass = "CORE"\n')], "sites.sr16_site.class"),
        ([('[row]\nsite = "sr16_site"\n', '[row]\nsite = "sr16_site"\nheight = 5.44\n')], "row.height"),
        ([("[rails.under]", '[rails.cut]\nlayer = "mcon"\nsize = 0.17\n\n[rails.under]')], "rails.cut.layer"),
        ([('ntap = { x = [0.145, 0.315], y = [4.67, 5.12] }', 'ntap = { x = [0.145, 0.315], y = [4.67, 5.12], z = [0.0, 1.0] }')], "tap_cells.qa_tap_1.ntap.z"),
    ],
    ids=["top", "kit", "units", "wells", "pin-purposes", "site-class", "row-height", "rail-cuts", "tap-box"],
)
def test_unknown_key(tmp_path, capsys, replace, key):
    refused(capsys, row(tmp_path, replace), f"{key} is not a key that any check reads")


@pytest.mark.parametrize(
    "replace, text",
    [
        ([(TRACKS, TRACKS + "met3 = { X = [0.34, 0.68] }\n")], "tracks.met3.X is a track set that no pins.access crosses"),
        ([(TRACKS, 'met1 = { X = [0.17, 0.34], Y = [0.17, 0.34] }\n')], "tracks.met1.X is a track set"),
        ([("via = { joins = [\"met1\", \"met2\"] }", 'via = { joins = ["met1", "met2"], size = 0.15 }')], "cuts.via.size is the size of a cut that no pins.access names"),
        ([("met2 = [69, 20]\n", "met2 = [69, 20]\nmet3 = [70, 20]\n")], "layers.met3 is a layer that no role or check uses"),
    ],
    ids=["track-set", "track-direction", "cut-size", "layer"],
)
def test_value_that_no_check_uses(tmp_path, capsys, replace, text):
    refused(capsys, row(tmp_path, replace), text)


# keys of the wrong type

@pytest.mark.parametrize(
    "replace, texts",
    [
        ([('well = "nwell"', "well = 5")], ["roles.well is not a list of names (5)"]),
        ([('implants = ["nsdm", "psdm"]', "implants = [1, 2]")], ["roles.implants is not a list of names"]),
        ([("size = 0.17 }", 'size = "0.17" }')], ["cuts.mcon.size is not a number ('0.17')"]),
        ([(WELL, 'overhang = 0.19\nmin_width = "0.84"\n')], ["well.min_width is not a number ('0.84')"]),
        ([("tracks = 16", "tracks = 16.0")], ["row.tracks must be a whole number of 1 or more (16.0)"]),
        ([(CUTS, 'mcon = ["li1", "met1"]\nvia = { joins = ["met1", "met2"] }\n')], ["cuts.mcon is not a table with joins"]),
        ([("[implants]\n", "[implants]\nnokit = [0.0, 1.0]\n")], ["implants.nokit is not a layer of roles.implants"]),
        ([("psdm = [2.50, 5.63]\n", "psdm = [2.50, 5.63]\noverhang = 0.19\n")], ["implants.overhang is not a layer of roles.implants"]),
    ],
    ids=["role-number", "implant-numbers", "cut-size-text", "min-width-text", "tracks-float", "cut-list", "implant-unknown", "implant-overhang"],
)
def test_key_of_the_wrong_type(tmp_path, capsys, replace, texts):
    refused(capsys, row(tmp_path, replace), *texts)


# roles

@pytest.mark.parametrize(
    "role, line",
    [
        ("boundary", 'boundary = "boundary"\n'),
        ("well", 'well = "nwell"\n'),
        ("tap", 'tap = "tap"\n'),
        ("implants", 'implants = ["nsdm", "psdm"]\n'),
    ],
)
def test_role_missing(tmp_path, capsys, role, line):
    refused(capsys, row(tmp_path, [(ROLES, ROLES.replace(line, ""))]), f"no roles.{role}")


@pytest.mark.parametrize(
    "replace, texts",
    [
        ([('well = "nwell"', 'well = "pwell"')], ["roles.well names pwell (64/44), which no cell of the GDS draws"]),
        ([("boundary = [235, 4]", "boundary = [235, 0]")], ["roles.boundary names boundary (235/0), which no cell of the GDS draws"]),
        ([('tap = "tap"', 'tap = "pwell"')], ["roles.tap names pwell (64/44)"]),
    ],
    ids=["well", "boundary", "tap"],
)
def test_role_on_a_layer_never_drawn(tmp_path, capsys, replace, texts):
    refused(capsys, row(tmp_path, replace), *texts)


def test_role_on_a_layer_not_in_the_table(tmp_path, capsys):
    refused(capsys, row(tmp_path, [('well = "nwell"', 'well = "NWell"')]), "roles.well names layer NWell, which is not in [layers]")


def test_implant_drawn_by_no_cell(tmp_path, capsys):
    replace = [
        ('implants = ["nsdm", "psdm"]', 'implants = ["nsdm", "psdm", "pwell"]'),
        ("psdm = [2.50, 5.63]\n", "psdm = [2.50, 5.63]\npwell = [0.0, 1.0]\n"),
        ("psdm = [[0.19, 0.90], [5.25, 5.63]]\n", "psdm = [[0.19, 0.90], [5.25, 5.63]]\npwell = [[0.0, 1.0]]\n"),
    ]
    refused(capsys, row(tmp_path, replace), "roles.implants names pwell (64/44), which no cell of the GDS draws")


def test_tap_role_without_tap_cells(tmp_path, capsys):
    write_library(tmp_path, [logic_cell()])
    template = write_template(tmp_path)
    text = template.read_text().replace('well = "nwell"\n', 'well = "nwell"\ntap = "tap"\n')
    template.write_text(text)
    refused(capsys, template, "roles.tap is not a key that any check reads")


# numbers that the template checks against each other

@pytest.mark.parametrize("tracks, accepted", [(16, True), (15, False), (17, False)])
def test_row_tracks(tmp_path, capsys, tracks, accepted):
    template = row(tmp_path, [("tracks = 16", f"tracks = {tracks}")])
    run = run_kit(capsys, template, ())
    if accepted:
        clean(run)
    else:
        assert run.code == 2
        assert f"row.tracks is {tracks}, and {tracks} met1 Y tracks of 0.34 um are not the row's 5.44 um" in run.err


@pytest.mark.parametrize("least, accepted", [(0.84, True), (0.845, False)])
def test_well_min_width(tmp_path, capsys, least, accepted):
    template = row(tmp_path, [(WELL, f"overhang = 0.19\nmin_width = {least}\n")])
    run = run_kit(capsys, template, ())
    if accepted:
        clean(run)
    else:
        assert run.code == 2
        assert f"well.min_width is {least:g}, and a cell of site sr16_site as the template states it draws a well 0.84 wide" in run.err


def test_narrow_band_below_min_width(tmp_path, capsys):
    refused(capsys, row(tmp_path, [(WELL, "overhang = 0.19\nmin_width = 3.2\n")]), "well.min_width is 3.2", "draws a well 0.84 wide")


def test_access_cut_without_a_size(tmp_path, capsys):
    refused(capsys, row(tmp_path, [(", size = 0.17 }", " }")]), "pins.access.li1.cut names mcon, and cuts.mcon states no size")


def test_access_cut_not_in_cuts(tmp_path, capsys):
    refused(capsys, row(tmp_path, [('cut = "mcon"', 'cut = "nokit"')]), "pins.access.li1.cut names nokit, which is not in [cuts]")


def test_cut_size_follows_the_named_cut(tmp_path):
    template = load(row(tmp_path, extra.MET1_PINS))
    sizes = {layer: (access.cut, access.size) for layer, access in template.pin_access.items()}
    print(sizes)
    assert sizes == {"li1": ("mcon", 0.17), "met1": ("via", 0.15)}


# the kit's own templates

@pytest.mark.parametrize("library", ["sr16", "sky130_fd_sc_hd", "sky130_fd_sc_hdll", "sg13g2_stdcell"])
def test_kit_templates_load(library):
    template = load(ROOT / "templates" / f"{library}.toml")
    print(f"{library}: roles {template.roles}")
    assert template.well in template.layers
    assert all(layer in template.layers for layer in template.implants)


# IHP's sg13g2 row, with its own layer names and no nSD

def test_sg13g2_row(tmp_path, capsys):
    template = sg13g2.write_library(tmp_path, [sg13g2.inverter(), sg13g2.off_row_cell()])
    run = run_kit(capsys, template, ())
    cells = sorted({finding["cell"] for finding in run.findings})
    assert cells == ["qa_sg_nand2_1"]
    judged(run, "edge", "NWell band 1.75 to 4.17: lower edge at 1.85 in the left and right windows, stated 1.75")
    judged(run, "pin-off-track", "pin A has no track crossing", "Metal1: a 0.19 um Via1 at Metal2 X by Metal1 Y")
    assert run.kinds() == ["edge", "pin-off-track"]


def test_sg13g2_clean_cell(tmp_path, capsys):
    clean(run_kit(capsys, sg13g2.write_library(tmp_path, [sg13g2.inverter()]), ()))


def test_sg13g2_well_under_the_sky130_name(tmp_path, capsys):
    template = sg13g2.write_library(tmp_path, [sg13g2.inverter()], replace=[('well = "NWell"', 'well = "nwell"')])
    refused(capsys, template, "roles.well names layer nwell, which is not in [layers]")


def test_sg13g2_nsd_stated_but_never_drawn(tmp_path, capsys):
    replace = [
        ("pSD = [14, 0]\n", "pSD = [14, 0]\nnSD = [7, 0]\n"),
        ('implants = ["pSD"]', 'implants = ["nSD", "pSD"]'),
        ("pSD = [[-0.18, 0.18], [1.76, 3.60]]\n", "pSD = [[-0.18, 0.18], [1.76, 3.60]]\nnSD = [[0.18, 1.76]]\n"),
    ]
    template = sg13g2.write_library(tmp_path, [sg13g2.inverter()], replace=replace)
    refused(capsys, template, "roles.implants names nSD (7/0), which no cell of the GDS draws")
