"""LEF check: the abstract against the layout"""

import klayout.db as kdb
import networkx

from . import outline
from .findings import Finding
from .geometry import describe_box

SUPPLY_USES = ("POWER", "GROUND")


def run(template, cell):
    macro = cell.macro
    dbu = cell.dbu

    # SIZE against the GDS boundary
    shapes = outline.boundary(template, cell)
    size = kdb.Box(0, 0, cell.units(macro.width), cell.units(macro.height))
    if shapes.is_empty():
        yield Finding(
            "lef", cell.name, "no-boundary",
            f"no boundary on {template.boundary} in the GDS; the cell is taken at its LEF SIZE {macro.width:g} by {macro.height:g}",
        )
    elif shapes.bbox() != size or shapes.count() != 1 or not shapes.is_box():
        yield Finding(
            "lef", cell.name, "size",
            f"LEF SIZE {macro.width:g} by {macro.height:g} at the origin, GDS boundary {describe_box(shapes.bbox(), dbu)}",
        )

    # SITE
    if macro.site is None:
        yield Finding("lef", cell.name, "site", f"macro has no SITE; checked against {template.row_site}")
    elif macro.site not in template.sites:
        yield Finding("lef", cell.name, "site", f"SITE {macro.site} is not a site of the template; checked against {template.row_site}")

    # each pin against the GDS shapes connected to its labels
    nets = Connectivity(template, cell)
    labels = cell.labels(template.label_layers)
    for pin in macro.pins.values():
        yield from compare_pin(template, cell, nets, pin, [label for label in labels if label.text == pin.name])
    for label in labels:
        if label.text not in macro.pins and label.layer in template.routing:
            yield Finding(
                "lef", cell.name, "label",
                f"GDS label {label.text} on {label.layer} at ({label.x * dbu:g}, {label.y * dbu:g}) names no LEF pin",
            )

    # body pins that the LEF gives as signal pins
    for pin in macro.pins.values():
        if body_pin(template, pin) and pin.use.upper() not in SUPPLY_USES:
            layers = ", ".join(sorted(pin.shapes))
            yield Finding("lef", cell.name, "pin-use", f"pin {pin.name} lies only on {layers} but its USE is {pin.use}")

    # body pins inside the wells the GDS draws
    for pin in macro.pins.values():
        for layer in template.drawn_wells:
            if layer not in pin.shapes:
                continue
            outside = cell.lef_region(pin.shapes[layer]) - cell.region(template.layer(layer))
            if not outside.is_empty():
                yield Finding(
                    "lef", cell.name, "pin-well",
                    f"pin {pin.name} on {layer} reaches {outside.area() * dbu * dbu:.4f} um2 outside the drawn {layer}, "
                    f"within {describe_box(outside.bbox(), dbu)}",
                )

    # OBS over every shape of the routing layers that no pin holds, device bodies left out
    for layer in template.routing:
        drawn = cell.region(template.layer(layer))
        for marker in template.bodies.get(layer, []):
            drawn = drawn - cell.region(template.layer(marker))
        if drawn.is_empty():
            continue
        abstract = kdb.Region()
        for pin in macro.pins.values():
            abstract += cell.lef_region(pin.shapes.get(layer, []))
        abstract += cell.lef_region(macro.obstructions.get(layer, []))
        bare = drawn - abstract
        if not bare.is_empty():
            yield Finding(
                "lef", cell.name, "obs",
                f"{layer}: {bare.area() * dbu * dbu:.4f} um2 of drawn shapes under no pin or OBS, "
                f"within {describe_box(bare.bbox(), dbu)}",
            )


def body_pin(template, pin):
    """Tell whether PIN lies only on the well layers, as a body pin does"""
    return bool(pin.shapes) and all(layer in template.well_layers for layer in pin.shapes)


class Connectivity:
    """Nets of the routing and conducting layers, joined through the cut layers

    A device body cuts its conductor in two: a gate the diffusion under it, so
    that a transistor's source and drain stay apart, and a resistor or short
    marker its poly or metal. No net is followed through a well.
    """

    def __init__(self, template, cell):
        self.graph = networkx.Graph()
        self.polygons = {}
        for layer in dict.fromkeys([*template.routing, *template.conductors]):
            merged = cell.region(template.layer(layer))

            # Cut into a copy, because the cell's own region is shared with the other checks
            for marker in template.bodies.get(layer, []):
                merged = merged - cell.region(template.layer(marker))
            self.polygons[layer] = list(merged.each())
            self.graph.add_nodes_from((layer, index) for index in range(len(self.polygons[layer])))

        for cut, layers in template.cuts.items():
            cuts = cell.region(template.layer(cut))
            for shape in cuts.each():
                touched = [
                    (layer, index)
                    for layer in layers
                    for index, polygon in enumerate(self.polygons.get(layer, []))
                    if polygon.bbox().overlaps(shape.bbox()) and not (kdb.Region(polygon) & kdb.Region(shape)).is_empty()
                ]
                for node in touched[1:]:
                    self.graph.add_edge(touched[0], node)

    def at(self, layer, x, y):
        """Return the node of LAYER whose polygon holds the point, or None"""
        point = kdb.Point(x, y)
        for index, polygon in enumerate(self.polygons.get(layer, [])):
            if polygon.bbox().contains(point) and polygon.inside(point):
                return (layer, index)
        return None

    def shapes(self, seeds):
        """Return the region of each layer that the SEEDS connect to"""
        nodes = set()
        for seed in seeds:
            nodes |= networkx.node_connected_component(self.graph, seed)
        regions = {}
        for layer, index in nodes:
            regions.setdefault(layer, kdb.Region()).insert(self.polygons[layer][index])
        return regions


def compare_pin(template, cell, nets, pin, labels):
    dbu = cell.dbu
    routed = [layer for layer in pin.shapes if layer in template.routing]
    if not labels:
        yield Finding("lef", cell.name, "pin-label", f"pin {pin.name} has no label in the GDS")
        return

    seeds = []
    for label in labels:
        if label.layer not in template.routing:
            continue
        node = nets.at(label.layer, label.x, label.y)
        if node is None:
            yield Finding(
                "lef", cell.name, "pin-label",
                f"label {pin.name} on {label.layer} at ({label.x * dbu:g}, {label.y * dbu:g}) lies on no {label.layer} shape",
            )
        else:
            seeds.append(node)
    if not routed:
        return
    if not seeds:
        yield Finding("lef", cell.name, "pin-label", f"pin {pin.name} has no label on a routing layer in the GDS")
        return

    drawn = nets.shapes(seeds)
    for layer in routed:
        lef = cell.lef_region(pin.shapes[layer])
        gds = drawn.get(layer, kdb.Region()).merged()
        only_lef, only_gds = lef - gds, gds - lef
        if only_lef.is_empty() and only_gds.is_empty():
            continue
        where = (only_lef + only_gds).bbox()
        yield Finding(
            "lef", cell.name, "pin-shape",
            f"pin {pin.name} on {layer} differs from the GDS shapes of its net: {only_lef.area() * dbu * dbu:.4f} um2 "
            f"in LEF only, {only_gds.area() * dbu * dbu:.4f} um2 in GDS only, within {describe_box(where, dbu)}",
        )
