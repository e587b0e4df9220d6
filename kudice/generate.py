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
from .place import Placer, tracks
from .route import METAL1, POLY, Counter, GateColumn, Grid, Net, Router, RoutingError, Shape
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
    passes: int = 0
    plan: dict = field(default_factory=dict)


def check_rows(dims):
    """The template's fixed edges against the rules they must keep."""
    height = dims("cell_height")
    nmos, pmos = (dims("device_rows.nmos.0"), dims("device_rows.nmos.1")), (dims("device_rows.pmos.0"), dims("device_rows.pmos.1"))
    well, implant = dims("nwell_edge"), (dims("psd_edges.pmos.0"), dims("psd_edges.pmos.1"))
    band = dims("tap_band_half", "tap_bands.activ / 2")
    tap_implant = dims("tap_implant_half", "tap_bands.implant / 2")
    cut = dims("contact_half", "Cnt.a / 2")
    checks = [
        ("NW.d", well - nmos[1], "NMOS row top to the NWell edge"),
        ("NW.c", pmos[0] - well, "NWell edge to the PMOS row"),
        ("pSD.j", implant[0] - nmos[1], "NMOS row top to the PMOS implant"),
        ("pSD.i", pmos[0] - implant[0], "PMOS implant edge to the PMOS row"),
        ("pSD.i", implant[1] - pmos[1], "PMOS row top to the implant edge"),
        ("pSD.d", height - band - implant[1], "PMOS implant to the VDD tap band"),
        ("pSD.j", nmos[0] - tap_implant, "VSS tap band implant to the NMOS row"),
        ("Act.b", height - band - pmos[1], "PMOS row to the VDD tap band"),
        ("Cnt.c", band - cut, "tap band Activ around its contacts"),
        ("pSD.c1", tap_implant - band, "tap band implant around its Activ"),
    ]
    for rule, value, what in checks:
        if value < dims(rule):
            raise GenerationError(f"{dims.template.path}: {what} is {value / 1000:g} um, below {rule} ({dims(rule) / 1000:g} um)")
    area = (dims("site.width") + 2 * dims("pSD.c1")) * 2 * tap_implant
    if area < dims("pSD.k"):
        raise GenerationError(f"{dims.template.path}: the tap band implant of one site is {area / 1e6:g} um2, below pSD.k")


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
        self.gates = {}
        self.pins = {}

    def shape(self, name, shape):
        self.top.shapes(layer(self.layout, name)).insert(shape)

    def terminal(self, net, nodes):
        self.terminals.setdefault(net, []).append(nodes)

    def gate_lines(self, ys):
        """Each gate column's net and the tracks its GatPoly may take, and how far each gate leaves its Activ.

        A column with both devices has one line across the band. A column with one device has a line that reaches
        the nearest gate track and may be carried on by the router."""
        dims = self.dims
        reach = dims("Gat.c")
        tops, bottoms = {}, {}
        for strip in self.plan.strips:
            for index in strip.columns:
                (tops if strip.kind == "n" else bottoms)[index] = strip.bottom + (strip.width if strip.kind == "n" else 0)
        ends = {}
        for index, column in enumerate(self.plan.columns):
            half = column.length // 2
            x = self.plan.gates[index] + half
            if index in tops and index in bottoms:
                middle = (tops[index] + bottoms[index]) // 2 // dims.grid * dims.grid
                ends[index] = {"n": middle - tops[index], "p": bottoms[index] - middle}
                own = [track for track, y in enumerate(ys) if tops[index] < y < bottoms[index]]
                fixed = own
            elif index in tops:
                own = [track for track, y in enumerate(ys) if y + half >= tops[index] + reach]
                fixed = own[:1]
                ends[index] = {"n": ys[own[0]] + half - tops[index]} if own else {}
            else:
                own = [track for track, y in enumerate(ys) if y - half <= bottoms[index] - reach]
                fixed = own[-1:]
                ends[index] = {"p": bottoms[index] - ys[own[-1]] + half} if own else {}
            if not fixed:
                raise GenerationError(f"{self.circuit.path}: gate {column.gate} at x = {x / 1000:g} um reaches no gate track")
            self.gates[x] = GateColumn(column.gate, half, own)
            self.gates[x].fixed = fixed
        return ends

    def devices(self, ends):
        dims = self.dims
        stubs = []
        for strip in self.plan.strips:
            far = [ends[index][strip.kind] for index in strip.columns]
            ext_bottom, ext_top = (dims("Gat.c"), far) if strip.kind == "n" else (far, dims("Gat.c"))
            parameters = {"kind": strip.kind, "width": strip.width, "length": strip.length,
                          "regions": ",".join(map(str, strip.regions)), "contacts": ",".join(str(int(flag)) for flag in strip.contacts),
                          "ext_bottom": ",".join(map(str, ext_bottom)) if isinstance(ext_bottom, list) else str(ext_bottom),
                          "ext_top": ",".join(map(str, ext_top)) if isinstance(ext_top, list) else str(ext_top)}
            pcells.place(self.top, "ku_mos", parameters, strip.left, strip.bottom)
            shapes, terminals = pcells.mos_shapes(dims, strip.kind, strip.width, strip.length, strip.regions, strip.contacts, ext_bottom, ext_top)
            gates = []
            for index, (name, shape) in enumerate(item for item in shapes if item[0] == "GatPoly"):
                moved = shape.moved(db.Vector(strip.left, strip.bottom))
                column = self.plan.columns[strip.columns[index]]
                self.fixed.append(Shape("GatPoly", column.gate, (moved.left, moved.bottom, moved.right, moved.top)))
                gates.append(moved.center().x)
            activ = next(shape for name, shape in shapes if name == "Activ").moved(db.Vector(strip.left, strip.bottom))
            self.fixed.append(Shape("Activ", None, (activ.left, activ.bottom, activ.right, activ.top), tuple(gates)))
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

    def wells(self):
        dims = self.dims
        band = dims("tap_band_half", "tap_bands.activ / 2")
        well_top = dims("nwell_top", "cell_height + tap_bands.activ / 2 + side_overhangs.nwell")
        overhang = dims("side_overhangs.nwell")
        self.shape("NWell", box(-overhang, dims("nwell_edge"), self.width + overhang, well_top))
        ringed = self.spec.kind == "flipflop"
        if any(strip.kind == "p" for strip in self.plan.strips):
            implant = db.Region(box(0, dims("psd_edges.pmos.0"), self.width, dims("psd_edges.pmos.1")))
            # the PMOS implant stops pSD.d short of every ntap bar, and at the sides short of the side bars
            cut, bar = dims("pSD.d"), dims("guard_rings.width")
            for left in self.plan.bars if ringed else ():
                low, high = left - cut, left + bar + cut
                if left == self.plan.bars[0]:
                    low = 0
                if left == self.plan.bars[-1]:
                    high = self.width
                implant -= db.Region(box(low, dims("psd_edges.pmos.0"), high, dims("psd_edges.pmos.1")))
            for polygon in implant.each():
                self.top.shapes(layer(self.layout, "pSD")).insert(polygon)
        contacts = metal2_columns(dims, self.width)
        if ringed:
            low = max([strip.bottom + strip.width for strip in self.plan.strips if strip.kind == "n"], default=dims("device_rows.nmos.1"))
            high = min([strip.bottom for strip in self.plan.strips if strip.kind == "p"], default=dims("device_rows.pmos.0"))
            bars = ",".join(map(str, self.plan.bars))
            pcells.place(self.top, "ku_ring", {"kind": "ptap", "width": self.width, "height": low, "open": True, "bars": bars,
                                               "contacts": ",".join(map(str, contacts))}, 0, 0)
            pcells.place(self.top, "ku_ring", {"kind": "ntap", "width": self.width, "height": self.height - high, "open": True,
                                               "bars": bars, "contacts": ",".join(map(str, contacts))}, 0, self.height)
            bar = dims("guard_rings.width")
            for left in self.plan.bars:
                self.fixed.append(Shape("Activ", None, (left, 0, left + bar, low)))
                self.fixed.append(Shape("Activ", None, (left, high, left + bar, self.height)))
        elif self.spec.kind == "tap":
            implant, side = dims("tap_implant_half"), dims("side_overhangs.psd")
            self.shape("Activ", box(0, -band, self.width, band))
            self.shape("pSD", box(-side, -implant, self.width + side, implant))
            self.shape("Activ", box(0, self.height - band, self.width, self.height + band))
            for x in contacts:
                pcells.place(self.top, "ku_contact", {"kind": "activ"}, x, 0)
                pcells.place(self.top, "ku_contact", {"kind": "activ"}, x, self.height)
        self.shape("prBoundary", box(0, 0, self.width, self.height))

    def stub_tracks(self, ys, x, stub, kind):
        """Tracks whose Metal1 node lies within a source or drain stub, or else the nearest track toward the gate band
        and the Metal1 that carries the stub to it."""
        half = self.dims("metal1_half", "M1.a / 2")
        inside = [index for index, y in enumerate(ys) if stub.bottom <= y - half and y + half <= stub.top]
        if inside:
            return inside, None
        toward = [index for index, y in enumerate(ys) if (y >= stub.top if kind == "n" else y <= stub.bottom)]
        if not toward:
            raise GenerationError(f"{self.circuit.path}: a terminal at x = {x / 1000:g} um reaches no routing track")
        index = min(toward, key=lambda index: abs(ys[index] - (stub.top if kind == "n" else stub.bottom)))
        return [index], box(stub.left, min(stub.bottom, ys[index] - half), stub.right, max(stub.top, ys[index] + half))


