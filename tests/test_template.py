"""sr16 row template agreement"""

from pathlib import Path

import pytest

from soundrows.template import (
    agree,
    off_grid,
    read_site_lef,
    read_tcl_variables,
    read_template,
    read_tracks,
)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "template"
TAP = "sr16_tap_1"


@pytest.fixture(scope="module")
def template():
    return read_template(ROOT / "templates" / "sr16.toml")


@pytest.fixture(scope="module")
def site_lef():
    return read_site_lef(ROOT / "tech" / "sr16_site.lef")


@pytest.fixture(scope="module")
def tracks():
    return read_tracks(ROOT / "tech" / "sr16.tracks")


@pytest.fixture(scope="module")
def tcl():
    return read_tcl_variables(ROOT / "layout" / "template.tcl")


def check(what, *sources):
    print(agree(what, *sources))


# row and site

def test_row_height(template, site_lef, tcl):
    site = template.get("row.site")
    check(
        "row height",
        (template, f"sites.{site}.height"),
        (site_lef, f"{site}.height"),
        (tcl, "height"),
    )


def test_row_holds_whole_met1_tracks(template):
    offset, pitch = template.numbers("tracks.met1.Y", 2)
    count = template.number("row.tracks")
    check("row height", (template, "sites.sr16_site.height"), (f"{count:g} met1 Y tracks", count * pitch))

    # Check the first track is half a pitch up, so an FS row keeps its tracks on the same lines
    check("first met1 Y track", ("met1 Y offset", offset), ("half a met1 Y pitch", pitch / 2))


def test_site(template, site_lef, tcl):
    site = template.get("row.site")
    check("site width", (template, f"sites.{site}.width"), (site_lef, f"{site}.width"), (tcl, "site"))


# rails

def test_rails(template, tcl):
    check("rail width", (template, "rails.width"), (tcl, "rail_width"))
    check("li1 under-rail width", (template, "rails.under.width"), (tcl, "li_rail_width"))
    check("mcon size", (template, "cuts.mcon.size"), (tcl, "mcon_size"))
    check("VGND rail centre", (template, "rails.centre.VGND"), ("cell bottom", 0.0))
    check("VPWR rail centre", (template, "rails.centre.VPWR"), (template, "sites.sr16_site.height"), (tcl, "height"))

    site = tcl.number("site")
    check(
        "rail mcon offset and pitch",
        (template, "tracks.li1.X"),
        ("template.tcl site centre and site", (site / 2, site)),
    )


# tracks

def test_tracks_file(template, tracks):
    # The template states only the track sets that its checks read
    ours = {(layer, d) for layer, pair in template.get("tracks").items() for d in pair}
    theirs = {(layer, d) for layer, pair in tracks.data.items() for d in pair}
    print(f"track sets: {len(ours)} in {template.path.name}, {len(theirs)} in {tracks.path.name}")
    assert ours and ours <= theirs

    for layer, direction in sorted(ours):
        check(f"{layer} {direction} tracks", (template, f"tracks.{layer}.{direction}"), (tracks, f"{layer}.{direction}"))


def test_cell_tracks(template, tcl):
    site = tcl.number("site")
    pitch = template.numbers("tracks.met1.Y", 2)[1]
    for pin_layer in template.get("pins.layers"):
        access = template.get(f"pins.access.{pin_layer}")
        for layer in access["vertical_tracks"]:
            check(f"vertical {layer} tracks", (template, f"tracks.{layer}.X"), ("site centres", (site / 2, site)))
        for layer in access["horizontal_tracks"]:
            check(f"horizontal {layer} tracks", (template, f"tracks.{layer}.Y"), ("met1 Y", (pitch / 2, pitch)))


# wells and implants

def test_nwell(template, tcl):
    check("nwell bottom", (template, "well.bottom"), (tcl, "nwell_bottom"))
    check("nwell overhang", (template, "well.overhang"), (tcl, "nwell_overhang"))
    check(
        "nwell top",
        (template, "well.top"),
        ("template.tcl height + nwell_overhang", tcl.number("height") + tcl.number("nwell_overhang")),
    )

    narrowest = tcl.number("site") + 2 * tcl.number("nwell_overhang")
    minimum = template.number("well.min_width")
    print(f"one-site nwell width {narrowest:g}, minimum {minimum:g}")
    assert narrowest >= minimum - 1e-6


