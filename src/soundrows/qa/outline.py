"""Cell outline and site"""


def boundary(template, cell):
    """Return the GDS boundary region of CELL, which may be empty"""
    return cell.region(template.layer(template.boundary))


def width(template, cell):
    """Return the cell width in database units: the GDS boundary's, else the LEF SIZE"""
    shapes = boundary(template, cell)
    if not shapes.is_empty():
        return shapes.bbox().width()
    return cell.units(cell.macro.width)


def site(template, cell):
    """Return the template site that CELL is checked against"""
    return template.sites.get(cell.macro.site, template.sites[template.row_site])



def row_site(template, cell):
    """Return the template site whose rails and bands CELL follows, chosen by its LEF height, or None"""
    return template.site_of(cell.macro.height, cell.macro.site)
