import sys
from pathlib import Path

import klayout.db as db
import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))

from kudice.dims import Dims  # noqa: E402
from kudice.route import Board, Net, RoutingError, Shape, distance, gap_between, route, touching  # noqa: E402
from kudice.rules import load_rules  # noqa: E402
from kudice.template import load_template  # noqa: E402

WIDTH, HEIGHT = 2000, 2000
TRACKS = [420, 840, 1260]
COLUMNS = [240, 720, 1200]


@pytest.fixture(scope="module")
def dims():
    return Dims(load_rules(REPO / "tech" / "rules.yaml"), load_template(REPO / "tech" / "template.yaml"))


def empty_board(dims):
    return Board(dims, WIDTH, HEIGHT, TRACKS, COLUMNS, [])


def right_of(box, gap, net="b", layer="Metal1"):
    left, bottom, right, top = box
    return Shape(layer, net, (right + gap, bottom, right + gap + (right - left), top))


def merged(board, layer, net):
    return db.Region([db.Box(*shape.box) for shape in board.shapes[layer] if shape.net == net]).merged()


# distance between boxes

@pytest.mark.parametrize("a, b, expected", [
    ((0, 0, 100, 100), (280, 0, 380, 100), 180),
    ((0, 0, 100, 100), (0, 275, 100, 375), 175),
    ((0, 0, 100, 100), (130, 140, 200, 200), 50),
    ((0, 0, 100, 100), (100, 0, 200, 100), 0),
    ((0, 0, 100, 100), (50, 50, 150, 150), 0),
])
def test_distance_is_symmetric(a, b, expected):
    assert distance(a, b) == pytest.approx(expected)
    assert distance(b, a) == pytest.approx(expected)


def test_distance_of_garbled_box_raises():
    with pytest.raises(IndexError):
        distance((0, 0, 100), (200, 0, 300, 100))


def test_touching_and_gap_in_both_orders():
    a, b = (0, 0, 200, 160), (300, 0, 500, 160)
    assert gap_between(a, b) == gap_between(b, a) == (200, 0, 300, 160)
    assert not touching(a, b) and not touching(b, a)

    beside = (200, 100, 400, 300)
    assert touching(a, beside) and touching(beside, a)

    corner = (200, 160, 400, 300)
    assert not touching(a, corner) and not touching(corner, a)
    assert gap_between(a, corner) is None


# spacing to other nets

@pytest.mark.parametrize("layer, rule", [("Metal1", "M1.b"), ("Metal2", "M2.b")])
@pytest.mark.parametrize("step, passes", [(0, True), (-5, False), (5, True)])
def test_clear_at_spacing(dims, layer, rule, step, passes):
    board = empty_board(dims)
    mine = Shape(layer, "a", (500, 500, 700, 700))
    board.add(right_of(mine.box, dims(rule) + step, layer=layer))

    assert board.clear(mine) is passes


@pytest.mark.parametrize("near, passes", [(180, True), (175, False)])
def test_clear_takes_least_distance_in_either_order(dims, near, passes):
    mine = Shape("Metal1", "a", (500, 500, 700, 700))
    close = right_of(mine.box, near)
    far = Shape("Metal1", "c", (500, 700 + 400, 700, 1300))
    for others in ((close, far), (far, close)):
        board = empty_board(dims)
        for other in others:
            board.add(other)
        assert board.clear(mine) is passes


def test_clear_ignores_metal_of_same_net(dims):
    board = empty_board(dims)
    mine = Shape("Metal1", "a", (500, 500, 700, 700))
    board.add(right_of(mine.box, 50, net="a"))

    assert board.clear(mine)


@pytest.mark.parametrize("step, passes", [(0, True), (-5, False)])
def test_via_of_same_net_keeps_spacing(dims, step, passes):
    board = empty_board(dims)
    via = Shape("Via1", "a", (500, 500, 690, 690))
    board.add(right_of(via.box, dims("V1.b") + step, net="a", layer="Via1"))

    assert board.clear(via) is passes


