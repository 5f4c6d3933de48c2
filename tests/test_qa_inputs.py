"""QA kit inputs: missing, garbled and doubled files, options and the findings file"""

import json
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import pytest

from soundrows.qa.run import main

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "qa"
sys.path.insert(0, str(CASES))

from rowcells import box, logic_cell, tap_cell, write_gds, write_lef, write_library, write_template  # noqa: E402

import cells_extra as extra  # noqa: E402


@dataclass
class Run:
    code: int
    out: str
    err: str
    report: Path


def qa(capsys, template, *options, output=True):
    argv = [str(template)]
    report = Path(template).parent / "qa" / "findings.json"
    if output:
        argv += ["--output", str(report.parent)]
    argv += list(options)
    print("sound-rows qa", " ".join(argv))
    code = main(argv)
    out, err = capsys.readouterr()
    print(out + err + f"exit {code}")
    return Run(code, out, err, report)


def refused(run, *texts):
    """Assert the run stopped with exit 2, a message holding TEXTS and no findings file"""
    assert run.code == 2
    assert run.err.startswith("qa: error: ")
    for text in texts:
        assert str(text) in run.err
    assert not run.report.exists()


@pytest.fixture
def library(tmp_path):
    """A clean library of an inverter and a tap"""
    return write_library(tmp_path, [logic_cell(), tap_cell()])


def failing_library(folder):
    """A library with findings in the grid, rails and lef checks"""
    cell = logic_cell()
    cell.pins["A"].shapes["li1"] = [box(0.15, 2.04, 0.32, 2.72)]
    cell.shapes["VGND met1"] = ("met1", box(0, -0.24, 1.38, 0.235))
    cell.pins["VGND"].shapes["met1"] = [box(0, -0.24, 1.38, 0.235)]
    return write_library(folder, [cell, tap_cell()])


# LEF files

def test_missing_lef(tmp_path, capsys):
    write_library(tmp_path, [logic_cell()])
    template = write_template(tmp_path, lef=["missing.lef"])
    refused(qa(capsys, template), template, "files.lef: no file matches", tmp_path / "missing.lef")


def garbled_lef(folder):
    template = write_library(folder, [logic_cell()])
    shutil.copy(CASES / "garbled.lef", folder / "cells.lef")
    return template


def test_garbled_lef(tmp_path):
    template = garbled_lef(tmp_path)
    command = [sys.executable, "-m", "soundrows.qa", str(template), "--output", str(tmp_path / "qa")]
    print(" ".join(command))
    result = subprocess.run(command, capture_output=True, text=True, timeout=60)
    print(result.stdout + result.stderr)
    run = Run(result.returncode, result.stdout, result.stderr, tmp_path / "qa" / "findings.json")
    refused(run, tmp_path / "cells.lef", "cannot parse LEF", "error in file", "at line 14, on token ;")


def test_garbled_lef_from_python(tmp_path, capsys):
    refused(qa(capsys, garbled_lef(tmp_path)), tmp_path / "cells.lef", "at line 14, on token ;")


@pytest.mark.parametrize("kept", [0, 3], ids=["empty", "header"])
def test_lef_cut_short(library, capsys, kept):
    lef = library.parent / "cells.lef"
    lines = lef.read_text().splitlines(keepends=True)
    lef.write_text("".join(lines[:kept]))
    refused(qa(capsys, library), lef)


@pytest.mark.parametrize("checks", [[], ["--checks", "lef"]], ids=["every-check", "lef"])
def test_unknown_lef_layer(tmp_path, capsys, checks):
    cell = logic_cell()
    cell.pins["A"].shapes["met9"] = [box(0.145, 2.04, 0.315, 2.72)]
    template = write_library(tmp_path, [cell])
    refused(qa(capsys, template, *checks), tmp_path / "cells.lef", "macro qa_inv_2 uses layer met9", f"which {template} does not name")


