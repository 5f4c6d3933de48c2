"""Wells check: nwell and implant bands at their stated y across the cell, and the tap cell's own bands"""

import klayout.db as kdb

from . import outline
from .findings import Finding
from .geometry import box_region, covered, describe_box, span_at


def run(template, cell):
    site = outline.row_site(template, cell)
    width = outline.width(template, cell)
    overhang = cell.units(template.nwell_overhang)
    tap = template.tap_cells.get(cell.name)
    implants = tap.implants if tap else site.implants

    yield from bands(cell, template, "nwell", site.nwell, -overhang, width + overhang, width)
    for layer, stated in implants.items():
        yield from bands(cell, template, layer, stated, 0, width, width)
    if tap:
        yield from taps(cell, template, tap)


def bands(cell, template, layer, stated, left, right, width):
    """Compare the full-width bands of LAYER with the STATED y pairs in um"""
    region = cell.region(template.layer(layer))
    dbu = cell.dbu
    bounds = cell.cell.bbox()
    low_limit = min(bounds.bottom, cell.units(stated[0][0])) - 1
    high_limit = max(bounds.top, cell.units(stated[-1][1])) + 1

    expected = kdb.Region()
    for low, high in stated:
        y1, y2 = cell.units(low), cell.units(high)
        expected.insert(kdb.Box(left, y1, right, y2))
        middle = (y1 + y2) // 2
        span = span_at(region, kdb.Box(left, low_limit, right, high_limit), "y", middle)
        name = f"{layer} band {low:g} to {high:g}"
        if span is None:
            line = kdb.Box(left, middle - 1, right, middle + 1)
            pieces = covered(region, line, "x")
            reached = ", ".join(f"{a * dbu:g} to {b * dbu:g}" for a, b in pieces) or "nowhere"
            yield Finding(
                "wells", cell.name, "short",
                f"{name} does not run from x = {left * dbu:g} to {right * dbu:g} (at y = {middle * dbu:g} it covers {reached})",
            )
            continue
        for edge, found, wanted in (("lower", span[0], y1), ("upper", span[1], y2)):
            if found != wanted:
                yield Finding(
                    "wells", cell.name, "edge",
                    f"{name}: {edge} edge at {found * dbu:g} across the cell, stated {wanted * dbu:g}",
                )

    # Nothing of the layer lies inside the cell outside its bands
    extra = (region & box_region(0, low_limit, width, high_limit)) - expected
    if not extra.is_empty():
        yield Finding(
            "wells", cell.name, "outside",
            f"{layer} outside its stated bands, {extra.area() * dbu * dbu:.4f} um2 within {describe_box(extra.bbox(), dbu)}",
        )


def taps(cell, template, tap):
    """Compare the tap diffusions with the stated tap boxes"""
    region = cell.region(template.layer("tap"))
    stated = kdb.Region()
    for _, (x1, y1, x2, y2) in tap.taps:
        stated.insert(kdb.Box(cell.units(x1), cell.units(y1), cell.units(x2), cell.units(y2)))
    difference = region ^ stated
    if not difference.is_empty():
        yield Finding(
            "wells", cell.name, "tap",
            f"tap diffusion differs from the stated p-tap and n-tap by {difference.area() * cell.dbu ** 2:.4f} um2 "
            f"within {describe_box(difference.bbox(), cell.dbu)}",
        )
