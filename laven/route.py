"""Metal paths, via stacks and straps between pins of placed cells, and a two-layer grid router."""

import heapq
from dataclasses import dataclass, field

import klayout.db as kdb

from laven import tech
from laven.shapes import layer_index

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")
VIAS = ("Via1", "Via2", "Via3", "Via4", "TopVia1")  # VIAS[i] joins METALS[i] and METALS[i + 1]

# Typical sheet resistance in mohm/sq, process specification section 2.13
SHEET_MOHM = {"Metal1": 110, "Metal2": 88, "Metal3": 88, "Metal4": 88, "Metal5": 88, "TopMetal1": 18}

PAD = 400  # nm, square pads of a via stack, above the least metal area of Metal2 to Metal5


class RouteError(ValueError):
    pass


# RULES
def metal_level(layer):
    if layer not in METALS:
        raise RouteError(f"layer {layer!r} is unknown; the routing layers are {', '.join(METALS)}")
    return METALS.index(layer)


def least_width(layer):
    if layer == "Metal1":
        return tech.rule_nm("M1.a")
    if layer == "TopMetal1":
        return tech.rule_nm("TM1.a")
    return tech.rule_nm("Mn.a")


def least_space(layer):
    if layer == "Metal1":
        return tech.rule_nm("M1.b")
    if layer == "TopMetal1":
        return tech.rule_nm("TM1.b")
    return tech.rule_nm("Mn.b")


def cut_rules(via):
    """(size, enclosure below, enclosure above) of one cut, the endcap enclosure where the rules give two."""
    if via == "Via1":
        return tech.rule_nm("V1.a"), tech.rule_nm("V1.c1"), tech.rule_nm("Vn.c1")
    if via == "TopVia1":
        return tech.rule_nm("TV1.a"), tech.rule_nm("TV1.c"), tech.rule_nm("TV1.d")
    return tech.rule_nm("Vn.a"), tech.rule_nm("Vn.c1"), tech.rule_nm("Vn.c1")


def check_grid(*values):
    grid = tech.grid_nm()
    for value in values:
        if not isinstance(value, int) or value % grid:
            raise RouteError(f"coordinate {value!r} nm is off the {grid} nm grid")


def box(cell, layer, x1, y1, x2, y2):
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((y1, y2))
    check_grid(x1, y1, x2, y2)
    shape = kdb.Box(x1, y1, x2, y2)
    cell.shapes(layer_index(cell.layout(), layer)).insert(shape)
    return shape


# PATHS
def segments(points):
    """Consecutive point pairs of a Manhattan path; a diagonal step or a lone point is refused."""
    if len(points) < 2:
        raise RouteError(f"a path needs two points or more, not {len(points)}")
    pairs = list(zip(points, points[1:]))
    for (x1, y1), (x2, y2) in pairs:
        if x1 != x2 and y1 != y2:
            raise RouteError(f"the step from ({x1}, {y1}) to ({x2}, {y2}) is diagonal; paths run along x or y")
    return pairs


def path(cell, layer, points, width):
    """Rectangles of `width` along the points, each end carried width/2 past its point; returns the boxes."""
    metal_level(layer)
    check_grid(width, *(value for point in points for value in point))
    if width < least_width(layer):
        raise RouteError(f"width {width} nm is below the least {layer} width of {least_width(layer)} nm")
    if width % (2 * tech.grid_nm()):
        raise RouteError(f"width {width} nm is not an even number of grid steps, so its edges leave the grid")
    half = width // 2
    return [box(cell, layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)
            for (x1, y1), (x2, y2) in segments(points)]


def length(points):
    return sum(abs(x2 - x1) + abs(y2 - y1) for (x1, y1), (x2, y2) in segments(points))


def resistance(layer, points, width):
    """Ohms of a path drawn by path(): its length over its width in squares, at the typical sheet resistance."""
    metal_level(layer)
    if width <= 0:
        raise RouteError(f"width {width} nm must be positive")
    return length(points) / width * SHEET_MOHM[layer] / 1000