def draw(name, circuit, spec, dims, plan, counter):
    drawing = Drawing(name, circuit, spec, dims, plan)
    # horizontal Metal2 of a flip-flop may also take the tracks beside the rails
    ys = tracks(dims, metal2=spec.kind == "flipflop")
    ends = drawing.gate_lines(ys)
    stubs = drawing.supplies(drawing.devices(ends))
    drawing.wells()

    width = plan.width
    columns = metal2_columns(dims, width)
    xs = sorted(drawing.columns | set(columns) | set(drawing.gates))
    reached = []
    for net, kind, x, stub in stubs:
        indices, reach = drawing.stub_tracks(ys, x, stub, kind)
        if reach:
            drawing.fixed.append(Shape("Metal1", net, (reach.left, reach.bottom, reach.right, reach.top)))
            drawing.shape("Metal1", reach)
        reached.append((net, x, indices))

    pins = [pin for pin in spec.pins if pin.use not in ("power", "ground")]
    bars = {}
    for pin in pins:
        if pin.column is not None:
            if pin.column >= len(columns):
                raise GenerationError(f"{spec.path}:{pin.line}: pin {pin.name} is on Metal2 track {pin.column}, outside the cell")
            bars[pin.name] = ([columns[pin.column]], dims.template.value("pin_tracks.min_tracks"))
        else:
            bars[pin.name] = (None, dims.template.value("pin_tracks.min_tracks"))
    grid = Grid(dims, width, drawing.height, xs, ys, columns, spec.kind == "flipflop", drawing.gates, drawing.fixed, bars)

    for net, x, indices in reached:
        drawing.terminal(net, {grid.node_of[(METAL1, xs.index(x), index)] for index in indices})
    for x, gate in sorted(drawing.gates.items()):
        column = xs.index(x)
        drawing.terminal(gate.net, {grid.node_of[(POLY, column, track)] for track in gate.fixed})
    for pin in pins:
        if pin.name not in drawing.terminals:
            raise GenerationError(f"{spec.path}:{pin.line}: pin {pin.name} connects to no device")

    nets = []
    for net in sorted(drawing.terminals):
        groups = list(drawing.terminals[net])
        if len(groups) > 1 or net in bars:
            nets.append(Net(net, groups, bars[net][1] if net in bars else 0))
    search = dims.template.value("search")
    router = Router(grid, nets, counter, search)
    used, sheet = router.run()

    for net, elements in sorted(used.items()):
        for index in elements:
            element = grid.elements[index]
            if element.kind in ("via", "contact"):
                layer_name, (left, bottom, right, top) = element.shapes[0]
                if element.kind == "contact":
                    kind = "poly"
                else:
                    metal2 = element.shapes[2][1]
                    kind = "via1_across" if metal2[2] - metal2[0] > metal2[3] - metal2[1] else "via1"
                pcells.place(drawing.top, "ku_contact", {"kind": kind}, (left + right) // 2, (bottom + top) // 2)
    fixed = {id(shape) for shape in drawing.fixed}
    for shape in sheet.shapes:
        if id(shape) not in fixed and shape.layer in ("Metal1", "Metal2", "GatPoly"):
            drawing.shape(shape.layer, box(*shape.box))

    text = dims("label_size", "Cnt.a")
    for pin in spec.pins:
        if pin.use in ("power", "ground"):
            rail = dims("rails_half")
            y = 0 if pin.use == "ground" else drawing.height
            shape = box(0, y - rail, width, y + rail)
        else:
            shape = box(*grid.elements[router.bars[pin.name]].shapes[0][1])
        drawing.shape("Metal1.pin", shape)
        label = db.Text(pin.name, db.Trans(shape.center().to_v()))
        label.size = text
        drawing.top.shapes(layer(drawing.layout, "Metal1.text")).insert(label)
        drawing.pins[pin.name] = shape
    if spec.labels:
        for net in sorted(set(drawing.terminals) - {pin.name for pin in spec.pins}):
            first = next((shape for shape in drawing.fixed if shape.net == net and shape.layer == "Metal1"), None)
            first = first or next((shape for shape in sheet.shapes if shape.net == net and shape.layer == "Metal1"), None)
            if first is None:
                continue
            label = db.Text(net, db.Trans(box(*first.box).center().to_v()))
            label.size = text
            drawing.top.shapes(layer(drawing.layout, "Metal1.text")).insert(label)

    drawing.top.flatten(True)
    cell = Cell(name, drawing.layout, drawing.top, width, drawing.height, spec, circuit, drawing.pins, dims, router.passes_used)
    found = violations(cell, dims)
    if found:
        raise GenerationError(f"{name}: the drawn cell breaks {found[0]}")
    return cell


def prepare(name, cells_dir, rules, template):
    """(circuit, spec, dims, placer) of one cell, with its sources read and checked."""
    cells_dir = Path(cells_dir)
    circuit = read_cdl(cells_dir / f"{name}.cdl", name)
    spec = read_cellspec(cells_dir / f"{name}.yaml", circuit)
    dims = Dims(rules, template)
    check_rows(dims)
    for device in circuit.devices:
        body = spec.supplies["ground"] if device.kind == "n" else spec.supplies["power"]
        if device.body != body:
            raise GenerationError(f"{circuit.path}:{device.line}: device {device.name} has its body on {device.body}, not {body}")
    pcells.register(dims)
    return circuit, spec, dims, Placer(circuit, spec, dims)


def ranked_plans(placer, dims):
    """(rank, added sites, order, plan) of every plan the build may route, best first."""
    search = dims.template.value("search")
    rank = 0
    for extra in range(search["extra_sites"] + 1):
        for order, plan in enumerate(placer.place(extra)):
            rank += 1
            yield rank, extra, order, plan


def generate(name, cells_dir, rules, template):
    circuit, spec, dims, placer = prepare(name, cells_dir, rules, template)
    search = dims.template.value("search")
    counter = Counter(search["expansions"])
    failed = None
    for rank, extra, order, plan in ranked_plans(placer, dims):
        try:
            cell = draw(name, circuit, spec, dims, plan, counter)
        except RoutingError as error:
            if error.spent:
                raise GenerationError(f"{circuit.path}: {error}") from None
            failed = error
            continue
        cell.plan = {"rank": rank, "added_sites": extra, "order": order + 1, "passes": cell.passes,
                     "expansions": counter.used}
        return cell
    raise GenerationError(f"{circuit.path}: net {failed.net} cannot be routed in the best {search['routed_orders']} orders, "
                          f"even with {search['extra_sites']} more sites ({failed})")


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
    path.write_text(json.dumps({"cell": cell.name, "plan": cell.plan, "dimensions": cell.dims.report()}, indent=1, sort_keys=True) + "\n")
