"""Wells check: well and implant bands where cells meet, and the tap cell's own bands"""

import klayout.db as kdb

from . import outline
from .errors import InputError
from .findings import Finding
from .geometry import box_region, covered, describe_box, merge_intervals


def run(template, cell):
    site = outline.row_site(template, cell)
    if site is None or site.well is None or site.implants is None:
        raise InputError(f"{cell.name}: {template.path} states no well and implant bands for a cell {cell.macro.height:g} high")
    width = outline.width(template, cell)
    if width <= 0:
        raise InputError(f"{cell.name}: no width to lay the wells windows in")
    overhang = cell.units(template.well_overhang)
    window = cell.units(template.window)
    tap = template.tap_cells.get(cell.name)
    implants = tap.implants if tap else site.implants

    yield from bands(cell, template, template.well, site.well, windows(width, window, overhang))
    for layer, stated in implants.items():
        yield from bands(cell, template, layer, stated, windows(width, window, 0))
    if tap:
        yield from taps(cell, template, tap)


def windows(width, window, overhang):
    """Return the left and right windows as x pairs, OVERHANG past the cell edges

    A cell no wider than one window is judged over its whole width from
    either side, so both windows are then the same.
    """
    if width <= window:
        return {"left": (-overhang, width + overhang), "right": (-overhang, width + overhang)}
    return {"left": (-overhang, window), "right": (width - window, width + overhang)}


def sides(names):
    """Name the windows in NAMES for a message"""
    return f"{names[0]} window" if len(names) == 1 else "left and right windows"


def extent(names, windows, dbu):
    """Name the windows in NAMES with their x ranges"""
    ranges = []
    for name in names:
        text = f"{windows[name][0] * dbu:g} to {windows[name][1] * dbu:g}"
        if text not in ranges:
            ranges.append(text)
    return f"{sides(names)}, x = {' and '.join(ranges)}"


def grouped(values):
    """Group the windows of a dict of window to value by equal values"""
    groups = {}
    for side, value in values.items():
        groups.setdefault(value, []).append(side)
    return groups.items()


def bands(cell, template, layer, stated, windows):
    """Judge each of the STATED y pairs in um of LAYER in both WINDOWS"""
    region = cell.region(template.layer(layer))
    dbu = cell.dbu
    bounds = cell.cell.bbox()
    stated_units = [(cell.units(low), cell.units(high)) for low, high in stated]
    bottom = min(bounds.bottom, *(y1 for y1, _ in stated_units)) - 1
    top = max(bounds.top, *(y2 for _, y2 in stated_units)) + 1
    start, end = windows["left"][0], windows["right"][1]

    # Find where each band covers the whole width of each window, and its outer edges there
    spans, ends = {}, {}
    for y1, y2 in stated_units:
        for side, (x1, x2) in windows.items():
            found = spans_over(region, kdb.Box(x1, bottom, x2, top), y1, y2)
            spans[y1, y2, side] = found
            if found:
                ends[y1, y2, side] = (found[0][0], found[-1][1])

    for (low, high), (y1, y2) in zip(stated, stated_units):
        name = f"{layer} band {low:g} to {high:g}"

        # Heights of the band where it does not cross a window
        gaps = {}
        for side in windows:
            found = spans[y1, y2, side]
            if not found:
                gaps[side] = ((y1, y2),)
            elif len(found) > 1:
                gaps[side] = tuple((a[1], b[0]) for a, b in zip(found, found[1:]))
        for heights, where in grouped(gaps):
            middle = (heights[0][0] + heights[0][1]) // 2
            pieces = covered(region, kdb.Box(start, middle - 1, end, middle + 1), "x")
            reached = ", ".join(f"{a * dbu:g} to {b * dbu:g}" for a, b in pieces) or "nowhere"
            over = ", ".join(f"{a * dbu:g} to {b * dbu:g}" for a, b in heights)
            yield Finding(
                "wells", cell.name, "short",
                f"{name} does not cover the {extent(where, windows, dbu)}, over y = {over} "
                f"(at y = {middle * dbu:g} it covers {reached})",
            )

        # Edges away from the stated y, one finding for the same edge in both windows
        for index, (edge, wanted) in enumerate((("lower", y1), ("upper", y2))):
            edges = {}
            for side in windows:
                outer = ends.get((y1, y2, side))
                if outer and outer[index] != wanted:
                    edges[side] = outer[index]
            for found, where in grouped(edges):
                yield Finding(
                    "wells", cell.name, "edge",
                    f"{name}: {edge} edge at {found * dbu:g} in the {sides(where)}, stated {wanted * dbu:g}",
                )

        yield from split(cell, region, name, windows, y1, y2)

    # Layer outside the bands, leaving out a moved edge already reported
    extras = {}
    for side, (x1, x2) in windows.items():
        expected = kdb.Region()
        for y1, y2 in stated_units:
            expected.insert(kdb.Box(x1, y1, x2, y2))
            if (y1, y2, side) in ends:
                lower, upper = ends[y1, y2, side]
                expected.insert(kdb.Box(x1, lower, x2, upper))
        extras[side] = (region & box_region(x1, bottom, x2, top)) - expected
    if not extras["left"].is_empty() and (extras["left"] ^ extras["right"]).is_empty():
        groups = [(["left", "right"], extras["left"])]
    else:
        groups = [([side], extra) for side, extra in extras.items() if not extra.is_empty()]
    for where, extra in groups:
        yield Finding(
            "wells", cell.name, "outside",
            f"{layer} outside its stated bands in the {sides(where)}, "
            f"{extra.area() * dbu * dbu:.4f} um2 within {describe_box(extra.bbox(), dbu)}",
        )


