import json
import os
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from . import pcells
from .cellspec import read_cellspec
from .dims import Dims
from .layers import DBU_UM, box, layer
from .netlist import read_cdl
from .place import Placer
from .route import Board, Net, RoutingError, Shape, route
from .selfcheck import violations


class GenerationError(ValueError):
    pass


@dataclass
class Cell:
    name: str
    layout: db.Layout
    top: db.Cell
    width: int
    height: int
    spec: object
    circuit: object
    pins: dict = field(default_factory=dict)
    dims: object = None


def check_rows(dims):
    """The template's fixed edges against the rules they must keep."""
    height, gate = dims("cell_height"), dims("gate_y", "device_rows.gate_track * metal1_tracks.pitch + metal1_tracks.offset")
    pad = dims("poly_pad_half", "(Cnt.a + 2*Cnt.d) / 2")
    cut = dims("contact_half", "Cnt.a / 2")
    nmos, pmos = (dims("device_rows.nmos.0"), dims("device_rows.nmos.1")), (dims("device_rows.pmos.0"), dims("device_rows.pmos.1"))
    well, implant = dims("nwell_edge"), (dims("psd_edges.pmos.0"), dims("psd_edges.pmos.1"))
    band = dims("tap_band_half", "tap_bands.activ / 2")
    tap_implant = dims("tap_implant_half", "tap_bands.implant / 2")
    checks = [
        ("NW.d", well - nmos[1], "NMOS row top to the NWell edge"),
        ("NW.c", pmos[0] - well, "NWell edge to the PMOS row"),
        ("pSD.j", implant[0] - nmos[1], "NMOS row top to the PMOS implant"),
        ("pSD.i", pmos[0] - implant[0], "PMOS implant edge to the PMOS row"),
        ("pSD.i", implant[1] - pmos[1], "PMOS row top to the implant edge"),
        ("pSD.d", height - band - implant[1], "PMOS implant to the VDD tap band"),
        ("pSD.j", nmos[0] - tap_implant, "VSS tap band implant to the NMOS row"),
        ("Act.b", height - band - pmos[1], "PMOS row to the VDD tap band"),
        ("Cnt.e", gate - cut - nmos[1], "NMOS row to a gate contact"),
        ("Cnt.e", pmos[0] - gate - cut, "gate contact to the PMOS row"),
        ("Gat.d", gate - pad - nmos[1], "NMOS row to a gate pad"),
        ("Gat.d", pmos[0] - gate - pad, "gate pad to the PMOS row"),
        ("Cnt.c", band - cut, "tap band Activ around its contacts"),
        ("pSD.c1", tap_implant - band, "tap band implant around its Activ"),
    ]
    for rule, value, what in checks:
        if value < dims(rule):
            raise GenerationError(f"{dims.template.path}: {what} is {value / 1000:g} um, below {rule} ({dims(rule) / 1000:g} um)")
    area = (dims("site.width") + 2 * dims("pSD.c1")) * 2 * tap_implant
    if area < dims("pSD.k"):
        raise GenerationError(f"{dims.template.path}: the tap band implant of one site is {area / 1e6:g} um2, below pSD.k")
    return gate


