import klayout.db as kdb
import pytest

from laven import route, tech
from laven.build import new_layout
from laven.shapes import layer_index


@pytest.fixture
def layout():
    return new_layout()


@pytest.fixture
def cell(layout):
    return layout.create_cell("route_test")


def boxes(cell, layer):
    return [shape.bbox() for shape in cell.shapes(layer_index(cell.layout(), layer)).each()]


# PATHS
def test_path_draws_each_step_carried_half_a_width_past_its_ends(cell):
    drawn = route.path(cell, "Metal2", [(0, 0), (0, 5000), (3000, 5000)], 300)
    assert drawn == [kdb.Box(-150, -150, 150, 5150), kdb.Box(-150, 4850, 3150, 5150)]
    assert boxes(cell, "Metal2") == drawn


def test_path_off_the_grid_fails(cell):
    with pytest.raises(route.RouteError, match="off the 5 nm grid"):
        route.path(cell, "Metal3", [(0, 0), (1002, 0)], 300)


def test_path_on_an_unknown_layer_fails(cell):
    with pytest.raises(route.RouteError, match="layer 'Metal9' is unknown"):
        route.path(cell, "Metal9", [(0, 0), (1000, 0)], 300)


def test_diagonal_path_fails(cell):
    with pytest.raises(route.RouteError, match="diagonal"):
        route.path(cell, "Metal4", [(0, 0), (1000, 1000)], 300)


def test_path_of_one_point_fails(cell):
    with pytest.raises(route.RouteError, match="two points or more"):
        route.path(cell, "Metal4", [(0, 0)], 300)


def test_path_just_below_the_least_width_fails(cell):
    least = tech.rule_nm("Mn.a")
    route.path(cell, "Metal4", [(0, 0), (1000, 0)], least)
    with pytest.raises(route.RouteError, match="below the least Metal4 width"):
        route.path(cell, "Metal4", [(0, 0), (1000, 0)], least - 10)


def test_resistance_of_a_path_by_hand():
    # 20 um and 5 um of Metal3, 0.5 um wide: 50 squares at 88 mohm/sq
    points = [(0, 0), (20000, 0), (20000, 5000)]
    assert route.resistance("Metal3", points, 500) == pytest.approx(50 * 0.088)
    # Metal1's sheet is 110 mohm/sq, so the same path costs more there
    assert route.resistance("Metal1", points, 500) == pytest.approx(50 * 0.110)


def test_resistance_of_a_garbled_path_fails():
    with pytest.raises(route.RouteError):
        route.resistance("Metal3", [(0, 0), (100, 100)], 500)
    with pytest.raises(route.RouteError, match="must be positive"):
        route.resistance("Metal3", [(0, 0), (100, 0)], 0)