def test_implants(template, tcl):
    height = tcl.number("height")
    overhang = tcl.number("implant_overhang")
    check("nsdm band", (template, "implants.nsdm"), ("template.tcl", (-overhang, tcl.number("nsdm_top"))))
    check("psdm band", (template, "implants.psdm"), ("template.tcl", (tcl.number("psdm_bottom"), height + overhang)))

    # Meet at the nwell edge, so no gap or overlap opens between the bands
    nsdm_top = template.numbers("implants.nsdm", 2)[1]
    psdm_bottom = template.numbers("implants.psdm", 2)[0]
    check("implant split", ("nsdm top", nsdm_top), ("psdm bottom", psdm_bottom), (template, "well.bottom"))


def test_tap_bands(template, tcl):
    height = tcl.number("height")
    overhang = tcl.number("implant_overhang")
    cell = f"tap_cells.{TAP}"
    check(f"{TAP} nsdm", (template, f"{cell}.nsdm"), ("template.tcl", (-overhang, overhang, *tcl.numbers("tap_nsdm", 2))))
    check(f"{TAP} psdm", (template, f"{cell}.psdm"), ("template.tcl", (*tcl.numbers("tap_psdm", 2), height - overhang, height + overhang)))
    check(f"{TAP} p-tap y", (template, f"{cell}.ptap.y"), (tcl, "tap_ptap"))
    check(f"{TAP} n-tap y", (template, f"{cell}.ntap.y"), (tcl, "tap_ntap"))

    # Cover each tap with the implant of its own well
    nwell_bottom = template.number("well.bottom")
    ptap = template.numbers(f"{cell}.ptap.y", 2)
    ntap = template.numbers(f"{cell}.ntap.y", 2)
    psdm = template.numbers(f"{cell}.psdm", 4)[:2]
    nsdm = template.numbers(f"{cell}.nsdm", 4)[2:]
    print(f"p-tap {ptap} in psdm {psdm} below nwell {nwell_bottom:g}, n-tap {ntap} in nsdm {nsdm} inside nwell")
    assert psdm[0] <= ptap[0] and ptap[1] <= psdm[1] and ptap[1] <= nwell_bottom
    assert nsdm[0] <= ntap[0] and ntap[1] <= nsdm[1] and nwell_bottom <= ntap[0]


# template file

def test_on_grid(template):
    grid = template.number("grid")
    found = off_grid(template, grid)
    print(f"numbers off the {grid:g} grid: {found or 'none'}")
    assert not found


def test_named_layers_exist(template):
    layers = template.get("layers")
    names = [
        template.get("roles.boundary"),
        template.get("roles.well"),
        template.get("roles.tap"),
        *template.get("roles.implants"),
        template.get("rails.layer"),
        template.get("rails.under.layer"),
        *template.get("pins.layers"),
        *[template.get(f"pins.access.{layer}.cut") for layer in template.get("pins.layers")],
        *template.get("label_layers"),
    ]
    print(f"named layers: {' '.join(sorted(set(names)))}")
    assert all(name in layers for name in names)

    # Give labels the drawn layer number with their own purpose
    for name, pair in template.get("label_layers").items():
        assert pair[0] == layers[name][0]


# bad inputs

def test_garbled_tracks_line():
    with pytest.raises(ValueError, match=r"garbled\.tracks:2: cannot parse") as caught:
        read_tracks(CASES / "garbled.tracks")
    print(f"refused: {caught.value}")


def test_site_without_size():
    with pytest.raises(ValueError, match="no SIZE") as caught:
        read_site_lef(CASES / "no_size.lef")
    print(f"refused: {caught.value}")


def test_template_tcl_without_nwell():
    tcl = read_tcl_variables(CASES / "no_nwell.tcl")
    with pytest.raises(ValueError, match=r"no_nwell\.tcl: no nwell_bottom") as caught:
        tcl.number("nwell_bottom")
    print(f"refused: {caught.value}")


def test_one_grid_step_off(template):
    tall = read_site_lef(CASES / "tall_site.lef")
    with pytest.raises(ValueError, match="5.44 but tall_site.lef sr16_site.height gives 5.445") as caught:
        agree("row height", (template, "sites.sr16_site.height"), (tall, "sr16_site.height"))
    print(f"refused: {caught.value}")


def test_missing_file_and_key(template):
    with pytest.raises(ValueError, match="no such file") as caught:
        read_template(CASES / "absent.toml")
    print(f"refused: {caught.value}")

    with pytest.raises(ValueError, match="sr16.toml: no row.width") as caught:
        template.number("row.width")
    print(f"refused: {caught.value}")
