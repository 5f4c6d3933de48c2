"""Site check: whole sites wide and the site's height"""

from . import outline
from .findings import Finding


def whole(value, unit):
    count = value / unit
    return abs(count - round(count)) * unit < 1e-6


def run(template, cell):
    site = outline.site(template, cell)
    macro = cell.macro

    # LEF SIZE, where the placer puts the cell
    if not whole(macro.width, site.width):
        yield Finding(
            "site", cell.name, "width",
            f"LEF SIZE width {macro.width:g} is {macro.width / site.width:.3f} sites of {site.name} ({site.width:g})",
        )
    if abs(macro.height - site.height) > 1e-6:
        yield Finding("site", cell.name, "height", f"LEF SIZE height {macro.height:g}, site {site.name} is {site.height:g}")

    # GDS boundary, where one is drawn
    shapes = outline.boundary(template, cell)
    if shapes.is_empty():
        return
    bounds = shapes.bbox()
    width, height = bounds.width() * cell.dbu, bounds.height() * cell.dbu
    if not whole(width, site.width):
        yield Finding(
            "site", cell.name, "width",
            f"GDS boundary width {width:g} is {width / site.width:.3f} sites of {site.name} ({site.width:g})",
        )
    if abs(height - site.height) > 1e-6:
        yield Finding("site", cell.name, "height", f"GDS boundary height {height:g}, site {site.name} is {site.height:g}")
