import sys
from pathlib import Path

import klayout.db as db
import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))

from kudice.dims import Dims  # noqa: E402
from kudice.route import (BLOCKED, METAL1, METAL2, POLY, Counter, GateColumn, Grid, Net, Router, RoutingError,  # noqa: E402
                          Shape, Sheet, cut_failures, distance)
from kudice.rules import load_rules  # noqa: E402
from kudice.template import load_template  # noqa: E402

WIDTH, HEIGHT = 2400, 2100
TRACKS = [420, 840, 1260, 1680]
GATE_STEP = 255
SEARCH = {"passes": 8, "present_cost": 0.5, "present_growth": 1.5, "present_ceiling": 1000, "history_cost": 2.0}


@pytest.fixture(scope="module")
def dims():
    return Dims(load_rules(REPO / "tech" / "rules.yaml"), load_template(REPO / "tech" / "template.yaml"))


def make_grid(dims, xs, ys=TRACKS, metal2=(), fixed=(), gates=None, pins=None, across=False):
    return Grid(dims, WIDTH, HEIGHT, xs, ys, metal2, across, gates or {}, list(fixed), pins)


def node(grid, column, track, layer=METAL1):
    return grid.node_of[(layer, column, track)]


def wire_of(grid, layer, first, second):
    """The wire element joining two nodes."""
    ends = {(layer,) + first, (layer,) + second}
    return next(index for index, element in enumerate(grid.elements) if element.kind == "wire" and set(element.nodes) == ends)


def pair_case(dims, xs):
    """Net a runs up column 0 from track 0 to 3, net b up column 1 from track 1 to 2, one gate step to the right."""
    grid = make_grid(dims, xs)
    nets = [Net("a", [{node(grid, 0, 0)}, {node(grid, 0, 3)}]), Net("b", [{node(grid, 1, 1)}, {node(grid, 1, 2)}])]
    return grid, nets


def clashes(grid, used, first, second):
    return [(mine, theirs) for mine in used[first] for theirs in used[second] if theirs in grid.elements[mine].conflicts]


def merged(sheet, net, layer="Metal1"):
    return db.Region([db.Box(*shape.box) for shape in sheet.shapes if shape.net == net and shape.layer == layer]).merged()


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


# conflict sets

@pytest.mark.parametrize("step, clash", [(335, True), (340, False)])
def test_metal1_nodes_conflict_below_metal1_spacing(dims, step, clash):
    grid = make_grid(dims, [600, 600 + step], ys=[420])
    left, right = node(grid, 0, 0), node(grid, 1, 0)

    assert (right in grid.elements[left].conflicts) is clash
    assert (left in grid.elements[right].conflicts) is clash


@pytest.mark.parametrize("step, clash", [(405, True), (410, False)])
def test_metal2_nodes_conflict_below_metal2_spacing(dims, step, clash):
    xs = [600, 600 + step]
    grid = make_grid(dims, xs, ys=[420], metal2=xs)
    left, right = node(grid, 0, 0, METAL2), node(grid, 1, 0, METAL2)

    assert (right in grid.elements[left].conflicts) is clash
    assert (left in grid.elements[right].conflicts) is clash


def test_conflict_set_holds_element_itself(dims):
    grid = make_grid(dims, [600, 1080])

    for index, element in enumerate(grid.elements):
        assert index in element.conflicts
        assert element.conflicts == sorted(element.conflicts)


# nets one gate step apart

def test_straight_routes_one_gate_step_apart_clash(dims):
    grid, _ = pair_case(dims, [600, 600 + GATE_STEP])
    mine = wire_of(grid, METAL1, (0, 1), (0, 2))
    theirs = wire_of(grid, METAL1, (1, 1), (1, 2))

    assert theirs in grid.elements[mine].conflicts


def test_router_keeps_nets_one_gate_step_apart_out_of_conflict(dims):
    grid, nets = pair_case(dims, [600, 600 + GATE_STEP, 600 + GATE_STEP + 480])
    used = Router(grid, nets, Counter(100000), SEARCH).run()[0]

    assert sorted(used) == ["a", "b"]
    assert not clashes(grid, used, "a", "b")
    assert not clashes(grid, used, "b", "a")


