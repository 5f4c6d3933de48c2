"""Grid check: vertices on the manufacturing grid and an access point on every signal pin"""

from . import access
from .findings import Finding
from .lef import SUPPLY_USES, body_pin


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

    # an access point on each signal pin, as the LEF gives it to the router
    for pin in cell.macro.pins.values():
        if pin.use.upper() in SUPPLY_USES or body_pin(template, pin):
            continue
        layers = [layer for layer in template.pin_layers if layer in pin.shapes]
        if not layers:
            drawn = ", ".join(sorted(pin.shapes)) or "no layer"
            yield Finding(
                "grid", cell.name, "pin-layer",
                f"pin {pin.name} has no shape on {' or '.join(template.pin_layers)} (it lies on {drawn})",
            )
            continue
        if not any(access.points(cell, template, template.pin_access[layer], cell.lef_region(pin.shapes[layer])) for layer in layers):
            tried = "; ".join(describe(template.pin_access[layer]) for layer in layers)
            yield Finding("grid", cell.name, "pin-off-track", f"pin {pin.name} has no track crossing that holds its contact ({tried})")


def describe(pin_access):
    columns = ", ".join(f"{layer} X" for layer in pin_access.vertical)
    rows = ", ".join(f"{layer} Y" for layer in pin_access.horizontal)
    return f"{pin_access.layer}: a {pin_access.size:g} um {pin_access.cut} at {columns} by {rows}"
