from dataclasses import dataclass

import klayout.db as db

from .layers import box, layer

LIBRARY = "KuDice"
_dims = {}


@dataclass
class Terminal:
    region: int
    x: int
    stub: db.Box


def half(dims, label, expression):
    return dims(label, f"({expression}) / 2")


def contact_rows(dims, width):
    """Bottom y of each contact in a column across a diffusion of this width."""
    size, pitch = dims("Cnt.a"), dims("contact_pitch", "Cnt.a + Cnt.b")
    count = (width - 2 * dims("Cnt.c") + dims("Cnt.b")) // pitch
    if count < 1:
        raise ValueError(f"a diffusion {width} nm wide holds no contact")
    span = count * size + (count - 1) * dims("Cnt.b")
    start = (width - span) // 2 // dims.grid * dims.grid
    return [start + row * pitch for row in range(count)]


def mos_shapes(dims, kind, width, length, regions, contacts, ext_bottom, ext_top):
    """Shapes of a strip of fingers, its origin at the lower left corner of its Activ, and its contacted terminals.

    The gate extensions are one length for every gate or a list with one per gate."""
    gates = len(regions) - 1
    bottoms = ext_bottom if isinstance(ext_bottom, list) else [ext_bottom] * gates
    tops = ext_top if isinstance(ext_top, list) else [ext_top] * gates
    shapes, terminals = [], []
    total = sum(regions) + gates * length
    shapes.append(("Activ", box(0, 0, total, width)))
    rows = contact_rows(dims, width) if any(contacts) else []
    size, stub_end = dims("Cnt.a"), dims("M1.c1")
    x = 0
    for index, region in enumerate(regions):
        if contacts[index]:
            if index == 0:
                left = x + dims("Cnt.c")
            elif index == gates:
                left = x + region - dims("Cnt.c") - size
            else:
                left = x + (region - size) // 2 // dims.grid * dims.grid
            for bottom in rows:
                shapes.append(("Cont", box(left, bottom, left + size, bottom + size)))
            stub = box(left - dims("M1.c"), rows[0] - stub_end, left + size + dims("M1.c"), rows[-1] + size + stub_end)
            shapes.append(("Metal1", stub))
            terminals.append(Terminal(index, left + size // 2, stub))
        x += region
        if index < gates:
            shapes.append(("GatPoly", box(x, -bottoms[index], x + length, width + tops[index])))
            x += length
    if kind == "p":
        shapes.append(("pSD", box(-dims("pSD.c"), -dims("pSD.i"), total + dims("pSD.c"), width + dims("pSD.i"))))
        shapes.append(("NWell", box(-dims("NW.c"), -dims("NW.c"), total + dims("NW.c"), width + dims("NW.c"))))
    return shapes, terminals


def contact_shapes(dims, kind):
    """Shapes of one contact or via, centred on the origin."""
    if kind == "poly":
        pad = half(dims, "poly_pad_half", "Cnt.a + 2*Cnt.d")
        cut = half(dims, "contact_half", "Cnt.a")
        return [("GatPoly", box(-pad, -pad, pad, pad)), ("Cont", box(-cut, -cut, cut, cut)),
                ("Metal1", box(-cut - dims("M1.c"), -cut - dims("M1.c1"), cut + dims("M1.c"), cut + dims("M1.c1")))]
    if kind == "activ":
        pad = half(dims, "activ_pad_half", "Cnt.a + 2*Cnt.c")
        cut = half(dims, "contact_half", "Cnt.a")
        return [("Activ", box(-pad, -pad, pad, pad)), ("Cont", box(-cut, -cut, cut, cut)),
                ("Metal1", box(-cut - dims("M1.c1"), -cut - dims("M1.c"), cut + dims("M1.c1"), cut + dims("M1.c")))]
    if kind in ("via1", "via1_across"):
        # Metal1 always ends along the column; Metal2 along the column, or along the track for a horizontal wire
        cut = half(dims, "via_half", "V1.a")
        side, end = (dims("M2.c1"), dims("M2.c")) if kind == "via1_across" else (dims("M2.c"), dims("M2.c1"))
        return [("Via1", box(-cut, -cut, cut, cut)),
                ("Metal1", box(-cut - dims("V1.c"), -cut - dims("V1.c1"), cut + dims("V1.c"), cut + dims("V1.c1"))),
                ("Metal2", box(-cut - side, -cut - end, cut + side, cut + end))]
    raise ValueError(f"no contact of kind {kind}")


def ring_shapes(dims, kind, width, height):
    """A tap ring whose outer edge runs from the origin to (width, height)."""
    band, pitch = dims("guard_rings.width"), dims("guard_rings.contact_pitch")
    cut, space, shapes = dims("Cnt.a"), dims("Cnt.b"), []
    sides = [box(0, 0, width, band), box(0, height - band, width, height), box(0, 0, band, height), box(width - band, 0, width, height)]
    implant = dims("pSD.c1") if kind == "ptap" else dims("NW.e")
    for side in sides:
        shapes.append(("Activ", side))
        shapes.append(("Metal1", side))
        shapes.append(("pSD" if kind == "ptap" else "NWell", side.enlarged(implant, implant)))

    # the bottom and top rows run the full width; the side rows keep Cnt.b from them
    offset = (band - cut) // 2 // dims.grid * dims.grid
    for index, side in enumerate(sides):
        horizontal = index < 2
        start, stop = (side.left + dims("Cnt.c"), side.right - dims("Cnt.c")) if horizontal else \
            (side.bottom + offset + cut + space, side.top - offset - cut - space)
        count = (stop - start + space) // pitch
        first = start + (stop - start - (count - 1) * pitch - cut) // 2 // dims.grid * dims.grid
        for step in range(max(count, 0)):
            along = first + step * pitch
            if horizontal:
                shapes.append(("Cont", box(along, side.bottom + offset, along + cut, side.bottom + offset + cut)))
            else:
                shapes.append(("Cont", box(side.left + offset, along, side.left + offset + cut, along + cut)))
    return shapes


def open_ring_shapes(dims, kind, width, reach, bars, contacts):
    """A tap band along a rail at y = 0, contacted at the given x, with bars of tap diffusion that leave it toward the
    device rows (up for ptap, down for ntap) and stop reach away from it, open toward the gate band."""
    band, implant = dims("tap_band_half", "tap_bands.activ / 2"), dims("tap_implant_half", "tap_bands.implant / 2")
    cut, bar, enclosure = dims("contact_half", "Cnt.a / 2"), dims("guard_rings.width"), dims("pSD.c1")
    sense = 1 if kind == "ptap" else -1
    shapes = [("Activ", box(0, -band, width, band))]
    if kind == "ptap":
        shapes.append(("pSD", box(-dims("side_overhangs.psd"), -implant, width + dims("side_overhangs.psd"), implant)))
    for x in contacts:
        shapes.append(("Cont", box(x - cut, -cut, x + cut, cut)))
        shapes.append(("Metal1", box(x - cut - dims("M1.c1"), -cut - dims("M1.c"), x + cut + dims("M1.c1"), cut + dims("M1.c"))))
    for left in bars:
        shapes.append(("Activ", box(left, 0, left + bar, sense * reach)))
        if kind == "ptap":
            shapes.append(("pSD", box(left - enclosure, 0, left + bar + enclosure, reach + enclosure)))
    return shapes


def _draw(cell, shapes):
    for name, shape in shapes:
        cell.shapes(layer(cell.layout(), name)).insert(shape)


def _numbers(text):
    return [int(part) for part in text.split(",") if part]


class KuMos(db.PCellDeclarationHelper):
    def __init__(self):
        super().__init__()
        self.param("kind", self.TypeString, "n or p", default="n")
        self.param("width", self.TypeInt, "finger width (nm)", default=0)
        self.param("length", self.TypeInt, "gate length (nm)", default=0)
        self.param("regions", self.TypeString, "source and drain lengths (nm), comma separated", default="")
        self.param("contacts", self.TypeString, "1 where a region is contacted, comma separated", default="")
        self.param("ext_bottom", self.TypeString, "gate extensions below Activ (nm), one or one per gate", default="0")
        self.param("ext_top", self.TypeString, "gate extensions above Activ (nm), one or one per gate", default="0")

    def display_text_impl(self):
        return f"ku_mos {self.kind} w={self.width} l={self.length}"

    def produce_impl(self):
        bottoms, tops = _numbers(str(self.ext_bottom)), _numbers(str(self.ext_top))
        shapes, _ = mos_shapes(_dims["dims"], self.kind, self.width, self.length, _numbers(self.regions),
                               [bool(flag) for flag in _numbers(self.contacts)], bottoms if len(bottoms) > 1 else bottoms[0],
                               tops if len(tops) > 1 else tops[0])
        _draw(self.cell, shapes)


class KuContact(db.PCellDeclarationHelper):
    def __init__(self):
        super().__init__()
        self.param("kind", self.TypeString, "poly, activ, via1 or via1_across", default="poly")

    def display_text_impl(self):
        return f"ku_contact {self.kind}"

    def produce_impl(self):
        _draw(self.cell, contact_shapes(_dims["dims"], self.kind))


class KuRing(db.PCellDeclarationHelper):
    def __init__(self):
        super().__init__()
        self.param("kind", self.TypeString, "ptap or ntap", default="ptap")
        self.param("width", self.TypeInt, "outer width (nm)", default=0)
        self.param("height", self.TypeInt, "outer height (nm), or the reach of the bars of an open ring", default=0)
        self.param("open", self.TypeBoolean, "a band with bars, open toward the gate band", default=False)
        self.param("bars", self.TypeString, "left x of each bar of an open ring (nm), comma separated", default="")
        self.param("contacts", self.TypeString, "x of each band contact of an open ring (nm), comma separated", default="")

    def display_text_impl(self):
        return f"ku_ring {self.kind}{' open' if self.open else ''}"

    def produce_impl(self):
        dims = _dims["dims"]
        if self.open:
            _draw(self.cell, open_ring_shapes(dims, self.kind, self.width, self.height, _numbers(self.bars), _numbers(self.contacts)))
        else:
            _draw(self.cell, ring_shapes(dims, self.kind, self.width, self.height))


def register(dims):
    """The KuDice library, drawing with the given rule table and template."""
    _dims["dims"] = dims
    library = db.Library()
    library.description = "KuDice hardened cells"
    for name, declaration in (("ku_mos", KuMos), ("ku_contact", KuContact), ("ku_ring", KuRing)):
        library.layout().register_pcell(name, declaration())
    library.register(LIBRARY)
    return library


def place(cell, name, parameters, x, y):
    """An instance of a KuDice PCell in cell, with its origin at (x, y)."""
    proxy = cell.layout().create_cell(name, LIBRARY, parameters)
    if proxy is None:
        raise RuntimeError(f"the {LIBRARY} library has no PCell {name}")
    # KLayout reports a failing PCell on its console and hands back an empty cell
    if proxy.bbox().empty():
        raise RuntimeError(f"the {LIBRARY} PCell {name} drew nothing for {parameters}")
    cell.insert(db.CellInstArray(proxy.cell_index(), db.Trans(db.Vector(x, y))))