def test_routes_do_not_depend_on_order_of_nets(dims):
    xs = [600, 600 + GATE_STEP, 600 + GATE_STEP + 480]
    grid, nets = pair_case(dims, xs)
    forward = Router(grid, nets, Counter(100000), SEARCH).run()[0]
    grid, nets = pair_case(dims, xs)
    backward = Router(grid, nets[::-1], Counter(100000), SEARCH).run()[0]

    assert forward == backward


def test_router_fails_naming_net_when_both_need_one_narrow_place(dims):
    grid, nets = pair_case(dims, [600, 600 + GATE_STEP])

    with pytest.raises(RoutingError) as caught:
        Router(grid, nets, Counter(100000), SEARCH).run()
    assert caught.value.net in ("a", "b")
    assert f"net {caught.value.net} " in str(caught.value)
    assert not caught.value.spent


# work bounded by a count

@pytest.mark.parametrize("limit", [1, 5, 10])
def test_small_counter_is_spent_naming_net(dims, limit):
    grid, nets = pair_case(dims, [600, 600 + GATE_STEP, 600 + GATE_STEP + 480])
    counter = Counter(limit)

    with pytest.raises(RoutingError) as caught:
        Router(grid, nets, counter, SEARCH).run()
    assert caught.value.spent
    assert f"net {caught.value.net} " in str(caught.value)
    assert counter.used <= limit + 1


def test_large_counter_routes_within_its_limit(dims):
    grid, nets = pair_case(dims, [600, 600 + GATE_STEP, 600 + GATE_STEP + 480])
    counter = Counter(100000)

    assert sorted(Router(grid, nets, counter, SEARCH).run()[0]) == ["a", "b"]
    assert 0 < counter.used <= counter.limit


def test_terminal_walled_in_by_other_net_has_no_path(dims):
    # a ring of net wall 0.18 um clear of the terminal at column 1, track 0
    ring = [(780, 120, 1380, 160), (780, 680, 1380, 720), (780, 120, 820, 720), (1340, 120, 1380, 720)]
    grid = make_grid(dims, [600, 1080, 1560], fixed=[Shape("Metal1", "wall", box) for box in ring])
    inside = node(grid, 1, 0)
    assert grid.usable(inside, "a")

    with pytest.raises(RoutingError) as caught:
        Router(grid, [Net("a", [{inside}, {node(grid, 2, 3)}])], Counter(100000), SEARCH).run()
    assert caught.value.net == "a"
    assert "net a has no path" in str(caught.value)
    assert not caught.value.spent


# ownership against fixed shapes

def test_element_near_fixed_metal_of_one_net_is_owned_by_it(dims):
    grid = make_grid(dims, [600, 1080], ys=[420], fixed=[Shape("Metal1", "a", (700, 340, 800, 500))])

    assert grid.elements[node(grid, 0, 0)].owner == "a"
    assert grid.usable(node(grid, 0, 0), "a")
    assert not grid.usable(node(grid, 0, 0), "b")


def test_element_between_fixed_metal_of_two_nets_is_blocked(dims):
    fixed = [Shape("Metal1", "a", (460, 340, 550, 500)), Shape("Metal1", "b", (780, 340, 870, 500))]
    for order in (fixed, fixed[::-1]):
        grid = make_grid(dims, [600, 1200], ys=[420], fixed=order)
        assert grid.elements[node(grid, 0, 0)].owner is BLOCKED
        assert grid.elements[node(grid, 1, 0)].owner is None


@pytest.mark.parametrize("x, blocked", [(165, True), (170, False), (WIDTH - 170, False), (WIDTH - 165, True)])
def test_element_within_half_spacing_of_cell_side_is_blocked(dims, x, blocked):
    # the Metal1 node is 0.16 um wide, half of M1.b is 0.09 um
    grid = make_grid(dims, [x], ys=[420])

    assert (grid.elements[node(grid, 0, 0)].owner is BLOCKED) is blocked


