"""Geometry helpers on klayout regions, in database units"""

import klayout.db as kdb


def box_region(x1, y1, x2, y2):
    return kdb.Region(kdb.Box(x1, y1, x2, y2))


def merge_intervals(intervals):
    merged = []
    for low, high in sorted(intervals):
        if merged and low <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], high)
        else:
            merged.append([low, high])
    return merged


def covered(region, box, axis):
    """Return the intervals along AXIS over which REGION covers the whole width of BOX

    The width is the other axis. A point of the axis is covered when the line
    across BOX there lies inside REGION, so the intervals come from the gaps
    between the projections of what REGION leaves uncovered.
    """
    low, high = (box.bottom, box.top) if axis == "y" else (box.left, box.right)
    missing = kdb.Region(box) - region
    gaps = []
    for polygon in missing.each():
        bounds = polygon.bbox()
        gaps.append((bounds.bottom, bounds.top) if axis == "y" else (bounds.left, bounds.right))

    intervals = []
    start = low
    for gap_low, gap_high in merge_intervals(gaps):
        if gap_low > start:
            intervals.append((start, gap_low))
        start = max(start, gap_high)
    if high > start:
        intervals.append((start, high))
    return intervals


def span_at(region, box, axis, point):
    """Return the covered interval of BOX along AXIS that holds POINT, or None"""
    for low, high in covered(region, box, axis):
        if low <= point <= high:
            return low, high
    return None


def tracks_across(offset, pitch, low, high):
    """Return the track positions offset + k pitch that lie in [low, high]"""
    first = -(-(low - offset) // pitch)
    positions = []
    position = offset + first * pitch
    while position <= high:
        positions.append(position)
        position += pitch
    return positions


def track_through(region, position, axis, size):
    """Tell whether a square of SIZE centred on the track at POSITION fits inside REGION

    AXIS is the axis the track runs along: "y" for a vertical track at
    x = POSITION, "x" for a horizontal one at y = POSITION.
    """
    if region.is_empty():
        return False
    half = size // 2
    bounds = region.bbox()
    if axis == "y":
        box = kdb.Box(position - half, bounds.bottom, position + size - half, bounds.top)
    else:
        box = kdb.Box(bounds.left, position - half, bounds.right, position + size - half)
    return any(high - low >= size for low, high in covered(region, box, axis))


def area(region, dbu):
    return region.area() * dbu * dbu


def describe_box(box, dbu):
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) to ({box.right * dbu:.3f}, {box.top * dbu:.3f})"
