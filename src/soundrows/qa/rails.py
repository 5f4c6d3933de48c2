"""Rails check: each supply rail present, wide enough, centred and across the whole cell"""

import klayout.db as kdb

from . import outline
from .findings import Finding
from .geometry import covered, span_at


def run(template, cell):
    site = outline.row_site(template, cell)
    width = outline.width(template, cell)
    reach = cell.units(template.sites[template.row_site].height) // 2

    for supply, positions in site.rails.items():
        for position in positions:
            centre = cell.units(position)
            for index, (layer, stated) in enumerate(template.rail_layers):
                if index and not site.under_rail(supply, position):
                    continue
                yield from rail(cell, template.layer(layer), layer, supply, centre, width, cell.units(stated), reach)


def rail(cell, number, layer, supply, centre, width, stated, reach):
    region = cell.region(number)
    name = f"{supply} {layer} rail at y = {centre * cell.dbu:g}"
    dbu = cell.dbu

    # Take the band that runs across the whole cell through the centre line
    span = span_at(region, kdb.Box(0, centre - reach, width, centre + reach), "y", centre)
    if span is None:
        line = kdb.Box(0, centre - 1, width, centre + 1)
        pieces = covered(region, line, "x")
        if not (region & kdb.Region(line)).is_empty():
            reached = ", ".join(f"{low * dbu:g} to {high * dbu:g}" for low, high in pieces) or "only in part"
            yield Finding("rails", cell.name, "short", f"{name} does not run across the cell width {width * dbu:g} (covers x {reached})")
        else:
            yield Finding("rails", cell.name, "missing", f"{name} is missing")
        return

    low, high = span
    if high - low < stated:
        yield Finding(
            "rails", cell.name, "narrow",
            f"{name} is {(high - low) * dbu:g} wide across the cell ({low * dbu:g} to {high * dbu:g}), stated {stated * dbu:g}",
        )
    elif low + high != 2 * centre:
        yield Finding(
            "rails", cell.name, "off-centre",
            f"{name} runs from {low * dbu:g} to {high * dbu:g}, centred {(low + high) * dbu / 2 - centre * dbu:+g} off its edge",
        )