@pytest.mark.parametrize("gap, blocked", [(65, True), (70, False)])
def test_gate_contact_within_gate_spacing_of_activ_is_blocked(dims, gap, blocked):
    # the poly pad reaches 0.15 um from the contact centre
    x, y = 600, 420
    activ = Shape("Activ", None, (400, y + 150 + gap, 800, y + 1000), (x,))
    grid = make_grid(dims, [x], ys=[y], gates={x: GateColumn("g", 65, [0])}, fixed=[activ])
    contact = next(element for element in grid.elements if element.kind == "contact")

    assert (contact.owner is BLOCKED) is blocked
    if not blocked:
        assert contact.owner == "g"


# pin bars

def pin_case(dims):
    """A pin bar for net a on the middle Metal2 column; the Metal2 nodes beside it stand 0.205 um and 0.21 um from its Metal2."""
    x = 1080
    xs = [x - 405, x, x + 410]
    grid = make_grid(dims, xs, metal2=xs, across=True, pins={"a": ([x], 2)})
    return grid, x


def test_router_reaches_pin_bar_on_its_column(dims):
    grid, x = pin_case(dims)
    router = Router(grid, [Net("a", [{node(grid, 0, 3)}], 2)], Counter(100000), SEARCH)
    used = router.run()[0]
    bar = grid.elements[router.bars["a"]]

    assert bar.kind == "bar"
    assert router.bars["a"] in used["a"]
    left, bottom, right, top = bar.shapes[0][1]
    assert (left + right) // 2 == x
    assert len([y for y in TRACKS if bottom < y < top]) == 2


def test_pin_bar_keeps_metal2_clear_within_spacing_only(dims):
    grid, _ = pin_case(dims)
    router = Router(grid, [Net("a", [{node(grid, 0, 3)}], 2)], Counter(100000), SEARCH)
    router.run()
    bar = grid.elements[router.bars["a"]]
    _, bottom, _, top = bar.shapes[1][1]
    tracks = [track for track, y in enumerate(TRACKS) if bottom < y < top]

    for track in tracks:
        assert node(grid, 0, track, METAL2) in bar.conflicts
        assert node(grid, 2, track, METAL2) not in bar.conflicts


def test_pin_with_every_bar_place_blocked_has_no_path(dims):
    xs = [600, 1080]
    grid = make_grid(dims, xs, metal2=xs, across=True, pins={"a": ([1080], 2)},
                     fixed=[Shape("Metal1", "b", (1180, 0, 1240, HEIGHT))])
    assert all(grid.elements[site].owner is BLOCKED for site in grid.bars["a"])

    with pytest.raises(RoutingError) as caught:
        Router(grid, [Net("a", [{node(grid, 0, 0)}], 2)], Counter(100000), SEARCH).run()
    assert caught.value.net == "a"


# gap filling and area growth

def sheet_of(dims, shapes):
    return Sheet(make_grid(dims, [600], ys=[420]), shapes)


@pytest.mark.parametrize("gap", [100, 175])
def test_fill_closes_gap_narrower_than_spacing(dims, gap):
    sheet = sheet_of(dims, [Shape("Metal1", "a", (200, 400, 400, 560)), Shape("Metal1", "a", (400 + gap, 400, 600 + gap, 560))])

    assert sheet.fill("a", "Metal1") == []
    assert merged(sheet, "a").count() == 1
    assert Shape("Metal1", "a", (400, 400, 400 + gap, 560)) in sheet.shapes


@pytest.mark.parametrize("dx, dy, fails", [(55, 140, True), (140, 55, True), (125, 125, True), (130, 130, False)])
def test_fill_reports_corners_nearer_than_spacing(dims, dx, dy, fails):
    sheet = sheet_of(dims, [Shape("Metal1", "a", (200, 400, 400, 560)), Shape("Metal1", "a", (400 + dx, 560 + dy, 600 + dx, 720 + dy))])

    failures = sheet.fill("a", "Metal1")
    assert bool(failures) is fails
    assert all(blockers == set() for _, blockers in failures)


