import klayout.db as db

from .layers import layer

CHECKS = {
    "Activ": ("Act.a", "Act.b", None),
    "GatPoly": ("Gat.a", "Gat.b", "Gat.e"),
    "Cont": (None, "Cnt.b", None),
    "Metal1": ("M1.a", "M1.b", "M1.d"),
    "Via1": (None, "V1.b", None),
    "Metal2": ("M2.a", "M2.b", "M2.d"),
}


def violations(cell, dims):
    """Width, space and area faults of the drawn cell, found before the kit's deck sees it."""
    found = []
    for name, (width, space, area) in CHECKS.items():
        region = db.Region(cell.top.begin_shapes_rec(layer(cell.layout, name))).merged()
        if width and not (faults := region.width_check(dims(width))).is_empty():
            found.append(f"{width} at {faults[0].bbox().center()}")
        if space and not (faults := region.space_check(dims(space))).is_empty():
            found.append(f"{space} at {faults[0].bbox().center()}")
        if area:
            dims.rules.area_um2(area)
            least = dims(area)
            small = [polygon for polygon in region.each() if polygon.area() < least]
            if small:
                found.append(f"{area} at {small[0].bbox().center()}")
    return found