# VIAS
def test_via_between_adjacent_metals_is_centred(cell):
    cut, below, above = route.via(cell, "Metal2", "Metal3", 1000, 1000)
    size = tech.rule_nm("Vn.a")
    assert cut == kdb.Box(1000 - size // 2, 1000 - size // 2, 1000 + size // 2, 1000 + size // 2)
    assert below.width() == size + 2 * tech.rule_nm("Vn.c1")
    assert boxes(cell, "Via2") == [cut]


def test_via_between_metals_that_are_not_adjacent_fails(cell):
    with pytest.raises(route.RouteError, match="no via joins Metal1 and Metal3"):
        route.via(cell, "Metal1", "Metal3", 0, 0)


def test_via_stack_draws_every_cut_and_the_pads_between(cell):
    cuts = route.via_stack(cell, 0, 0, "Metal1", "Metal4")
    assert len(cuts) == 3
    for layer in ("Via1", "Via2", "Via3"):
        assert len(boxes(cell, layer)) == 1
    for layer in ("Metal2", "Metal3"):
        assert boxes(cell, layer) == [kdb.Box(-200, -200, 200, 200)]
    assert boxes(cell, "Metal1") == [] and boxes(cell, "Metal4") == []


def test_via_stack_downward_fails(cell):
    with pytest.raises(route.RouteError, match="runs upward"):
        route.via_stack(cell, 0, 0, "Metal4", "Metal2")


# STRAPS
def test_strap_bends_once(cell):
    drawn = route.strap(cell, "Metal3", kdb.Box(0, 0, 400, 400), kdb.Box(5000, 3000, 5400, 3400), 300, bend="y")
    assert drawn == [kdb.Box(50, 50, 350, 3350), kdb.Box(50, 3050, 5350, 3350)]


def test_strap_with_an_unknown_bend_fails(cell):
    with pytest.raises(route.RouteError, match="bend 'z'"):
        route.strap(cell, "Metal3", kdb.Box(0, 0, 400, 400), kdb.Box(5000, 3000, 5400, 3400), 300, bend="z")


# JOINED SHAPES AND PIN ACCESS
def test_joined_follows_vias_and_not_neighbours():
    regions = {name: kdb.Region() for name in ("Metal1", "Metal2", "Via1")}
    regions["Metal1"].insert(kdb.Box(0, 0, 2000, 300))
    regions["Via1"].insert(kdb.Box(1800, 50, 1990, 240))
    regions["Metal2"].insert(kdb.Box(1700, 0, 2000, 4000))
    regions["Metal2"].insert(kdb.Box(2500, 0, 2800, 4000))
    found = route.joined(regions, "Metal1", kdb.Box(0, 0, 2000, 300))
    assert found["Metal2"] == [kdb.Box(1700, 0, 2000, 4000)]


def test_access_keeps_the_pads_clear_of_other_shapes():
    pin = kdb.Box(0, 0, 3000, 380)
    blocker = kdb.Region(kdb.Box(0, 0, 1400, 380))  # Metal4 over the left part of the pin
    found = route.access({"Metal4": blocker}, pin, "Metal3", "Metal4", [0, 600, 1200, 1800, 2400, 3000], 600, 0)
    assert found
    space = route.least_space("Metal4")
    for x, y, column_x, row_y in found:
        assert x - route.PAD // 2 >= 1400 + space
        assert abs(x - column_x) <= 300 and abs(y - row_y) <= 300


def test_access_with_no_room_finds_nothing():
    pin = kdb.Box(0, 0, 3000, 380)
    blocker = kdb.Region(kdb.Box(-1000, -1000, 4000, 1000))
    assert route.access({"Metal4": blocker}, pin, "Metal3", "Metal4", [0, 600, 1200], 600, 0) == []


# GRID ROUTER
def test_grid_pitch_just_below_the_space_fails():
    space = route.least_space("Metal4")
    route.Grid((0, 0), 4, 4, 300 + space + 5, 300)
    with pytest.raises(route.RouteError, match="below the space"):
        route.Grid((0, 0), 4, 4, 300 + space - 5, 300)


def test_grid_on_metals_that_are_not_adjacent_fails():
    with pytest.raises(route.RouteError, match="no via joins Metal3 and Metal5"):
        route.Grid((0, 0), 4, 4, 600, 300, layers=("Metal3", "Metal5"))


def test_grid_routes_around_a_block_and_keeps_nets_apart(cell):
    grid = route.Grid((0, 0), 20, 20, 600, 300)
    grid.block("Metal4", kdb.Box(3000, 0, 3300, 9000))
    first = grid.route("a", [("Metal4", 0, 5), ("Metal4", 19, 5)])
    second = grid.route("b", [("Metal4", 0, 6), ("Metal4", 19, 6)])
    nodes_a = {node for found in first for node in found}
    nodes_b = {node for found in second for node in found}
    assert not nodes_a & nodes_b
    assert all(grid.owner(*node) != route.BLOCKED for node in nodes_a | nodes_b)
    drawn = grid.draw(cell, first + second)
    assert drawn and boxes(cell, "Via4")


def test_grid_with_a_walled_terminal_fails():
    grid = route.Grid((0, 0), 10, 10, 600, 300)
    for layer in ("Metal4", "Metal5"):
        grid.block(layer, kdb.Box(2000, -1000, 2600, 7000))
    with pytest.raises(route.RouteError, match="no free path"):
        grid.route("a", [("Metal4", 0, 2), ("Metal4", 9, 2)])


def test_grid_terminal_of_another_net_fails():
    grid = route.Grid((0, 0), 10, 10, 600, 300)
    grid.route("a", [("Metal4", 0, 2), ("Metal4", 5, 2)])
    with pytest.raises(route.RouteError, match="is taken"):
        grid.route("b", [("Metal4", 3, 2), ("Metal4", 3, 8)])


def test_second_vias_stand_beside_free_vias_only(cell):
    grid = route.Grid((0, 0), 10, 10, 600, 300)
    found = grid.route("a", [("Metal4", 0, 2), ("Metal5", 5, 8)])
    vias = [before for steps in found for before, after in zip(steps, steps[1:]) if before[1:] == after[1:]]
    assert len(vias) == 1
    pairs = grid.second_vias("a", found)
    assert len(pairs) == 1
    node, beside = pairs[0]
    assert abs(node[0] - beside[0]) + abs(node[1] - beside[1]) == 1
    grid.draw(cell, found)
    grid.draw_second_vias(cell, pairs)
    assert len(boxes(cell, "Via4")) == 2

    walled = route.Grid((0, 0), 10, 10, 600, 300)
    found = walled.route("a", [("Metal4", 0, 2), ("Metal5", 5, 8)])
    (column, row), = [before[1:] for steps in found for before, after in zip(steps, steps[1:])
                      if before[1:] == after[1:]]
    for step_column, step_row in ((1, 0), (-1, 0), (0, 1), (0, -1)):
        x, y = walled.point(column + step_column, row + step_row)
        for level, layer in enumerate(walled.layers):
            if walled.owner(level, column + step_column, row + step_row) == route.FREE:
                walled.block(layer, kdb.Box(x - 10, y - 10, x + 10, y + 10))
    assert walled.second_vias("a", found) == []
