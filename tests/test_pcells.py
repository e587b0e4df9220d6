import sys
from pathlib import Path

import klayout.db as db
import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))

from kudice import pcells  # noqa: E402
from kudice.dims import Dims  # noqa: E402
from kudice.rules import load_rules  # noqa: E402
from kudice.template import load_template  # noqa: E402


@pytest.fixture
def dims():
    return Dims(load_rules(REPO / "tech" / "rules.yaml"), load_template(REPO / "tech" / "template.yaml"))


def boxes(shapes, name):
    return [shape for layer, shape in shapes if layer == name]


def region(shapes, name):
    return db.Region(boxes(shapes, name)).merged()


def gap(a, b):
    """Edge to edge distance between two boxes, zero where they overlap or touch."""
    return max(0, b.left - a.right, a.left - b.right, b.bottom - a.top, a.bottom - b.top)


def device_regions(dims):
    return [dims("sd_end", "max(Cnt.c + Cnt.a + Cnt.f, Act.c)"), dims("sd_contacted", "2*Cnt.f + Cnt.a"),
            dims("sd_bare", "max(Gat.b, Act.a)"), dims("sd_end")]


# contacts across a diffusion

def test_one_contact_at_least_width(dims):
    width = dims("Cnt.a") + 2 * dims("Cnt.c")

    assert width == 300
    assert pcells.contact_rows(dims, width) == [dims("Cnt.c")]
    assert pcells.contact_rows(dims, width + 5) == [dims("Cnt.c")]
    with pytest.raises(ValueError, match="295"):
        pcells.contact_rows(dims, width - 5)


def test_two_contacts_from_one_pitch_more(dims):
    width = 300 + dims("Cnt.a") + dims("Cnt.b")

    assert width == 640
    assert pcells.contact_rows(dims, width) == [70, 410]
    assert len(pcells.contact_rows(dims, width - 5)) == 1
    assert len(pcells.contact_rows(dims, width + 5)) == 2


@pytest.mark.parametrize("width", [300, 305, 640, 700, 1050, 1235])
def test_contact_rows_keep_enclosure_and_space(dims, width):
    rows = pcells.contact_rows(dims, width)

    assert rows[0] >= dims("Cnt.c")
    assert width - rows[-1] - dims("Cnt.a") >= dims("Cnt.c")
    assert all(upper - lower - dims("Cnt.a") >= dims("Cnt.b") for lower, upper in zip(rows, rows[1:]))


def test_contact_rows_of_garbled_width_raise(dims):
    with pytest.raises(ValueError):
        pcells.contact_rows(dims, -300)
    with pytest.raises(TypeError):
        pcells.contact_rows(dims, None)


# strips of fingers

@pytest.mark.parametrize("kind", ["n", "p"])
def test_gates_cross_activ_with_extensions(dims, kind):
    shapes, terminals = pcells.mos_shapes(dims, kind, 700, 130, device_regions(dims), [True, True, False, True], 180, 420)
    activ = boxes(shapes, "Activ")
    gates = boxes(shapes, "GatPoly")

    assert len(activ) == 1 and len(gates) == 3
    for gate in gates:
        assert gate.bottom == -180 and gate.top == 700 + 420
        assert gate.width() == 130
        assert activ[0].left < gate.left and gate.right < activ[0].right
    assert [terminal.region for terminal in terminals] == [0, 1, 3]


def test_contacts_keep_clear_of_gates(dims):
    shapes, _ = pcells.mos_shapes(dims, "n", 700, 130, device_regions(dims), [True, True, False, True], 180, 420)
    contacts, gates = boxes(shapes, "Cont"), boxes(shapes, "GatPoly")

    assert len(contacts) == 3 * len(pcells.contact_rows(dims, 700))
    assert min(gap(contact, gate) for contact in contacts for gate in gates) == dims("Cnt.f")
    assert (region(shapes, "Cont").sized(dims("Cnt.c")) - region(shapes, "Activ")).is_empty()


@pytest.mark.parametrize("index", [0, 1, 3])
def test_region_one_step_short_brings_contact_near_gate(dims, index):
    lengths = device_regions(dims)
    lengths[index] -= dims.grid
    shapes, _ = pcells.mos_shapes(dims, "n", 700, 130, lengths, [True, True, False, True], 180, 420)

    least = min(gap(contact, gate) for contact in boxes(shapes, "Cont") for gate in boxes(shapes, "GatPoly"))
    assert least < dims("Cnt.f")


def test_region_one_step_long_keeps_contact_clear(dims):
    lengths = [length + dims.grid for length in device_regions(dims)]
    shapes, _ = pcells.mos_shapes(dims, "n", 700, 130, lengths, [True, True, False, True], 180, 420)

    assert min(gap(contact, gate) for contact in boxes(shapes, "Cont") for gate in boxes(shapes, "GatPoly")) >= dims("Cnt.f")


