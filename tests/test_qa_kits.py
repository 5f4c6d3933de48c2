"""QA kit on sr16 and on the installed kit libraries"""

import json
import os
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import klayout.db as kdb
import pytest

from soundrows.qa.sample import draw, line, read_labels

ROOT = Path(__file__).resolve().parents[1]
CHECKS = ["grid", "site", "rails", "wells", "lef"]
ENVIRONMENT = {**os.environ, "PDK_ROOT": os.environ.get("PDK_ROOT", "/opt/pdk")}
PDK = Path(ENVIRONMENT["PDK_ROOT"])
KITS = {
    "sky130_fd_sc_hd": {
        "lef": PDK / "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef",
        "gds": PDK / "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds",
        "cells": 437,
        "not_in_lef": 9,
        "boundary": (236, 0),
    },
    "sky130_fd_sc_hdll": {
        "lef": PDK / "sky130_fd_sc_hdll/lef/sky130_fd_sc_hdll_merged.lef",
        "gds": PDK / "sky130_fd_sc_hdll/gds/sky130_fd_sc_hdll.gds",
        "cells": 332,
        "not_in_lef": 2,
        "boundary": (236, 0),
    },
    "sg13g2_stdcell": {
        "lef": PDK / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef",
        "gds": PDK / "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds",
        "cells": 84,
        "not_in_lef": 0,
        "boundary": (189, 4),
    },
}
SKY130 = ["sky130_fd_sc_hd", "sky130_fd_sc_hdll"]
ROW = 2.72
TAPS = {"sky130_fd_sc_hd": "sky130_fd_sc_hd__tapvpwrvgnd_1", "sky130_fd_sc_hdll": "sky130_fd_sc_hdll__tapvpwrvgnd_1"}


def command(entry, template, output):
    start = [str(Path(sys.executable).parent / "sound-rows"), "qa"] if entry == "script" else [sys.executable, "-m", "soundrows.qa"]
    return [*start, str(template), "--output", str(output)]