def test_unknown_lef_layer_without_the_lef_check(tmp_path, capsys):
    cell = logic_cell()
    cell.pins["A"].shapes["met9"] = [box(0.145, 2.04, 0.315, 2.72)]
    template = write_library(tmp_path, [cell])
    refused(qa(capsys, template, "--checks", "site"), tmp_path / "cells.lef", "met9")


def test_tap_cell_not_in_the_lef(tmp_path, capsys):
    write_library(tmp_path, [logic_cell(), tap_cell()], lef_cells=[logic_cell(), tap_cell()])
    template = write_template(tmp_path, replace=[("[tap_cells.qa_tap_1]", "[tap_cells.nokit_tap_1]")])
    refused(qa(capsys, template), template, "tap cell nokit_tap_1 is not a LEF macro")


def test_macro_in_two_lef_files(library, capsys):
    write_lef([logic_cell()], library.parent / "more.lef")
    refused(qa(capsys, library), "macro qa_inv_2 is also in", library.parent / "cells.lef", library.parent / "more.lef")


# GDS files

def test_missing_gds(tmp_path, capsys):
    write_library(tmp_path, [logic_cell()])
    template = write_template(tmp_path, gds=["missing.gds"])
    refused(qa(capsys, template), template, "files.gds: no file matches", tmp_path / "missing.gds")