@pytest.mark.parametrize("overlap, fails", [(50, True), (0, False)])
def test_fill_reports_corners_that_overlap_in_a_narrow_neck(dims, overlap, fails):
    # two boxes that share only a corner square leave a neck narrower than M1.a, unless they also share an edge
    second = (400 - overlap, 560 - overlap, 600 - overlap, 720 - overlap) if overlap else (400, 400, 600, 560)
    sheet = sheet_of(dims, [Shape("Metal1", "a", (200, 400, 400, 560)), Shape("Metal1", "a", second)])

    assert bool(sheet.fill("a", "Metal1")) is fails


def test_fill_leaves_gap_at_spacing_open(dims):
    space = dims("M1.b")
    sheet = sheet_of(dims, [Shape("Metal1", "a", (200, 400, 400, 560)), Shape("Metal1", "a", (400 + space, 400, 600 + space, 560))])

    assert sheet.fill("a", "Metal1") == []
    assert len(sheet.shapes) == 2


@pytest.mark.parametrize("step, fills", [(0, True), (-5, False)])
def test_fill_refuses_filler_near_other_net(dims, step, fills):
    above = 560 + dims("M1.b") + step
    sheet = sheet_of(dims, [Shape("Metal1", "a", (200, 400, 400, 560)), Shape("Metal1", "a", (500, 400, 700, 560)),
                            Shape("Metal1", "b", (400, above, 500, above + 200))])

    failures = sheet.fill("a", "Metal1")
    assert (failures == []) is fills
    if not fills:
        assert [blockers for _, blockers in failures] == [{None}]


def test_grow_lengthens_small_piece_to_least_area(dims):
    least = dims("M1.d")
    sheet = sheet_of(dims, [Shape("Metal1", "a", (1000, 800, 1400, 960))])

    assert sheet.grow("a", "Metal1", least) == []
    region = merged(sheet, "a")
    assert region.count() == 1
    assert region.area() >= least


@pytest.mark.parametrize("blocker, grown", [
    ((1740, 800, 1900, 960), (835, 800, 1400, 960)),
    ((600, 800, 660, 960), (1000, 800, 1565, 960)),
])
def test_grow_takes_free_end_on_either_side(dims, blocker, grown):
    sheet = sheet_of(dims, [Shape("Metal1", "a", (1000, 800, 1400, 960)), Shape("Metal1", "b", blocker)])

    assert sheet.grow("a", "Metal1", dims("M1.d")) == []
    assert merged(sheet, "a").bbox() == db.Box(*grown)


@pytest.mark.parametrize("right, left, grows", [(1745, 655, True), (1740, 660, False)])
def test_grow_refuses_when_both_ends_blocked(dims, right, left, grows):
    blockers = [Shape("Metal1", "b", (right, 800, 1900, 960)), Shape("Metal1", "b", (500, 800, left, 960))]
    sheet = sheet_of(dims, [Shape("Metal1", "a", (1000, 800, 1400, 960))] + blockers)

    failures = sheet.grow("a", "Metal1", dims("M1.d"))
    assert (failures == []) is grows
    if not grows:
        assert failures == [((1000, 800, 1400, 960), {None})]


@pytest.mark.parametrize("layer, rule", [("Metal1", "M1.b"), ("Metal2", "M2.b")])
@pytest.mark.parametrize("step, passes", [(0, True), (-5, False), (5, True)])
def test_clear_at_spacing(dims, layer, rule, step, passes):
    gap = dims(rule) + step
    sheet = sheet_of(dims, [Shape(layer, "b", (700 + gap, 500, 900 + gap, 700))])

    assert sheet.clear(Shape(layer, "a", (500, 500, 700, 700))) is passes


@pytest.mark.parametrize("near, passes", [(180, True), (175, False)])
def test_clear_takes_least_distance_in_either_order(dims, near, passes):
    close = Shape("Metal1", "b", (700 + near, 500, 900 + near, 700))
    far = Shape("Metal1", "c", (500, 1100, 700, 1300))
    for others in ([close, far], [far, close]):
        assert sheet_of(dims, others).clear(Shape("Metal1", "a", (500, 500, 700, 700))) is passes