def test_mos_shapes_with_contact_flags_missing_raise(dims):
    with pytest.raises(IndexError):
        pcells.mos_shapes(dims, "n", 700, 130, device_regions(dims), [True, True], 180, 420)


# tap rings

@pytest.mark.parametrize("kind", ["ptap", "ntap"])
def test_ring_activ_is_closed_around_its_contacts(dims, kind):
    shapes = pcells.ring_shapes(dims, kind, 2000, 1500)
    activ = region(shapes, "Activ")

    assert activ.count() == 1
    assert next(activ.each()).holes() == 1
    band = dims("guard_rings.width")
    ring = db.Region(db.Box(0, 0, 2000, 1500)) - db.Region(db.Box(band, band, 2000 - band, 1500 - band))
    assert (ring ^ activ).is_empty()
    assert boxes(shapes, "Cont")
    assert (region(shapes, "Cont").sized(dims("Cnt.c")) - activ).is_empty()


def test_ring_contacts_keep_spacing_at_corners(dims):
    shapes = pcells.ring_shapes(dims, "ptap", 1100, 1100)

    assert region(shapes, "Cont").space_check(dims("Cnt.b")).is_empty()


@pytest.mark.parametrize("kind, sense", [("ptap", 1), ("ntap", -1)])
def test_open_ring_bars_leave_the_band_toward_the_rows(dims, kind, sense):
    bar, reach = dims("guard_rings.width"), 1000
    shapes = pcells.open_ring_shapes(dims, kind, 4800, reach, [500, 3000], [240, 720])
    activ = region(shapes, "Activ")

    # band and bars are one diffusion, open toward the gate band
    assert activ.count() == 1 and next(activ.each()).holes() == 0
    for left in (500, 3000):
        assert activ.interacting(db.Region(db.Box(left, sense * (reach - 1), left + bar, sense * reach))).count() == 1
        assert activ.interacting(db.Region(db.Box(left + bar + 1, sense * (reach - 1), left + bar + 2, sense * reach))).is_empty()
    assert (activ.bbox().top if kind == "ptap" else -activ.bbox().bottom) == reach
    # the bars carry no metal, so horizontal tracks may cross them
    assert (region(shapes, "Metal1") & db.Region(db.Box(0, sense * 300, 4800, sense * reach))).is_empty()
    assert len(boxes(shapes, "Cont")) == 2
    implant = region(shapes, "pSD")
    assert (activ - implant).is_empty() if kind == "ptap" else implant.is_empty()


def test_registered_open_ring_matches_shapes(dims):
    pcells.register(dims)
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    pcells.place(top, "ku_ring", {"kind": "ptap", "width": 2400, "height": 900, "open": True, "bars": "300", "contacts": "240"}, 0, 0)
    drawn = db.Region(top.begin_shapes_rec(layout.layer(1, 0))).merged()
    shapes = pcells.open_ring_shapes(dims, "ptap", 2400, 900, [300], [240])
    assert (drawn ^ region(shapes, "Activ")).is_empty()


def test_contact_of_unknown_kind_raises(dims):
    with pytest.raises(ValueError, match="diffusion"):
        pcells.contact_shapes(dims, "diffusion")


# the registered library

def union(shapes):
    return db.Region([shape for _, shape in shapes]).bbox()


@pytest.mark.parametrize("kind", ["n", "p"])
def test_registered_mos_matches_shapes(dims, kind):
    pcells.register(dims)
    layout = db.Layout()
    layout.dbu = 0.001
    regions = device_regions(dims)
    parameters = {"kind": kind, "width": 700, "length": 130, "regions": ",".join(map(str, regions)),
                  "contacts": "1,1,0,1", "ext_bottom": 180, "ext_top": 420}

    cell = layout.create_cell("ku_mos", pcells.LIBRARY, parameters)
    shapes, _ = pcells.mos_shapes(dims, kind, 700, 130, regions, [True, True, False, True], 180, 420)
    assert cell is not None
    assert cell.bbox() == union(shapes)


def test_registered_contact_matches_shapes(dims):
    pcells.register(dims)
    layout = db.Layout()
    layout.dbu = 0.001

    cell = layout.create_cell("ku_contact", pcells.LIBRARY, {"kind": "via1"})
    assert cell.bbox() == union(pcells.contact_shapes(dims, "via1"))


def test_placing_unknown_pcell_raises(dims):
    pcells.register(dims)
    layout = db.Layout()
    top = layout.create_cell("top")

    with pytest.raises(RuntimeError, match="ku_nothing"):
        pcells.place(top, "ku_nothing", {}, 0, 0)