@pytest.mark.parametrize(
    "cut, cause",
    [("half", "Unexpected end-of-file"), ("ten-bytes", "Unexpected end-of-file"), ("empty", "Stream has unknown format")],
)
def test_garbled_gds(library, capsys, cut, cause):
    gds = library.parent / "cells.gds"
    data = gds.read_bytes()
    kept = {"half": len(data) // 2, "ten-bytes": 10, "empty": 0}[cut]
    gds.write_bytes(data[:kept])
    refused(qa(capsys, library), gds, "cannot read GDS", cause)


def test_macro_in_no_gds(tmp_path, capsys):
    template = write_library(tmp_path, [logic_cell()], lef_cells=[logic_cell(), tap_cell()])
    refused(qa(capsys, template), tmp_path / "cells.lef", "macro qa_tap_1 is in no GDS", tmp_path / "cells.gds")


def test_macro_in_two_gds_files(library, capsys):
    write_gds([logic_cell()], library.parent / "more.gds")
    refused(
        qa(capsys, library),
        "macro qa_inv_2 is defined in more than one GDS",
        library.parent / "cells.gds",
        library.parent / "more.gds",
    )


def test_macro_below_a_wrapper_cell(tmp_path, capsys):
    write_library(tmp_path, [logic_cell(), tap_cell()])
    write_gds([logic_cell(), tap_cell()], tmp_path / "cells.gds", wrapper="qa_wrapper")
    run = qa(capsys, tmp_path / "row.toml")
    assert run.code == 0
    assert "qa lef: 2 cells checked, 0 findings" in run.out
    listed = json.loads(run.report.read_text())["listed"]
    assert listed == {"not_in_lef": [{"cell": "qa_wrapper", "reason": "GDS cell with no LEF macro, not checked"}]}


# paths and templates

def test_unset_variable_in_a_path(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("QA_NOKIT_ROOT", raising=False)
    write_library(tmp_path, [logic_cell()])
    template = write_template(tmp_path, lef=["$QA_NOKIT_ROOT/cells.lef"])
    refused(qa(capsys, template), template, "names $QA_NOKIT_ROOT, which is not set")


@pytest.mark.parametrize("pattern", ["$QA_CASE_ROOT/cells.gds", "${QA_CASE_ROOT}/cells.gds"])
def test_set_variable_in_a_path(tmp_path, capsys, monkeypatch, pattern):
    monkeypatch.setenv("QA_CASE_ROOT", str(tmp_path))
    write_library(tmp_path, [logic_cell()])
    template = write_template(tmp_path, gds=[pattern])
    assert qa(capsys, template).code == 0


def test_missing_template(tmp_path, capsys):
    template = tmp_path / "row.toml"
    refused(qa(capsys, template), template, "no such file")


def test_garbled_template(tmp_path, capsys):
    write_library(tmp_path, [logic_cell()])
    template = write_template(tmp_path, replace=[("grid = 0.005", "grid = 0.005 0.010")])
    refused(qa(capsys, template), template, "Expected newline or end of document after a statement (at line 4, column 14)")


@pytest.mark.parametrize(
    "old, new, key",
    [
        ('routing = ["li1", "met1", "met2"]', "routing = 5", "lef.routing"),
        ("[cuts]\n", "cuts = 5\n[nokit]\n", "cuts"),
        ("grid = 0.005", "grid = 0", "grid"),
    ],
    ids=["routing", "cuts", "grid"],
)
def test_template_value_of_the_wrong_kind(tmp_path, capsys, old, new, key):
    write_library(tmp_path, [logic_cell()])
    template = write_template(tmp_path, replace=[(old, new)])
    refused(qa(capsys, template), template, key)


# template keys of the pin layers, device bodies, wells and sites

CUTS = 'licon = { joins = ["poly", "diff", "tap", "li1"] }\nmcon = { joins = ["li1", "met1"], size = 0.17 }\n'
BODIES = 'device_bodies = { diff = ["poly"] }'
WINDOW = "[wells]\nwindow = 1.27\n"
MINIMUM = "min_access_points = 2"


@pytest.mark.parametrize(
    "replace, texts",
    [
        ([('layers = ["li1"]', 'layers = ["li1", "met1"]')], ["pins.access.met1", "met1"]),
        (extra.MET1_PINS[1:], ["pins.access.met1 is not a layer of pins.layers"]),
        ([(CUTS, CUTS.replace('["li1", "met1"]', '["li1"]'))], ["cuts.mcon.joins does not name two or more layers"]),
        ([(CUTS, CUTS.replace('["poly", "diff", "tap", "li1"]', '["li1", "li1"]'))], ["cuts.licon.joins does not name two or more layers"]),
        ([(BODIES, 'device_bodies = ["poly"]')], ["lef.device_bodies is not a table"]),
        ([(BODIES, "device_bodies = []")], ["lef.device_bodies is not a table"]),
        ([(BODIES, "device_bodies = 0")], ["lef.device_bodies is not a table"]),
        ([(BODIES, 'device_bodies = { diff = "poly" }')], ["lef.device_bodies.diff is not a list of names"]),
        ([(BODIES, 'device_bodies = { nwell = ["poly"] }')], ["lef.device_bodies.nwell", "lef.routing or lef.conductors"]),
        ([(CUTS, 'licon = ["poly", "diff", "tap", "li1"]\nmcon = { joins = ["li1", "met1"], size = 0.17 }\n')], ["cuts.licon is not a table with joins"]),
        ([('conductors = ["poly", "diff", "tap"]', 'conductors = ["poly", "diff", "tap", "nwell"]')], ["lef.routing or lef.conductors names the well nwell"]),
        ([(WINDOW, "")], ["no wells.window"]),
        ([(WINDOW, "[wells]\nwindow = 0\n")], ["wells.window must be positive (0)"]),
        ([(WINDOW, "[wells]\nwindow = -1.27\n")], ["wells.window must be positive (-1.27)"]),
        (extra.two_rows(under="{ VGND = [0.0, 5.44] }"), ["sites.qa_double.rails.under.VGND names a rail that sites.qa_double.rails.centre does not"]),
        (extra.two_rows(under="{ VPWR = [10.88] }"), ["sites.qa_double.rails.under.VPWR names a rail"]),
        (extra.two_rows(under="{ VDD = [0.0] }"), ["sites.qa_double.rails.under.VDD names a rail"]),
        (extra.two_rows(under="{}"), ["sites.qa_double.rails.under is not a table of supplies"]),
        ([(MINIMUM, "min_access_points = 0")], ["pins.min_access_points must be a whole number of 1 or more (0)"]),
        ([(MINIMUM, "min_access_points = -2")], ["pins.min_access_points must be a whole number of 1 or more (-2)"]),
        ([(MINIMUM, "min_access_points = 2.5")], ["pins.min_access_points must be a whole number of 1 or more (2.5)"]),
        ([(MINIMUM, "min_access_points = 2.0")], ["pins.min_access_points must be a whole number of 1 or more (2.0)"]),
        ([(MINIMUM, 'min_access_points = "2"')], ["pins.min_access_points must be a whole number of 1 or more ('2')"]),
        ([(MINIMUM, "min_access_points = true")], ["pins.min_access_points must be a whole number of 1 or more (True)"]),
        ([(MINIMUM + "\n", "")], ["no pins.min_access_points"]),
        ([("grid = 0.005\n", "grid = 0.005\ntap_cells = []\n")], ["tap_cells is not a table of tap cells"]),
    ],
    ids=[
        "access-missing", "access-unlisted", "cut-one-layer", "cut-one-layer-twice",
        "bodies-list", "bodies-empty-list", "bodies-zero", "bodies-bare-name", "bodies-unfollowed-layer", "cuts-empty-list", "well-followed",
        "window-missing", "window-zero", "window-negative",
        "under-other-centre", "under-other-supply-rail", "under-unknown-supply", "under-empty",
        "minimum-zero", "minimum-negative", "minimum-fraction", "minimum-float", "minimum-text", "minimum-boolean", "minimum-missing",
        "tap-cells-list",
    ],
)
def test_template_key_refused(tmp_path, capsys, replace, texts):
    write_library(tmp_path, [logic_cell()])
    template = write_template(tmp_path, replace=replace)
    refused(qa(capsys, template), template, *texts)


@pytest.mark.parametrize(
    "replace",
    [[], extra.MET1_PINS, extra.RESISTOR, extra.two_rows(), [(MINIMUM, "min_access_points = 1")], [(BODIES, "device_bodies = {}")]],
    ids=["row", "met1-pins", "resistor", "double-site", "minimum-one", "no-bodies"],
)
def test_template_keys_accepted(tmp_path, capsys, replace):
    write_library(tmp_path, [logic_cell()])
    template = write_template(tmp_path, replace=replace)
    assert qa(capsys, template).code == 0


# options

def test_unknown_check(library, capsys):
    refused(qa(capsys, library, "--checks", "grid", "nokit"), "no check named nokit (the kit has grid, site, rails, wells, lef)")


def test_unknown_cell(library, capsys):
    refused(qa(capsys, library, "--cells", "qa_inv_2", "nokit_inv_1"), library, "no LEF macro named nokit_inv_1")


@pytest.mark.parametrize("cells, count", [(["qa_tap_1"], 1), (["qa_tap_1,qa_inv_2"], 2)], ids=["one", "comma"])
def test_cells_option(library, capsys, cells, count):
    run = qa(capsys, library, "--cells", *cells)
    assert run.code == 0
    counts = json.loads(run.report.read_text())["checks"]
    assert all(check["cells"] == count for check in counts.values())


# sites

def test_cell_on_a_site_with_no_rails(tmp_path, capsys):
    cell = logic_cell()
    cell.site = "qa_tall"
    cell.size = (cell.width, 10.88)
    cell.shapes["boundary"] = ("boundary", box(0, 0, cell.width, 10.88))
    write_library(tmp_path, [cell])
    site = "[sites.qa_tall]\nwidth = 0.46\nheight = 10.88\n\n"
    template = write_template(tmp_path, replace=[(extra.ROW, site + extra.ROW)])
    run = qa(capsys, template)
    assert run.code == 0
    report = json.loads(run.report.read_text())
    assert report["listed"]["other_site"] == [{"cell": "qa_inv_2", "reason": "on site qa_tall, checked against it"}]
    for check in ("rails", "wells"):
        assert report["checks"][check] == {"cells": 0, "findings": 0, "not_checked": 1}
        reason = f"site qa_tall has no {check} in the template"
        assert report["listed"][f"not_checked_{check}"] == [{"cell": "qa_inv_2", "reason": reason}]
    assert report["checks"]["site"] == {"cells": 1, "findings": 0, "not_checked": 0}


# findings file and inputs

def test_findings_file_counts(tmp_path, capsys):
    run = qa(capsys, failing_library(tmp_path))
    assert run.code == 1
    report = json.loads(run.report.read_text())
    print(json.dumps(report["checks"]))
    assert report["library"] == "qa_row"
    assert report["template"] == str(tmp_path / "row.toml")

    # Check each count against the findings listed and the printed summary
    kinds = sorted((finding["check"], finding["kind"]) for finding in report["findings"])
    assert kinds == [("grid", "pin-off-track"), ("lef", "obs"), ("lef", "pin-shape"), ("rails", "narrow")]
    for check, counts in report["checks"].items():
        listed = sum(1 for finding in report["findings"] if finding["check"] == check)
        assert counts == {"cells": 2, "findings": listed, "not_checked": 0}
        assert f"qa {check}: 2 cells checked, {listed} findings, 0 not checked" in run.out
    assert f"qa qa_row: 4 findings, written to {run.report}" in run.out


def test_findings_file_of_a_clean_run(library, capsys):
    run = qa(capsys, library)
    assert run.code == 0
    report = json.loads(run.report.read_text())
    assert report["findings"] == []
    assert report["checks"] == {check: {"cells": 2, "findings": 0, "not_checked": 0} for check in ("grid", "site", "rails", "wells", "lef")}


def test_check_named_twice(tmp_path, capsys):
    run = qa(capsys, failing_library(tmp_path), "--checks", "grid", "grid")
    report = json.loads(run.report.read_text())
    assert report["checks"]["grid"]["findings"] == len(report["findings"])


def test_default_findings_folder(library, capsys, monkeypatch):
    monkeypatch.chdir(library.parent)
    run = qa(capsys, library, output=False)
    assert run.code == 0
    assert (library.parent / "build" / "qa" / "qa_row" / "findings.json").is_file()


def test_inputs_unchanged(tmp_path, capsys):
    template = failing_library(tmp_path)
    inputs = [template, tmp_path / "cells.lef", tmp_path / "cells.gds"]
    before = {path: path.read_bytes() for path in inputs}
    assert qa(capsys, template).code == 1
    for path in inputs:
        print(f"unchanged: {path.name}")
        assert path.read_bytes() == before[path]
    assert sorted(path.name for path in tmp_path.iterdir()) == ["cells.gds", "cells.lef", "qa", "row.toml"]


# well-tap cells

@pytest.mark.parametrize("stated", [True, False], ids=["tap-stated", "tap-unstated"])
def test_well_tap_cell_without_its_bands(tmp_path, capsys, stated):
    cells = [logic_cell(), tap_cell()]
    template = write_library(tmp_path, cells)
    lef = tmp_path / "cells.lef"
    lef.write_text(lef.read_text().replace("MACRO qa_tap_1\n  CLASS CORE ;", "MACRO qa_tap_1\n  CLASS CORE WELLTAP ;"))
    if not stated:
        template = write_template(tmp_path, replace=[("[tap_cells.qa_tap_1]", "[tap_cells.qa_inv_2]")])
    run = qa(capsys, template, "--checks", "wells")
    report = json.loads(run.report.read_text())
    if stated:
        assert run.code == 0
        assert report["checks"]["wells"] == {"cells": 2, "findings": 0, "not_checked": 0}
    else:
        listed = report["listed"]["not_checked_wells"]
        print(listed)
        assert listed == [{"cell": "qa_tap_1", "reason": "a well-tap cell whose own bands the template does not state"}]