def test_clear_ignores_metal_of_same_net(dims):
    sheet = sheet_of(dims, [Shape("Metal1", "a", (750, 500, 950, 700))])

    assert sheet.clear(Shape("Metal1", "a", (500, 500, 700, 700)))


@pytest.mark.parametrize("layer, rule", [("Metal1", "M1.b"), ("Metal2", "M2.b")])
@pytest.mark.parametrize("step, passes", [(0, True), (-5, False), (5, True)])
def test_clear_keeps_half_spacing_from_cell_sides(dims, layer, rule, step, passes):
    sheet = sheet_of(dims, [])
    margin = dims(rule) // 2 + step

    assert sheet.clear(Shape(layer, "a", (margin, 500, margin + 200, 700))) is passes
    assert sheet.clear(Shape(layer, "a", (WIDTH - margin - 200, 500, WIDTH - margin, 700))) is passes


# missing or garbled input

def test_terminal_off_grid_raises(dims):
    grid = make_grid(dims, [600, 1080])

    with pytest.raises(IndexError):
        Router(grid, [Net("a", [{node(grid, 0, 0)}, {len(grid.elements) + 7}])], Counter(1000), SEARCH).run()


def test_net_without_terminals_raises(dims):
    with pytest.raises(ValueError):
        Router(make_grid(dims, [600, 1080]), [Net("a", [])], Counter(1000), SEARCH).run()


def test_pin_bar_off_the_columns_raises(dims):
    with pytest.raises(ValueError):
        make_grid(dims, [600, 1080], metal2=[600, 1080], pins={"a": ([1560], 2)})


def test_gate_track_off_grid_raises(dims):
    with pytest.raises(IndexError):
        make_grid(dims, [600], gates={600: GateColumn("g", 65, [len(TRACKS)])})


def test_two_nets_of_one_name_raise(dims):
    grid = make_grid(dims, [600, 1080])
    nets = [Net("a", [{node(grid, 0, 0)}, {node(grid, 0, 3)}]), Net("a", [{node(grid, 1, 0)}, {node(grid, 1, 3)}])]

    with pytest.raises(ValueError):
        Router(grid, nets, Counter(1000), SEARCH).run()


def test_fixed_shape_on_unknown_layer_raises(dims):
    with pytest.raises(ValueError):
        make_grid(dims, [600, 1080], fixed=[Shape("Metall", "b", (500, 0, 700, HEIGHT))])


# least-area landings inside the graph

def area(shapes, layer):
    return db.Region([db.Box(*box) for name, box in shapes if name == layer]).merged().area()


def test_every_via_and_contact_variant_meets_least_area_on_its_own(dims):
    x = 1080
    grid = make_grid(dims, [x], metal2=[x], across=True, gates={x: GateColumn("g", 65, [1, 2])})
    vias = [element for element in grid.elements if element.kind == "via"]
    contacts = [element for element in grid.elements if element.kind == "contact"]

    assert len(vias) == 3 * len(TRACKS) and len(contacts) == 2
    for element in vias:
        assert area(element.shapes, "Metal1") >= dims("M1.d") and area(element.shapes, "Metal2") >= dims("M2.d")
    for element in contacts:
        assert area(element.shapes, "Metal1") >= dims("M1.d")
    pads = [grid.via_shapes(x, 840, False), grid.contact_shapes(x, 840)]
    assert area(pads[0], "Metal1") < dims("M1.d") and area(pads[0], "Metal2") < dims("M2.d")
    assert area(pads[1], "Metal1") < dims("M1.d")


def test_every_shape_of_the_graph_is_on_the_manufacturing_grid(dims):
    xs = [600, 855, 1080, 1335, 1560]
    grid = make_grid(dims, xs, metal2=[1080, 1560], across=True, gates={855: GateColumn("g", 65, [1, 2]), 1335: GateColumn("h", 65, [1, 2])})

    assert any(element.kind == "contact" and element.nodes[1][1] != element.nodes[0][1] for element in grid.elements)
    off = [(element.kind, layer, box) for element in grid.elements for layer, box in element.shapes
           if any(value % dims.grid for value in box)]
    assert off == []