@pytest.fixture(scope="module")
def kit_runs(tmp_path_factory):
    """Run the kit once on each kit library, both at once"""
    folder = tmp_path_factory.mktemp("kits")
    started = time.monotonic()
    processes = {}
    for library in KITS:
        arguments = command("module", ROOT / "templates" / f"{library}.toml", folder / library)
        print(" ".join(arguments), flush=True)
        processes[library] = subprocess.Popen(arguments, cwd=ROOT, env=ENVIRONMENT, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    runs = {}
    for library, process in processes.items():
        out, err = process.communicate(timeout=120)
        summary = [line for line in out.splitlines() if re.match(r"qa [a-z0-9_]+:", line)]
        print("\n".join(summary + err.splitlines()), flush=True)
        assert process.returncode == 1, err
        runs[library] = json.loads((folder / library / "findings.json").read_text())
    print(f"kit runs took {time.monotonic() - started:.1f} s")
    return runs


def lef_sizes(path):
    """Return each macro's SIZE height and SITE, read from the LEF text"""
    macros = {}
    name = None
    for line in path.read_text().splitlines():
        words = line.split()

        # Skip the MACRO lines of PROPERTYDEFINITIONS, which are indented and typed
        if line.startswith("MACRO ") and len(words) == 2:
            name = words[1]
            macros[name] = {}
        elif name and words[:1] == ["SIZE"]:
            macros[name]["height"] = float(words[3])
        elif name and words[:1] == ["SITE"]:
            macros[name]["site"] = words[1]
        elif name and words[:1] == ["CLASS"]:
            macros[name]["class"] = " ".join(words[1:]).rstrip(" ;")
    return macros


@pytest.fixture(scope="module")
def probes():
    """Read each kit library's LEF and GDS without the kit"""
    found = {}
    for library, paths in KITS.items():
        macros = lef_sizes(paths["lef"])
        layout = kdb.Layout()
        layout.read(str(paths["gds"]))
        index = layout.find_layer(*paths["boundary"])
        unbounded = []
        for name in macros:
            cell = layout.cell(name)
            if cell is not None and (index is None or cell.begin_shapes_rec(index).at_end()):
                unbounded.append(name)
        cells = {cell.name for cell in layout.each_cell()}
        found[library] = {"macros": macros, "unbounded": sorted(unbounded), "not_in_lef": sorted(cells - set(macros))}
        print(f"{library}: {len(macros)} macros, {len(unbounded)} with no boundary, {len(cells - set(macros))} GDS cells with no macro")
    return found


def kinds(run, check, kind):
    return {finding["cell"]: finding["message"] for finding in run["findings"] if finding["check"] == check and finding["kind"] == kind}


@pytest.mark.parametrize("entry", ["script", "module"])
def test_sr16_has_no_finding(tmp_path, entry):
    inputs = [ROOT / "templates" / "sr16.toml", *sorted(ROOT.glob("lef/*.lef")), *sorted(ROOT.glob("build/gds/*.gds"))]
    before = {path: path.read_bytes() for path in inputs}
    arguments = command(entry, "templates/sr16.toml", tmp_path)
    print(" ".join(arguments))
    result = subprocess.run(arguments, cwd=ROOT, env=ENVIRONMENT, capture_output=True, text=True, timeout=60)
    print(result.stdout + result.stderr)
    assert result.returncode == 0
    assert all(path.read_bytes() == before[path] for path in inputs)
    report = json.loads((tmp_path / "findings.json").read_text())
    assert report["findings"] == []
    cells = len(list((ROOT / "lef").glob("*.lef")))
    assert report["checks"] == {check: {"cells": cells, "findings": 0, "not_checked": 0} for check in CHECKS}
    assert f"qa sr16: {cells} cells from" in result.stdout


@pytest.mark.parametrize("library", KITS)
def test_every_kit_cell_checked(kit_runs, probes, library):
    cells = KITS[library]["cells"]
    macros = probes[library]["macros"]
    assert len(macros) == cells

    # Well-tap cells other than the template's own taps are listed for wells, and only they
    stated = tomllib.loads((ROOT / "templates" / f"{library}.toml").read_text()).get("tap_cells", {})
    taps = sorted(name for name, macro in macros.items() if macro.get("class") == "CORE WELLTAP" and name not in stated)
    print(f"{library}: well-tap cells without stated bands: {taps}")
    for check in CHECKS:
        counts = kit_runs[library]["checks"][check]
        print(f"{library} {check}: {counts}")
        unchecked = len(taps) if check == "wells" else 0
        assert counts["cells"] == cells - unchecked
        assert counts["not_checked"] == unchecked
    listed = sorted(item["cell"] for item in kit_runs[library]["listed"].get("not_checked_wells", []))
    assert listed == taps


@pytest.mark.parametrize("library", KITS)
def test_kit_cells_not_in_lef(kit_runs, probes, library):
    listed = sorted(item["cell"] for item in kit_runs[library]["listed"].get("not_in_lef", []))
    print(f"{library} not in LEF: {listed}")
    assert len(listed) == KITS[library]["not_in_lef"]
    assert listed == probes[library]["not_in_lef"]


def test_hd_cells_with_no_boundary(kit_runs, probes):
    unbounded = probes["sky130_fd_sc_hd"]["unbounded"]
    print(f"hd cells with no boundary: {unbounded}")
    assert len(unbounded) == 10
    assert all(re.search(r"__(fill|tap|probec)", name) for name in unbounded)
    reported = kinds(kit_runs["sky130_fd_sc_hd"], "lef", "no-boundary")
    assert sorted(reported) == unbounded


def test_hd_double_height_cells(kit_runs, probes):
    macros = probes["sky130_fd_sc_hd"]["macros"]
    double = {name: macro["site"] for name, macro in macros.items() if macro["height"] == 2 * ROW}
    print(f"hd cells two rows high: {double}")
    assert len(double) == 7
    assert all("lpflow_lsbuf" in name and "isowell" in name for name in double)

    # The four on unithddbl are listed and the three on unithd are judged by their height
    run = kit_runs["sky130_fd_sc_hd"]
    on_double_site = sorted(name for name, site in double.items() if site == "unithddbl")
    on_row_site = sorted(name for name, site in double.items() if site == "unithd")
    assert (len(on_double_site), len(on_row_site)) == (4, 3)
    assert sorted(item["cell"] for item in run["listed"]["other_site"]) == on_double_site
    heights = [finding for finding in run["findings"] if finding["check"] == "site" and finding["kind"] == "height"]
    for name in on_row_site:
        assert any(f["cell"] == name and f["message"] == "LEF SIZE height 5.44, site unithd is 2.72" for f in heights)


def test_hdll_double_height_muxes(kit_runs, probes):
    double = sorted(name for name, macro in probes["sky130_fd_sc_hdll"]["macros"].items() if macro["height"] == 2 * ROW)
    print(f"hdll cells two rows high: {double}")
    assert len(double) == 4
    assert all("__muxb" in name for name in double)
    reported = sorted({f["cell"] for f in kit_runs["sky130_fd_sc_hdll"]["findings"] if f["check"] == "site" and f["kind"] == "height"})
    assert reported == double


@pytest.mark.parametrize("library", SKY130)
def test_kit_tap_judged_by_its_own_bands(kit_runs, library):
    tap = TAPS[library]
    wells = [f["message"] for f in kit_runs[library]["findings"] if f["cell"] == tap and f["check"] == "wells"]
    print(f"{tap} wells findings: {wells}")
    assert wells == []


# the cases of the labelled sample, each as the library draws it

def findings_of(run, cell, check):
    return [f"{finding['kind']}: {finding['message']}" for finding in run["findings"] if finding["cell"] == cell and finding["check"] == check]


def test_notch_inside_a_cell_is_not_a_band_edge(kit_runs):
    wells = findings_of(kit_runs["sky130_fd_sc_hd"], "sky130_fd_sc_hd__sdfrtp_2", "wells")
    print(f"sdfrtp_2 wells findings: {wells}")
    assert not [message for message in wells if "psdm" in message]


def test_met1_pin_drawn_on_purpose(kit_runs):
    grid = findings_of(kit_runs["sky130_fd_sc_hd"], "sky130_fd_sc_hd__sdfrtp_2", "grid")
    print(f"sdfrtp_2 grid findings: {grid}")
    assert not [message for message in grid if "RESET_B" in message]


@pytest.mark.parametrize("library", SKY130)
def test_probe_labels_on_met3_and_met5_purposes(kit_runs, library):
    for cell in (f"{library}__probe_p_8", f"{library}__probec_p_8"):
        lef = findings_of(kit_runs[library], cell, "lef")
        print(f"{cell} lef findings: {lef}")
        assert not [message for message in lef if message.startswith("pin-label")]


@pytest.mark.parametrize(
    "library, cells",
    [
        ("sky130_fd_sc_hd", ["lpflow_lsbuf_lh_hl_isowell_tap_1", "lpflow_lsbuf_lh_isowell_tap_4", "lpflow_lsbuf_lh_isowell_4"]),
        ("sky130_fd_sc_hdll", ["muxb8to1_4", "muxb16to1_1"]),
    ],
)
def test_middle_rail_of_two_row_cells(kit_runs, library, cells):
    for name in cells:
        rails = findings_of(kit_runs[library], f"{library}__{name}", "rails")
        print(f"{name} rails findings: {rails}")
        assert rails == []


def test_pin_joined_through_poly(kit_runs):
    lef = findings_of(kit_runs["sky130_fd_sc_hd"], "sky130_fd_sc_hd__a31oi_2", "lef")
    print(f"a31oi_2 lef findings: {lef}")
    assert lef == []


@pytest.mark.parametrize("library", SKY130)
def test_tie_outputs_stop_at_the_poly_resistor(kit_runs, library):
    lef = findings_of(kit_runs[library], f"{library}__conb_1", "lef")
    print(f"conb_1 lef findings: {lef}")
    assert lef == []


def test_pin_with_no_track_crossing(kit_runs):
    grid = findings_of(kit_runs["sky130_fd_sc_hd"], "sky130_fd_sc_hd__o211a_4", "grid")
    print(f"o211a_4 grid findings: {grid}")
    assert any(message.startswith("pin-off-track: pin A1 has no track crossing") for message in grid)


@pytest.mark.parametrize("library", KITS)
def test_committed_sample_is_labelled(kit_runs, library):
    labels = ROOT / "reports" / f"qa-{library}.labels.toml"
    seed, known, _ = read_labels(labels)
    drawn = draw(kit_runs[library]["findings"], seed)
    unlabelled = [line(finding) for finding in drawn if line(finding) not in known]
    print(f"{library}: {len(drawn)} drawn with seed {seed}, {len(unlabelled)} without a label in {labels.name}")
    print("\n".join(unlabelled))
    assert unlabelled == []
