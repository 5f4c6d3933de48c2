"""Grid check: vertices on the manufacturing grid and a track through every signal pin"""

from .findings import Finding
from .geometry import track_through, tracks_across

SUPPLY_USES = ("POWER", "GROUND")


def off_grid(value, grid):
    steps = value / grid
    return abs(steps - round(steps)) > 1e-6


def lef_points(macro):
    """Yield (what, x, y) for every LEF vertex of MACRO, its SIZE included"""
    yield "SIZE", macro.width, macro.height
    for pin in macro.pins.values():
        for layer, items in pin.shapes.items():
            for points in items:
                for x, y in points:
                    yield f"pin {pin.name} on {layer}", x, y
    for layer, items in macro.obstructions.items():
        for points in items:
            for x, y in points:
                yield f"OBS on {layer}", x, y


def run(template, cell):
    grid = template.grid
    step = cell.units(grid)

    # GDS vertices, on every layer of the flattened cell
    for index in cell.layout.layer_indexes():
        info = cell.layout.get_info(index)
        region = cell.region((info.layer, info.datatype))
        if region.is_empty():
            continue
        markers = region.grid_check(step, step)
        if not markers.is_empty():
            first = next(iter(markers.each())).first
            yield Finding(
                "grid", cell.name, "gds-off-grid",
                f"{markers.size()} vertices of {info.layer}/{info.datatype} off the {grid:g} grid, "
                f"one at ({first.p1.x * cell.dbu:.4f}, {first.p1.y * cell.dbu:.4f})",
            )

    # LEF vertices, reported once per shape owner
    reported = set()
    for what, x, y in lef_points(cell.macro):
        if (off_grid(x, grid) or off_grid(y, grid)) and what not in reported:
            reported.add(what)
            yield Finding("grid", cell.name, "lef-off-grid", f"LEF {what} has a vertex off the {grid:g} grid at ({x:g}, {y:g})")

    # tracks through each signal pin, as the LEF gives it to the router
    size = cell.units(template.access_size)
    for pin in cell.macro.pins.values():
        if pin.use.upper() in SUPPLY_USES:
            continue
        shapes = [cell.lef_region(pin.shapes[layer]) for layer in template.pin_layers if layer in pin.shapes]
        if not shapes:
            yield Finding("grid", cell.name, "pin-layer", f"pin {pin.name} has no shape on {', '.join(template.pin_layers)}")
            continue
        for direction, layers, axis in (("vertical", template.vertical_tracks, "y"), ("horizontal", template.horizontal_tracks, "x")):
            if not any(through(template, cell, region, layer, axis, size) for region in shapes for layer in layers):
                names = ", ".join(f"{layer} {'X' if axis == 'y' else 'Y'}" for layer in layers)
                yield Finding(
                    "grid", cell.name, "pin-off-track",
                    f"pin {pin.name} has no {direction} track ({names}) through it with room for "
                    f"a {template.access_size:g} um cut",
                )


def through(template, cell, region, layer, axis, size):
    offset, pitch = template.tracks[layer]["X" if axis == "y" else "Y"]
    bounds = region.bbox()
    low, high = (bounds.left, bounds.right) if axis == "y" else (bounds.bottom, bounds.top)
    positions = tracks_across(cell.units(offset), cell.units(pitch), low, high)
    return any(track_through(region, position, axis, size) for position in positions)