def test_lone_via_takes_its_landing_inside_the_graph(dims):
    # the Metal1 node on the column 0.4 um to the right is clear of the via's pad but not of its landing
    x = 600
    grid = make_grid(dims, [x, x + 400], metal2=[x])
    lower, upper, beside = node(grid, 0, 1), node(grid, 0, 1, METAL2), node(grid, 1, 1)
    pad = dict((layer, box) for layer, box in grid.via_shapes(x, TRACKS[1], False))
    assert distance(pad["Metal1"], grid.elements[beside].shapes[0][1]) >= dims("M1.b")

    router = Router(grid, [Net("a", [{lower}, {upper}])], Counter(100000), SEARCH)
    used, sheet = router.run()
    via = next(index for index in used["a"] if grid.elements[index].kind == "via")

    assert beside in grid.elements[via].conflicts
    assert merged(sheet, "a").area() >= dims("M1.d")
    assert merged(sheet, "a", "Metal2").area() >= dims("M2.d")
    assert len(sheet.shapes) == len([shape for index in used["a"] for shape in grid.elements[index].shapes])


def test_landing_near_fixed_metal_of_another_net_is_closed_to_others_but_another_is_left(dims):
    # the Metal2 of a via along the track grows 0.43 um to one side, and net b's Metal2 stands 0.6 um to the right
    x = 1080
    fixed = [Shape("Metal2", "b", (x + 600, TRACKS[1] - 100, x + 700, TRACKS[1] + 100))]
    grid = make_grid(dims, [x], metal2=[x], across=True, fixed=fixed)
    vias = [index for index, element in enumerate(grid.elements) if element.kind == "via" and element.nodes[0] == (METAL1, 0, 1)]

    assert len(vias) == 3
    assert [grid.usable(index, "a") for index in vias] == [True, True, False]
    assert [grid.usable(index, "b") for index in vias] == [True, True, True]


# fillers blocked by other nets are contests

def test_blocked_growth_rips_up_the_net_in_its_way_and_is_resolved(dims):
    # net a joins two small stubs on track 1 and must grow, net c's fixed metal blocks the left end, and net b's
    # straight route up column 2 blocks the right end until b takes the detour by column 3
    xs = [600, 940, 1280, 1760]
    stubs = [Shape("Metal1", "a", (520, 760, 680, 920)), Shape("Metal1", "a", (860, 760, 1020, 920)),
             Shape("Metal1", "c", (250, 760, 330, 920))]
    grid = make_grid(dims, xs, fixed=stubs)
    nets = [Net("a", [{node(grid, 0, 1)}, {node(grid, 1, 1)}]), Net("b", [{node(grid, 2, 0)}, {node(grid, 2, 3)}])]
    router = Router(grid, nets, Counter(100000), SEARCH)

    used, sheet = router.run()

    assert router.counts[0] == 2 and router.counts[-1] == 0
    assert not clashes(grid, used, "a", "b")
    assert merged(sheet, "a").area() >= dims("M1.d")
    assert not [index for index in used["b"] if grid.point(index)[0] == xs[2] and grid.point(index)[1] == TRACKS[1]]


def test_blocked_filler_raises_history_near_it_only(dims):
    grid, nets = pair_case(dims, [600, 600 + GATE_STEP, 600 + GATE_STEP + 480])
    router = Router(grid, nets, Counter(100000), SEARCH)
    router.occupy("a", [node(grid, 0, 0), wire_of(grid, METAL1, (0, 0), (0, 1)), node(grid, 0, 1)])
    router.occupy("b", [node(grid, 2, 2), wire_of(grid, METAL1, (2, 2), (2, 3)), node(grid, 2, 3)])

    nets = router.blocked([("a", (700, 340, 760, 500), ["b"]), ("a", (700, 340, 760, 500), [])])

    assert nets == ["a", "b"]
    assert router.history.get(node(grid, 0, 0)) == 2
    assert node(grid, 2, 3) not in router.history


# an uncontested net gives way when the count stalls

