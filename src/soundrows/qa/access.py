"""Access points: track crossings at which a contact fits wholly inside a pin"""

import klayout.db as kdb

from .geometry import tracks_across


def crossings(cell, template, access, region):
    """Return the (x, y) crossings in database units of ACCESS's tracks over REGION's bounding box

    A crossing is a vertical track of any of the access's vertical layers at a
    horizontal track of any of its horizontal layers, each position once.
    """
    bounds = region.bbox()
    columns = sorted({
        x
        for layer in access.vertical
        for x in tracks_across(*units(cell, template.tracks[layer]["X"]), bounds.left, bounds.right)
    })
    rows = sorted({
        y
        for layer in access.horizontal
        for y in tracks_across(*units(cell, template.tracks[layer]["Y"]), bounds.bottom, bounds.top)
    })
    return [(x, y) for y in rows for x in columns]


def units(cell, pair):
    offset, pitch = pair
    return cell.units(offset), cell.units(pitch)


def contact(cell, access, x, y):
    """Return the contact square of ACCESS centred on (x, y), in database units"""
    size = cell.units(access.size)
    half = size // 2
    return kdb.Box(x - half, y - half, x - half + size, y - half + size)


def points(cell, template, access, region):
    """Return the crossings of REGION at which the access's contact lies wholly inside REGION"""
    if region.is_empty():
        return []
    merged = region.merged()
    found = []
    for x, y in crossings(cell, template, access, merged):
        square = kdb.Region(contact(cell, access, x, y))
        if (square - merged).is_empty():
            found.append((x, y))
    return found