@pytest.mark.parametrize("layer, rule", [("Metal1", "M1.b"), ("Metal2", "M2.b"), ("Via1", "V1.b")])
@pytest.mark.parametrize("step, passes", [(0, True), (-5, False), (5, True)])
def test_clear_keeps_half_spacing_from_cell_sides(dims, layer, rule, step, passes):
    board = empty_board(dims)
    margin = dims(rule) // 2 + step

    assert board.clear(Shape(layer, "a", (margin, 500, margin + 200, 700))) is passes
    assert board.clear(Shape(layer, "a", (WIDTH - margin - 200, 500, WIDTH - margin, 700))) is passes


def test_clear_of_unknown_layer_raises(dims):
    with pytest.raises(KeyError):
        empty_board(dims).clear(Shape("Metal3", "a", (500, 500, 700, 700)))


# filling same-net gaps

@pytest.mark.parametrize("gap", [100, 175])
def test_fill_closes_narrow_gap(dims, gap):
    board = empty_board(dims)
    first = Shape("Metal1", "a", (200, 400, 400, 560))
    board.add(first)
    board.add(right_of(first.box, gap, net="a"))

    assert board.fill("a")
    assert merged(board, "Metal1", "a").count() == 1
    assert Shape("Metal1", "a", (400, 400, 400 + gap, 560)) in board.shapes["Metal1"]


def test_fill_leaves_gap_at_spacing(dims):
    board = empty_board(dims)
    first = Shape("Metal1", "a", (200, 400, 400, 560))
    board.add(first)
    board.add(right_of(first.box, dims("M1.b"), net="a"))

    assert board.fill("a")
    assert len(board.shapes["Metal1"]) == 2


@pytest.mark.parametrize("step, fills", [(0, True), (-5, False)])
def test_fill_refuses_filler_near_other_net(dims, step, fills):
    board = empty_board(dims)
    board.add(Shape("Metal1", "a", (200, 400, 400, 560)))
    board.add(Shape("Metal1", "a", (500, 400, 700, 560)))
    above = 560 + dims("M1.b") + step
    board.add(Shape("Metal1", "b", (400, above, 500, above + 200)))

    assert board.fill("a") is fills


def test_fill_ends_for_diagonal_pieces(dims):
    board = empty_board(dims)
    board.add(Shape("Metal1", "a", (200, 400, 400, 600)))
    board.add(Shape("Metal1", "a", (500, 700, 700, 900)))
    added = []

    def add(shape):
        added.append(shape)
        if len(added) > 10:
            raise RuntimeError("fill does not end")
        Board.add(board, shape)

    board.add = add
    assert board.fill("a")
    assert merged(board, "Metal1", "a").count() == 1


# routing

def tiny_board(dims):
    return Board(dims, 1440, 1680, TRACKS, COLUMNS, [])


def test_route_connects_two_terminals(dims):
    board = tiny_board(dims)
    net = Net("a", [{(1, 0, 0)}, {(1, 2, 0)}])

    assert route(board, [net], 4) == ["a"]
    wire = merged(board, "Metal1", "a")
    assert wire.count() == 1
    for x in (240, 1200):
        assert wire.interacting(db.Region(db.Box(x - 1, 419, x + 1, 421))).count() == 1


def test_route_names_net_blocked_by_wall(dims):
    board = tiny_board(dims)
    board.add(Shape("Metal1", "wall", (620, 0, 820, 1680)))
    board.freeze()
    nets = [Net("b", [{(1, 0, 1)}, {(1, 0, 2)}]), Net("a", [{(1, 0, 0)}, {(1, 2, 0)}])]

    with pytest.raises(RoutingError) as caught:
        route(board, nets, 4)
    assert caught.value.net == "a"
    assert "net a " in str(caught.value)


def test_route_of_terminal_off_board_raises(dims):
    with pytest.raises(IndexError):
        route(tiny_board(dims), [Net("a", [{(1, 0, 0)}, {(1, 7, 0)}])], 4)