# VIAS
def via_name(lower, upper):
    low, high = metal_level(lower), metal_level(upper)
    if high != low + 1:
        raise RouteError(f"no via joins {lower} and {upper}; a via joins adjacent metals")
    return VIAS[low]


def via(cell, lower, upper, x, y):
    """One cut between adjacent metals centred on (x, y); returns the cut and the least pads below and above."""
    name = via_name(lower, upper)
    size, below, above = cut_rules(name)
    check_grid(x, y, x - size // 2)
    half = size // 2
    cut = box(cell, name, x - half, y - half, x + half, y + half)
    return cut, cut.enlarged(below, below), cut.enlarged(above, above)


def via_stack(cell, x, y, bottom, top, pad=PAD):
    """Cuts from `bottom` to `top` centred on (x, y), with square pads of `pad` on the metals between them.

    The end metals get no pad; the caller's shapes there must enclose the cuts. Returns the cuts.
    """
    low, high = metal_level(bottom), metal_level(top)
    if high <= low:
        raise RouteError(f"a via stack runs upward, not from {bottom} to {top}")
    check_grid(x, y, pad // 2)
    cuts = []
    for level in range(low, high):
        cut, _, _ = via(cell, METALS[level], METALS[level + 1], x, y)
        cuts.append(cut)
        if level + 1 < high:
            half = max(pad // 2, enclosing_half(level + 1))
            box(cell, METALS[level + 1], x - half, y - half, x + half, y + half)
    return cuts


def enclosing_half(level):
    """Half the least square pad of METALS[level] that encloses the cuts below and above it."""
    halves = []
    if level > 0:
        size, _, above = cut_rules(VIAS[level - 1])
        halves.append(size // 2 + above)
    if level < len(VIAS):
        size, below, _ = cut_rules(VIAS[level])
        halves.append(size // 2 + below)
    grid = tech.grid_nm()
    return -(-max(halves) // grid) * grid


# STRAPS
def centre(shape):
    point = shape.center()
    grid = tech.grid_nm()
    return point.x - point.x % grid, point.y - point.y % grid


def strap(cell, layer, first, second, width, bend="x"):
    """A path from the centre of box `first` to that of `second`: straight, or one bend, along x first or y first."""
    (x1, y1), (x2, y2) = centre(first), centre(second)
    if bend not in ("x", "y"):
        raise RouteError(f"bend {bend!r} is unknown; a strap runs along x first or y first")
    if x1 == x2 or y1 == y2:
        points = [(x1, y1), (x2, y2)]
    elif bend == "x":
        points = [(x1, y1), (x2, y1), (x2, y2)]
    else:
        points = [(x1, y1), (x1, y2), (x2, y2)]
    return path(cell, layer, points, width)


# PIN ACCESS
def shapes_of(cell, layer):
    """Every shape of `layer` in `cell` and below it, merged, as a Region in nm."""
    region = kdb.Region(cell.begin_shapes_rec(layer_index(cell.layout(), layer)))
    region.merge()
    return region


def raw_shapes(cell, layer, transformation=None):
    """Every shape of `layer` in `cell` and below it, unmerged, as a Region in nm."""
    region = kdb.Region(cell.begin_shapes_rec(layer_index(cell.layout(), layer)))
    region.merged_semantics = False
    if transformation is not None:
        region.transform(transformation)
    return region


def region_of(boxes):
    region = kdb.Region()
    for item in boxes:
        region.insert(item)
    return region


def joined(regions, layer, start):
    """Boxes of each metal joined to box `start` on `layer` through the metals and vias of `regions`.

    `regions` maps metal and via names to unmerged Regions; contacts and diffusion are not followed.
    Returns metal to a sorted list of boxes.
    """
    metal_level(layer)
    found = {metal: set() for metal in METALS}
    touching = regions[layer].interacting(kdb.Region(start)) if layer in regions else kdb.Region()
    found[layer] = {polygon.bbox() for polygon in touching.each()} or {start}
    growing = True
    while growing:
        growing = False
        for index, cut in enumerate(VIAS):
            if cut not in regions:
                continue
            for here, there in ((METALS[index], METALS[index + 1]), (METALS[index + 1], METALS[index])):
                if there not in regions or not found[here]:
                    continue
                cuts = regions[cut].interacting(region_of(found[here]))
                if cuts.is_empty():
                    continue
                reached = {polygon.bbox() for polygon in regions[there].interacting(cuts).each()}
                if not reached <= found[there]:
                    found[there] |= reached
                    growing = True
    return {metal: sorted(boxes, key=lambda item: (item.left, item.bottom)) for metal, boxes in found.items() if boxes}


def access(obstacles, pin_box, pin_layer, top, columns, pitch, rows_origin, toward=None):
    """Centres (x, y, column x, row y) of a via stack from `pin_layer` up to `top` in `pin_box`, best first.

    Each centre lies within half a `pitch` of one of `columns` (x in nm) and of a row at
    rows_origin + k * pitch, inside the pin with the cut's enclosure, and with every pad above the
    pin clear of `obstacles` (layer to Region) by the metal's space. The centre nearest to `toward`
    (x, y), or to the pin's middle, comes first.
    """
    low, high = metal_level(pin_layer), metal_level(top)
    if high <= low:
        raise RouteError(f"the stack from {pin_layer} to {top} does not run upward")
    size, below, _ = cut_rules(VIAS[low])
    half = size // 2
    side = tech.rule_nm("V1.c") if low == 0 else tech.rule_nm("Vn.c")
    allowed = kdb.Region()
    for dx, dy in ((half + below, half + side), (half + side, half + below)):
        # kdb.Box orders its corners, so a pin too small for the cut is caught before the box is made
        left, bottom, right, top_edge = pin_box.left + dx, pin_box.bottom + dy, pin_box.right - dx, pin_box.top - dy
        if left <= right and bottom <= top_edge:
            allowed.insert(kdb.Box(left, bottom, max(right, left + 1), max(top_edge, bottom + 1)))
    allowed.merge()
    for level in range(low + 1, high + 1):
        layer = METALS[level]
        pad = max(PAD // 2, enclosing_half(level))
        if layer in obstacles:
            near = obstacles[layer] & kdb.Region(pin_box.enlarged(2 * PAD, 2 * PAD))
            allowed -= near.sized(least_space(layer) + pad)
    found = []
    grid = tech.grid_nm()
    for area in boxes_of(allowed):
        for column_x in columns:
            if not area.left - pitch // 2 <= column_x <= area.right + pitch // 2:
                continue
            x = snap_inside(column_x, area.left, area.right, grid)
            first = -(-(area.bottom - pitch // 2 - rows_origin) // pitch)
            last = (area.top + pitch // 2 - rows_origin) // pitch
            for row in range(first, last + 1):
                row_y = rows_origin + row * pitch
                y = snap_inside(row_y, area.bottom, area.top, grid)
                if x is None or y is None or abs(x - column_x) * 2 > pitch or abs(y - row_y) * 2 > pitch:
                    continue
                found.append((x, y, column_x, row_y))
    aim = toward or (pin_box.center().x, pin_box.center().y)
    found.sort(key=lambda point: abs(point[0] - aim[0]) + abs(point[1] - aim[1])
               + 2 * (abs(point[0] - point[2]) + abs(point[1] - point[3])))
    return found


def snap_inside(value, low, high, grid):
    """`value` brought into [low, high] on the grid, or None where no grid point lies there."""
    value = min(max(value, low), high)
    down = value - value % grid
    up = down if down == value else down + grid
    for candidate in (down, up) if value - down <= up - value else (up, down):
        if low <= candidate <= high:
            return candidate
    return None


def boxes_of(region):
    """A rectilinear Region as boxes."""
    found = []
    for polygon in region.each():
        if polygon.is_box():
            found.append(polygon.bbox())
            continue
        for piece in polygon.decompose_trapezoids():
            found.append(piece.bbox())
    return found


# GRID ROUTER
FREE, BLOCKED = 0, -1


@dataclass
class Grid:
    """Nodes at `pitch` from `origin` on two metals, the first routed along x and the second along y.

    Each node holds FREE, BLOCKED or the number of the net that owns it. A wire is `width` wide
    with its ends carried width/2 past the last node, so neighbouring nodes of two nets keep
    pitch - width between them.
    """

    origin: tuple
    columns: int
    rows: int
    pitch: int
    width: int
    layers: tuple = ("Metal4", "Metal5")
    nets: list = field(default_factory=list)
    owners: list = field(default_factory=list)
    via_cost: int = 4

    def __post_init__(self):
        for layer in self.layers:
            metal_level(layer)
            if self.pitch - self.width < least_space(layer):
                raise RouteError(f"a pitch of {self.pitch} nm leaves {self.pitch - self.width} nm between "
                                 f"{layer} wires, below the space of {least_space(layer)} nm")
        via_name(*self.layers)
        check_grid(self.pitch, self.width, *self.origin)
        self.owners = [bytearray(self.columns * self.rows) for _ in self.layers]
        self.numbers = [[0] * (self.columns * self.rows) for _ in self.layers]

    def point(self, column, row):
        return self.origin[0] + column * self.pitch, self.origin[1] + row * self.pitch

    def node(self, x, y):
        column, row = (x - self.origin[0]) / self.pitch, (y - self.origin[1]) / self.pitch
        if column != int(column) or row != int(row):
            raise RouteError(f"({x}, {y}) is not a node of the grid")
        column, row = int(column), int(row)
        if not (0 <= column < self.columns and 0 <= row < self.rows):
            raise RouteError(f"({x}, {y}) lies outside the grid")
        return column, row

    def net_number(self, net):
        if net not in self.nets:
            self.nets.append(net)
        return self.nets.index(net) + 1

    def owner(self, level, column, row):
        index = row * self.columns + column
        if self.owners[level][index] == 1:
            return BLOCKED
        return self.numbers[level][index]

    def set_owner(self, level, column, row, value):
        index = row * self.columns + column
        if value == BLOCKED:
            self.owners[level][index] = 1
        elif self.owners[level][index] == 0:
            current = self.numbers[level][index]
            if current and current != value:
                self.owners[level][index] = 1
            else:
                self.numbers[level][index] = value

    def nodes_in(self, area):
        """Columns and rows of the nodes whose wire square meets `area` (a Box in nm)."""
        half = self.width // 2
        x0, y0 = self.origin
        first_column = max(0, -(-(area.left - half - x0) // self.pitch))
        last_column = min(self.columns - 1, (area.right + half - x0) // self.pitch)
        first_row = max(0, -(-(area.bottom - half - y0) // self.pitch))
        last_row = min(self.rows - 1, (area.top + half - y0) // self.pitch)
        return [(column, row) for column in range(first_column, last_column + 1)
                for row in range(first_row, last_row + 1)]

    def block(self, layer, area):
        """No net may come within the metal's space of `area`."""
        level = self.layers.index(layer)
        for column, row in self.nodes_in(area.enlarged(least_space(layer) - 1, least_space(layer) - 1)):
            self.set_owner(level, column, row, BLOCKED)

    def claim(self, layer, area, net):
        """Nodes meeting `area` go to `net`; nodes near it but apart from it are blocked for every net.

        A wire of the net near its own shape but apart from it would leave a notch below the space.
        """
        level = self.layers.index(layer)
        number = self.net_number(net)
        touching = set(self.nodes_in(area))
        for column, row in self.nodes_in(area.enlarged(least_space(layer) - 1, least_space(layer) - 1)):
            self.set_owner(level, column, row, number if (column, row) in touching else BLOCKED)

    def route(self, net, terminals):
        """Join `terminals`, each (layer, column, row), owned by `net`; returns the paths as node lists.

        Each further terminal, nearest to the tree first, is joined to the tree by the cheapest path
        of unit steps along each layer's direction and vias between the layers. A terminal that no
        path reaches raises RouteError.
        """
        number = self.net_number(net)
        nodes = [(self.layers.index(layer), column, row) for layer, column, row in terminals]
        for level, column, row in nodes:
            if self.owner(level, column, row) not in (FREE, number):
                raise RouteError(f"net {net}: the terminal at {self.point(column, row)} on {self.layers[level]} "
                                 f"is taken")
            self.set_owner(level, column, row, number)
        tree = {nodes[0]}
        paths = []
        left = nodes[1:]
        while left:
            left.sort(key=lambda item: min(abs(item[1] - t[1]) + abs(item[2] - t[2]) for t in tree))
            start = left.pop(0)
            if start in tree:
                continue
            found = self.search(start, tree, number)
            if found is None:
                x, y = self.point(start[1], start[2])
                raise RouteError(f"net {net}: no free path joins the terminal at ({x}, {y}) to the rest of the net")
            for level, column, row in found:
                self.set_owner(level, column, row, number)
            tree.update(found)
            paths.append(found)
        return paths

    def search(self, start, tree, number):
        low_column = min(node[1] for node in tree)
        high_column = max(node[1] for node in tree)
        low_row = min(node[2] for node in tree)
        high_row = max(node[2] for node in tree)

        def estimate(node):
            column, row = node[1], node[2]
            return (max(low_column - column, 0, column - high_column) + max(low_row - row, 0, row - high_row))

        queue = [(estimate(start), 0, start)]
        cost = {start: 0}
        back = {start: None}
        while queue:
            _, spent, node = heapq.heappop(queue)
            if node in tree:
                found = []
                while node is not None:
                    found.append(node)
                    node = back[node]
                return found[::-1]
            if spent > cost[node]:
                continue
            level, column, row = node
            steps = [(1 - level, column, row, self.via_cost)]
            if level == 0:
                steps += [(level, column - 1, row, 1), (level, column + 1, row, 1)]
            else:
                steps += [(level, column, row - 1, 1), (level, column, row + 1, 1)]
            for next_level, next_column, next_row, step in steps:
                if not (0 <= next_column < self.columns and 0 <= next_row < self.rows):
                    continue
                if self.owner(next_level, next_column, next_row) not in (FREE, number):
                    continue
                following = (next_level, next_column, next_row)
                total = spent + step
                if total < cost.get(following, 1 << 60):
                    cost[following] = total
                    back[following] = node
                    heapq.heappush(queue, (total + estimate(following), total, following))
        return None

    def second_vias(self, net, paths):
        """A second via beside each via of `net`'s paths where a neighbouring node is free on both layers.

        The neighbour is joined on both layers by a one-step jog, so the two cuts share the current.
        Returns (node, neighbour) pairs as (column, row); draw them with draw_second_vias().
        """
        number = self.net_number(net)
        found = []
        for steps in paths:
            for before, after in zip(steps, steps[1:]):
                if before[1:] != after[1:]:
                    continue
                column, row = before[1:]
                for step_column, step_row in ((1, 0), (-1, 0), (0, 1), (0, -1)):
                    beside = (column + step_column, row + step_row)
                    if not (0 <= beside[0] < self.columns and 0 <= beside[1] < self.rows):
                        continue
                    if all(self.owner(level, *beside) in (FREE, number) for level in range(len(self.layers))):
                        for level in range(len(self.layers)):
                            self.set_owner(level, *beside, number)
                        found.append(((column, row), beside))
                        break
        return found

    def draw_second_vias(self, cell, pairs):
        for node, beside in pairs:
            points = [self.point(*node), self.point(*beside)]
            for layer in self.layers:
                path(cell, layer, points, self.width)
            via(cell, self.layers[0], self.layers[1], *points[1])

    def draw(self, cell, paths):
        """Each path as runs of wire on its layers and a via wherever it changes layer; returns the wire boxes."""
        drawn = []
        for found in paths:
            run = [found[0]]
            for node in found[1:] + [None]:
                if node is not None and node[0] == run[-1][0]:
                    run.append(node)
                    continue
                level = run[0][0]
                points = [self.point(*run[0][1:]), self.point(*run[-1][1:])]
                drawn += path(cell, self.layers[level], points, self.width)
                if node is not None:
                    via(cell, self.layers[0], self.layers[1], *self.point(node[1], node[2]))
                    run = [node]
        return drawn