def spans_over(region, box, y1, y2):
    """Return the y intervals over which REGION covers the whole width of BOX and that overlap y1 to y2"""
    return [(low, high) for low, high in covered(region, box, "y") if min(high, y2) > max(low, y1)]


def holder(pieces, box):
    """Return the index of the piece that covers most of BOX, or None"""
    best, most = None, 0
    probe = kdb.Region(box)
    for index, piece in enumerate(pieces):
        if not piece.bbox().overlaps(box):
            continue
        shared = (kdb.Region(piece) & probe).area()
        if shared > most:
            best, most = index, shared
    return best


def split(cell, region, name, windows, y1, y2):
    """Report a band whose pieces in the left and right windows are not one polygon"""
    pieces = list(region.each())
    left = holder(pieces, kdb.Box(windows["left"][0], y1, windows["left"][1], y2))
    right = holder(pieces, kdb.Box(windows["right"][0], y1, windows["right"][1], y2))
    if left is None or right is None or left == right:
        return

    # Name the x ranges between the two pieces where the band holds none of the layer
    dbu = cell.dbu
    low, high = pieces[left].bbox().right, pieces[right].bbox().left
    gaps = []
    if low < high:
        band = region & box_region(low, y1, high, y2)
        start = low
        for a, b in merge_intervals((piece.bbox().left, piece.bbox().right) for piece in band.each()):
            if a > start:
                gaps.append((start, a))
            start = max(start, b)
        if high > start:
            gaps.append((start, high))
    if gaps:
        text = "gap at x = " + ", ".join(f"{a * dbu:g} to {b * dbu:g}" for a, b in gaps)
    elif low < high:
        text = f"pieces apart between x = {low * dbu:g} and {high * dbu:g}"
    else:
        text = f"pieces interleave between x = {high * dbu:g} and {low * dbu:g}"
    yield Finding(
        "wells", cell.name, "split",
        f"{name} is not one piece from the left window to the right ({text})",
    )


def taps(cell, template, tap):
    """Compare the tap diffusions with the stated tap boxes"""
    region = cell.region(template.layer(template.tap))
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