STEADY = dict(SEARCH, passes=12, present_cost=0.5, present_growth=1.0, history_cost=0.0)


def holder_case(dims):
    """b and c both need column 0; a holds column 1 uncontested, though column 2 serves it as well, and b can leave
    column 0 only by column 1."""
    grid = make_grid(dims, [600, 1080, 1560])
    nets = [Net("a", [{node(grid, 1, 0), node(grid, 2, 0)}, {node(grid, 1, 3), node(grid, 2, 3)}]),
            Net("b", [{node(grid, 0, 0)}, {node(grid, 0, 3)}]), Net("c", [{node(grid, 0, 1)}, {node(grid, 0, 2)}])]
    return grid, nets


def test_contested_net_takes_the_holder_that_its_search_would_cross(dims):
    grid, nets = holder_case(dims)
    router = Router(grid, nets, Counter(100000), dict(STEADY, passes=1))
    with pytest.raises(RoutingError):
        router.run()
    assert node(grid, 1, 1) in router.used["a"]
    assert router.contested() == ["b", "c"]

    assert router.give_way(["b", "c"], 0.5) == ["a"]
    assert router.give_way(["c"], 0.5) == ["b"]


@pytest.mark.parametrize("stall, routes", [(0, False), (3, True)])
def test_holder_gives_way_only_after_the_count_stalls(dims, stall, routes):
    grid, nets = holder_case(dims)
    router = Router(grid, nets, Counter(100000), dict(STEADY, stall=stall))

    if not routes:
        with pytest.raises(RoutingError):
            router.run()
        assert router.counts == [2] * 12
        return
    used, _ = router.run()
    assert router.counts[:4] == [2, 2, 2, 2]
    assert node(grid, 1, 1) in used["b"] and node(grid, 2, 1) in used["a"]
    for first, second in (("a", "b"), ("b", "c"), ("a", "c")):
        assert not clashes(grid, used, first, second)


# gate contacts beside a riser

def test_contact_beside_metal1_of_another_net_moves_off_its_column(dims):
    # a riser of net r on the source column 0.255 um left of gate g closes every centred contact of g
    x = 1080
    riser = Shape("Metal1", "r", (x - 255 - 80, 0, x - 255 + 80, HEIGHT))
    grid = make_grid(dims, [x - 255, x, x + 255], gates={x: GateColumn("g", 65, [1, 2])}, fixed=[riser])
    contacts = [index for index, element in enumerate(grid.elements) if element.kind == "contact"]
    centred = [index for index in contacts if grid.elements[index].nodes[1][1] == 1]
    moved = [index for index in contacts if grid.elements[index].nodes[1][1] == 2]

    assert centred and not any(grid.usable(index, "g") for index in centred)
    assert moved and all(grid.usable(index, "g") for index in moved)
    for index in moved:
        metal1 = [box for layer, box in grid.elements[index].shapes if layer == "Metal1"]
        assert min(distance(box, riser.box) for box in metal1) == dims("M1.b")
        assert area(grid.elements[index].shapes, "Metal1") >= dims("M1.d")

    used, _ = Router(grid, [Net("g", [{node(grid, 1, 1, POLY), node(grid, 1, 2, POLY)}, {node(grid, 2, 0)}])],
                     Counter(100000), SEARCH).run()
    assert set(used["g"]) & set(moved)


@pytest.mark.parametrize("step, fails", [(335, True), (340, False)])
def test_two_contacts_of_one_net_closer_than_their_spacing_fail(dims, step, fails):
    grid = make_grid(dims, [600, 600 + step], gates={600: GateColumn("g", 65, [1]), 600 + step: GateColumn("g", 65, [1])})
    pair = [index for index, element in enumerate(grid.elements) if element.kind == "contact" and element.nodes[1][1] == element.nodes[0][1]]

    found = cut_failures(grid, {"g": pair})
    assert bool(found) is fails
    if fails:
        assert [(net, blockers) for net, _, blockers in found] == [("g", [])]
    assert cut_failures(grid, {"g": pair[:1], "h": pair[1:]}) == []