def tracks(dims):
    pitch, offset, height = dims("metal1_tracks.pitch"), dims("metal1_tracks.offset"), dims("cell_height")
    blocked = set(dims.template.value("metal1_tracks.blocked"))
    return [index * pitch + offset for index in range(1, height // pitch) if index not in blocked]


def metal2_columns(dims, width):
    pitch, offset = dims("metal2_tracks.pitch"), dims("metal2_tracks.offset")
    return [offset + index * pitch for index in range((width - offset) // pitch + 1) if offset + index * pitch < width]


class Drawing:
    def __init__(self, name, circuit, spec, dims, plan):
        self.name, self.circuit, self.spec, self.dims, self.plan = name, circuit, spec, dims, plan
        self.layout = db.Layout()
        self.layout.dbu = DBU_UM
        self.top = self.layout.create_cell(name)
        self.height = dims("cell_height")
        self.width = plan.width
        self.ground, self.power = spec.supplies["ground"], spec.supplies["power"]
        self.fixed = []
        self.terminals = {}
        self.columns = set()
        self.pins = {}

    def shape(self, name, shape):
        self.top.shapes(layer(self.layout, name)).insert(shape)

    def terminal(self, net, nodes):
        self.terminals.setdefault(net, []).append(nodes)

    def devices(self, gate_y):
        dims = self.dims
        stubs = []
        for strip in self.plan.strips:
            if strip.kind == "n":
                ext_bottom, ext_top = dims("Gat.c"), gate_y - strip.bottom - strip.width
            else:
                ext_bottom, ext_top = strip.bottom - gate_y, dims("Gat.c")
            if min(ext_bottom, ext_top) < dims("Gat.c"):
                raise GenerationError(f"{self.circuit.path}: a gate does not reach its contact row")
            parameters = {"kind": strip.kind, "width": strip.width, "length": strip.length,
                          "regions": ",".join(map(str, strip.regions)), "contacts": ",".join(str(int(flag)) for flag in strip.contacts),
                          "ext_bottom": ext_bottom, "ext_top": ext_top}
            pcells.place(self.top, "ku_mos", parameters, strip.left, strip.bottom)
            _, terminals = pcells.mos_shapes(dims, strip.kind, strip.width, strip.length, strip.regions, strip.contacts, ext_bottom, ext_top)
            for terminal in terminals:
                stub = terminal.stub.moved(db.Vector(strip.left, strip.bottom))
                stubs.append((strip.nets[terminal.region], strip.kind, terminal.x + strip.left, stub))
        return stubs

    def supplies(self, stubs):
        rail = self.dims("rails_half", "rails.width / 2")
        self.fixed.append(Shape("Metal1", self.ground, (0, -rail, self.width, rail)))
        self.fixed.append(Shape("Metal1", self.power, (0, self.height - rail, self.width, self.height + rail)))
        self.shape("Metal1", box(0, -rail, self.width, rail))
        self.shape("Metal1", box(0, self.height - rail, self.width, self.height + rail))
        signal = []
        for net, kind, x, stub in stubs:
            if net in (self.ground, self.power):
                if (net == self.ground) != (kind == "n"):
                    raise GenerationError(f"{self.circuit.path}: a {kind}MOS source or drain on {net} is not supported")
                reach = box(stub.left, 0, stub.right, stub.top) if kind == "n" else box(stub.left, stub.bottom, stub.right, self.height)
                self.shape("Metal1", reach)
                self.fixed.append(Shape("Metal1", net, (reach.left, reach.bottom, reach.right, reach.top)))
            else:
                signal.append((net, kind, x, stub))
                self.fixed.append(Shape("Metal1", net, (stub.left, stub.bottom, stub.right, stub.top)))
                self.columns.add(x)
        return signal

    def gate_contacts(self, gate_y):
        dims = self.dims
        pad = dims("poly_pad_half")
        for contact in self.plan.contacts:
            pcells.place(self.top, "ku_contact", {"kind": "poly"}, contact.x, gate_y)
            self.shape("GatPoly", box(contact.left, gate_y - pad, contact.right, gate_y + pad))
            metal = next(shape for name, shape in pcells.contact_shapes(dims, "poly") if name == "Metal1").moved(db.Vector(contact.x, gate_y))
            self.fixed.append(Shape("Metal1", contact.net, (metal.left, metal.bottom, metal.right, metal.top)))
            self.columns.add(contact.x)

    def wells(self):
        dims = self.dims
        band = dims("tap_band_half")
        well_top = dims("nwell_top", "cell_height + tap_bands.activ / 2 + side_overhangs.nwell")
        overhang = dims("side_overhangs.nwell")
        self.shape("NWell", box(-overhang, dims("nwell_edge"), self.width + overhang, well_top))
        if any(strip.kind == "p" for strip in self.plan.strips):
            self.shape("pSD", box(0, dims("psd_edges.pmos.0"), self.width, dims("psd_edges.pmos.1")))
        if self.spec.kind in ("tap", "flipflop"):
            implant, side = dims("tap_implant_half"), dims("side_overhangs.psd")
            self.shape("Activ", box(0, -band, self.width, band))
            self.shape("pSD", box(-side, -implant, self.width + side, implant))
            self.shape("Activ", box(0, self.height - band, self.width, self.height + band))
            for x in metal2_columns(dims, self.width):
                pcells.place(self.top, "ku_contact", {"kind": "activ"}, x, 0)
                pcells.place(self.top, "ku_contact", {"kind": "activ"}, x, self.height)
        self.shape("prBoundary", box(0, 0, self.width, self.height))

    def nodes_of_stub(self, board, x, stub, kind):
        half = board.half["Metal1"]
        column = board.xs.index(x)
        inside = [index for index, y in enumerate(board.ys) if stub.bottom <= y - half and y + half <= stub.top]
        if inside:
            return {(1, column, index) for index in inside}, None
        ordered = sorted(range(len(board.ys)), key=lambda index: abs(board.ys[index] - (stub.top if kind == "n" else stub.bottom)))
        for index in ordered:
            y = board.ys[index]
            if (kind == "n" and y < stub.top) or (kind == "p" and y > stub.bottom):
                continue
            return {(1, column, index)}, box(stub.left, min(stub.bottom, y - half), stub.right, max(stub.top, y + half))
        raise GenerationError(f"{self.circuit.path}: a terminal at x = {x / 1000:g} um reaches no routing track")


def draw(name, circuit, spec, dims, plan, gate_y):
    drawing = Drawing(name, circuit, spec, dims, plan)
    stubs = drawing.supplies(drawing.devices(gate_y))
    drawing.gate_contacts(gate_y)
    drawing.wells()

    width = plan.width
    columns = metal2_columns(dims, width)
    board = Board(dims, width, drawing.height, tracks(dims), sorted(drawing.columns | set(columns)), columns, spec.kind == "flipflop")
    for shape in drawing.fixed:
        board.add(shape)

    for net, kind, x, stub in stubs:
        nodes, reach = drawing.nodes_of_stub(board, x, stub, kind)
        if reach:
            board.add(Shape("Metal1", net, (reach.left, reach.bottom, reach.right, reach.top)))
        drawing.terminal(net, nodes)
    track_index = board.ys.index(gate_y)
    for contact in plan.contacts:
        drawing.terminal(contact.net, {(1, board.xs.index(contact.x), track_index)})

    pins = [pin for pin in spec.pins if pin.use not in ("power", "ground")]
    for pin in pins:
        if pin.name not in drawing.terminals:
            raise GenerationError(f"{spec.path}:{pin.line}: pin {pin.name} connects to no device")
    board.freeze()

    limit = dims.template.value("search.reroutes")
    nets = []
    for net in sorted(drawing.terminals):
        groups = list(drawing.terminals[net])
        pin = next((pin for pin in pins if pin.name == net), None)
        columns = None
        if pin is not None and pin.column is not None:
            if pin.column >= len(columns_of_metal2 := sorted(board.metal2)):
                raise GenerationError(f"{spec.path}:{pin.line}: pin {pin.name} is on Metal2 track {pin.column}, outside the cell")
            columns = [columns_of_metal2[pin.column]]
        if len(groups) > 1 or pin is not None:
            nets.append(Net(net, groups, dims.template.value("pin_tracks.min_tracks") if pin else 0, columns))
    route(board, nets, limit)
    bars = board.bars

    for shapes in board.shapes.values():
        for shape in shapes:
            if shape.layer == "Via1":
                left, bottom, right, top = shape.box
                pcells.place(drawing.top, "ku_contact", {"kind": "via1"}, (left + right) // 2, (bottom + top) // 2)
            elif not shape.blockage and shape not in drawing.fixed:
                drawing.shape(shape.layer, box(*shape.box))

    text = dims("label_size", "Cnt.a")
    for pin in spec.pins:
        if pin.use in ("power", "ground"):
            rail = dims("rails_half")
            y = 0 if pin.use == "ground" else drawing.height
            shape = box(0, y - rail, width, y + rail)
        else:
            shape = box(*bars[pin.name].box)
        drawing.shape("Metal1.pin", shape)
        label = db.Text(pin.name, db.Trans(shape.center().to_v()))
        label.size = text
        drawing.top.shapes(layer(drawing.layout, "Metal1.text")).insert(label)
        drawing.pins[pin.name] = shape
    if spec.labels:
        for net in sorted(set(drawing.terminals) - {pin.name for pin in spec.pins}):
            first = next(shape for shape in drawing.fixed if shape.net == net and shape.layer == "Metal1")
            label = db.Text(net, db.Trans(box(*first.box).center().to_v()))
            label.size = text
            drawing.top.shapes(layer(drawing.layout, "Metal1.text")).insert(label)

    drawing.top.flatten(True)
    cell = Cell(name, drawing.layout, drawing.top, width, drawing.height, spec, circuit, drawing.pins, dims)
    found = violations(cell, dims)
    if found:
        raise GenerationError(f"{name}: the drawn cell breaks {found[0]}")
    return cell


def generate(name, cells_dir, rules, template):
    cells_dir = Path(cells_dir)
    circuit = read_cdl(cells_dir / f"{name}.cdl", name)
    spec = read_cellspec(cells_dir / f"{name}.yaml", circuit)
    dims = Dims(rules, template)
    gate_y = check_rows(dims)
    for device in circuit.devices:
        body = spec.supplies["ground"] if device.kind == "n" else spec.supplies["power"]
        if device.body != body:
            raise GenerationError(f"{circuit.path}:{device.line}: device {device.name} has its body on {device.body}, not {body}")
    pcells.register(dims)
    placer = Placer(circuit, spec, dims)
    failed = None
    for extra in range(dims.template.value("search.extra_sites") + 1):
        plan = placer.place(extra)
        try:
            return draw(name, circuit, spec, dims, plan, gate_y)
        except RoutingError as error:
            failed = error
    raise GenerationError(f"{circuit.path}: net {failed.net} cannot be routed, even with "
                          f"{dims.template.value('search.extra_sites')} more sites")


def write_gds(cell, path):
    """Write the flat cell with a fixed library name and no time stamps, through a temporary file."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    options.gds2_libname = "KUDICE"
    options.write_context_info = False
    handle, temporary = tempfile.mkstemp(suffix=".gds", dir=path.parent)
    os.close(handle)
    try:
        cell.layout.write(temporary, options)
        os.replace(temporary, path)
    finally:
        if os.path.exists(temporary):
            os.unlink(temporary)


def write_trace(cell, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"cell": cell.name, "dimensions": cell.dims.report()}, indent=1, sort_keys=True) + "\n")
