"""The laven_opamp top cell: every group placed as a LAVEN cell and joined on Metal4 and Metal5."""

import sys
import time
from dataclasses import dataclass

import klayout.db as kdb

from laven import route, shapes, tech
from laven.build import ROOT, load_script, new_layout

CELL = "laven_opamp"
PITCH = 600  # nm, routing grid on Metal4 and Metal5
WIDTH = 300  # nm, routed wires
MARGIN = 1200  # nm, routing grid past the groups on every side
HEADER_REACH = 1200  # nm, a capacitor's bottom-plate header carried past its ring
ESCAPE = 1500  # nm, a pin carried past its group's side where no stack fits inside

# FLOORPLAN, lower left corner of each group's box in um
# PMOS at the top, NMOS below, bias at the left, capacitors and output devices at the right.
PLACEMENT = {
    # PMOS, top row
    "pair_mp12": (0.0, 92.2),
    "mirror_mb3": (58.7, 90.0),
    # PMOS, second row
    "mirror_ma3": (0.0, 75.4),
    "mirror_mpx": (0.0, 60.8),
    "mos_msw": (32.1, 61.8),
    "matched_mp56": (47.5, 57.5),
    "matched_mabp": (117.7, 67.5),
    "mos_mqp2": (135.6, 82.4),
    "mos_mvs1": (144.3, 70.0),
    "mos_mcp": (154.4, 70.0),
    "mos_mbk": (166.1, 70.0),
    # NMOS summing circuit and input pair
    "cascode_mn36": (60.0, 27.5),
    "pair_mn12": (159.8, 27.5),
    "matched_mabn": (40.0, 39.7),
    "mos_mqn2": (32.0, 45.0),
    # bias, resistors and start-up
    "rppd_rs": (0.0, 30.5),
    "rppd_rb": (0.0, 6.8),
    "rppd_ra": (23.7, 6.8),
    "mirror_ma1": (38.5, 6.8),
    "mos_ma2": (60.2, 6.8),
    "mirror_mnm1": (73.6, 6.8),
    "mirror_mbn": (101.2, 6.8),
    "mos_mb1": (128.8, 6.8),
    "mos_mb2": (144.5, 6.8),
    "mos_mcn": (155.5, 6.8),
    "mos_ms1": (172.5, 6.8),
    "mos_ms2": (177.7, 6.8),
    "mos_ms3": (0.0, 0.0),
    # output stage and Miller capacitors
    "mos_mqp1": (196.9, 137.3),
    "mos_mop": (204.1, 137.3),
    "cmim_cmn": (196.9, 76.2),
    "cmim_cmp": (196.9, 49.0),
    "mos_mqn1": (221.0, 49.0),
    "mos_mon": (227.8, 49.0),
}

# NETS of each group's pins
PINS = {
    "pair_mp12": {"INP": "inp", "INN": "inn", "DA": "b2", "DB": "b1", "TAIL": "tailp", "VDD": "vdd"},
    "pair_mn12": {"INP": "inp", "INN": "inn", "DA": "a2", "DB": "a1", "TAIL": "tailn", "VSS": "vss"},
    "matched_mp56": {"G": "vbpc", "DA": "lt", "SA": "a1", "DB": "gp", "SB": "a2", "VDD": "vdd"},
    "matched_mabp": {"G": "vabp", "DA": "gn", "SA": "gp", "DB": "lb", "SB": "lt", "VDD": "vdd"},
    "matched_mabn": {"G": "vabn", "DA": "gp", "SA": "gn", "DB": "lt", "SB": "lb", "VSS": "vss"},
    "mirror_mb3": {"REF": "pbd", "NBB": "nbb", "A1": "a1", "A2": "a2", "NBB2": "nbb2", "VABN": "vabn",
                   "VBNC": "vbnc", "VDD": "vdd"},
    "mirror_ma3": {"REF": "pad", "VNA": "vna", "TAILP": "tailp", "VDD": "vdd"},
    "mirror_mnm1": {"REF": "nsw", "TAILN": "tailn", "PX": "px", "VSS": "vss"},
    "mirror_mpx": {"REF": "px", "A1": "a1", "A2": "a2", "VDD": "vdd"},
    "mirror_mbn": {"REF": "nbb2", "VABP": "vabp", "VBPC": "vbpc", "VSS": "vss"},
    "mirror_ma1": {"REF": "vna", "VSW": "vsw", "VSS": "vss"},
    "cascode_mn36": {"REF": "lb", "OUT": "gn", "B1": "b1", "B2": "b2", "CASC": "vbnc", "VSS": "vss"},
    "mos_ms1": {"D": "pad", "G": "st", "S": "vss", "B": "vss"},
    "mos_ms2": {"D": "st", "G": "vna", "S": "vss", "B": "vss"},
    "mos_ms3": {"D": "st", "G": "vss", "S": "vdd", "B": "vdd"},
    "mos_mbk": {"D": "nbb", "G": "pad", "S": "vdd", "B": "vdd"},
    "mos_ma2": {"D": "pad", "G": "vna", "S": "nas", "B": "vss"},
    "mos_msw": {"D": "nsw", "G": "vsw", "S": "tailp", "B": "vdd"},
    "mos_mvs1": {"D": "vs1", "G": "vs1", "S": "vdd", "B": "vdd"},
    "mos_mb1": {"D": "nbb", "G": "nba", "S": "vss", "B": "vss"},
    "mos_mb2": {"D": "pbd", "G": "nbb", "S": "nba", "B": "vss"},
    "mos_mop": {"D": "out", "G": "gp", "S": "vdd", "B": "vdd"},
    "mos_mon": {"D": "out", "G": "gn", "S": "vss", "B": "vss"},
    "mos_mqp1": {"D": "q1", "G": "q1", "S": "vdd", "B": "vdd"},
    "mos_mqp2": {"D": "vabp", "G": "vabp", "S": "q1", "B": "vdd"},
    "mos_mqn1": {"D": "q2", "G": "q2", "S": "vss", "B": "vss"},
    "mos_mqn2": {"D": "vabn", "G": "vabn", "S": "q2", "B": "vss"},
    "mos_mcp": {"D": "vbpc", "G": "vbpc", "S": "vdd", "B": "vdd"},
    "mos_mcn": {"D": "vbnc", "G": "vbnc", "S": "vss", "B": "vss"},
    "rppd_ra": {"R1": "nas", "R2": "vss", "VSS": "vss"},
    "rppd_rs": {"R1": "vs1", "R2": "vsw", "VSS": "vss"},
    "rppd_rb": {"R1": "nba", "R2": "vss", "VSS": "vss"},
    "cmim_cmn": {"TOP": "out", "BOT": "b2", "VSS": "vss"},
    "cmim_cmp": {"TOP": "out", "BOT": "a2", "VSS": "vss"},
}

# Nets the rows feel go first, so that they take the shortest paths; the supplies go last.
FIRST = ("gn", "gp", "lt", "lb", "a2", "b2", "a1", "b1", "tailp", "tailn", "inp", "inn", "out")
SUPPLIES = ("vdd", "vss")

# Block pins: the edge that each is taken to
EDGES = {"inp": "left", "inn": "left", "out": "right", "vdd": "top", "vss": "bottom"}


class LayoutError(RuntimeError):
    pass


def groups_module():
    return load_script("cells/laven_opamp/groups.py", "laven_opamp_groups")


def nm(value):
    return round(value * 100) * 10


def labelled_pins(cell):
    """Pin name to (metal, box) from the pin shapes and labels of `cell` itself."""
    layout = cell.layout()
    found = {}
    for metal in route.METALS:
        text_layer = shapes.layer_index(layout, metal, "text")
        pin_layer = shapes.layer_index(layout, metal, "pin")
        boxes = [shape.bbox() for shape in cell.shapes(pin_layer).each()]
        for shape in cell.shapes(text_layer).each():
            point = kdb.Point(shape.text.x, shape.text.y)
            for candidate in boxes:
                if candidate.contains(point):
                    found[shape.text.string] = (metal, candidate)
                    break
    return found


class Placer:
    def __init__(self, layout):
        self.layout = layout
        self.top = layout.create_cell(CELL)
        self.module = groups_module()
        self.sized = self.module.sizes()
        self.placed = {}  # group name to (cell, record, transformation)

    def place(self):
        by_name = {group.name: group for group in self.module.GROUPS}
        missing = sorted(set(by_name) - set(PLACEMENT))
        if missing:
            raise LayoutError(f"groups with no place: {', '.join(missing)}")
        for name, (x, y) in PLACEMENT.items():
            cell, record = self.module.draw(self.layout, by_name[name], sized=self.sized)
            box = cell.bbox()
            shift = kdb.Trans(nm(x) - box.left, nm(y) - box.bottom)
            self.top.insert(kdb.CellInstArray(cell.cell_index(), shift))
            self.placed[name] = (cell, record, shift)
        self.check_gaps()

    def check_gaps(self):
        """Every two groups keep NW.b1 between their boxes, so that no two n-wells come closer."""
        gap = tech.rule_nm("NW.b1")
        boxes = sorted(((cell.bbox().transformed(shift), name) for name, (cell, _, shift) in self.placed.items()),
                       key=lambda item: item[0].left)
        for index, (first, first_name) in enumerate(boxes):
            for second, second_name in boxes[index + 1:]:
                if second.left >= first.right + gap:
                    break
                if first.enlarged(gap - 1, gap - 1).overlaps(second):
                    raise LayoutError(f"groups {first_name} and {second_name} are closer than NW.b1 "
                                      f"({gap / 1000:g} um)")

    def terminals(self):
        """(net, group, pin, metal, box in the top cell) of every group pin that PINS names."""
        found = []
        for name, pins in PINS.items():
            cell, _, shift = self.placed[name]
            labels = labelled_pins(cell)
            for pin, net in pins.items():
                if pin not in labels:
                    raise LayoutError(f"group {name} has no pin {pin}")
                metal, box = labels[pin]
                found.append((net, name, pin, metal, box.transformed(shift)))
        return found


class Router:
    def __init__(self, placer):
        self.placer = placer
        self.top = placer.top
        area = self.top.bbox()
        self.area = area
        origin = (area.left - MARGIN, area.bottom - MARGIN)
        columns = (area.width() + 2 * MARGIN) // PITCH + 1
        rows = (area.height() + 2 * MARGIN) // PITCH + 1
        self.grid = route.Grid(origin, columns, rows, PITCH, WIDTH)
        self.obstacles = {}  # group name to layer to Region, in the top cell
        self.drawn = {layer: kdb.Region() for layer in route.METALS}
        self.nodes = {}  # net to its terminals on the grid

    def group_obstacles(self, name):
        if name not in self.obstacles:
            cell, _, shift = self.placer.placed[name]
            layers = {}
            for metal in route.METALS[:5]:
                layers[metal] = route.shapes_of(cell, metal).transformed(shift)
            raw = {layer: route.raw_shapes(cell, layer, shift) for layer in route.METALS[:4] + route.VIAS[:3]}
            self.obstacles[name] = (layers, raw)
        return self.obstacles[name]

    def block_capacitors(self):
        for name, (cell, _, shift) in self.placer.placed.items():
            if not name.startswith("cmim"):
                continue
            # the Metal4 of a capacitor is its bottom-plate header, which its own net claims
            for polygon in route.shapes_of(cell, "Metal5").transformed(shift).each():
                self.grid.block("Metal5", polygon.bbox())

    def add(self, net, layer, column, row):
        self.nodes.setdefault(net, []).append((layer, column, row))

    @staticmethod
    def landing(x, y, column_x, row_y):
        half = route.PAD // 2
        return kdb.Box(min(x, column_x) - half, min(y, row_y) - half, max(x, column_x) + half, max(y, row_y) + half)

    def lands(self, net, x, y, column_x, row_y):
        """Whether the Metal4 landing keeps its space from every pad drawn so far, on a node free for `net`."""
        grid = self.grid
        column, row = grid.node(column_x, row_y)
        if grid.owner(0, column, row) not in (route.FREE, grid.net_number(net)):
            return False
        space = route.least_space("Metal4")
        near = self.drawn["Metal4"] & route.region_of([self.landing(x, y, column_x, row_y).enlarged(space - 1, space - 1)])
        return near.is_empty()

    def pad(self, net, x, y, column_x, row_y):
        """The Metal4 landing of a stack at (x, y), carried to the grid node at (column_x, row_y)."""
        drawn = self.landing(x, y, column_x, row_y)
        landing = route.box(self.top, "Metal4", drawn.left, drawn.bottom, drawn.right, drawn.top)
        self.drawn["Metal4"].insert(landing)
        self.grid.claim("Metal4", landing, net)
        column, row = self.grid.node(column_x, row_y)
        self.add(net, "Metal4", column, row)

    def stack(self, net, name, pin, metal, box, toward):
        """A via stack up to a Metal4 landing, from the pin or from a shape joined to it inside its group.

        Where no stack fits inside the group, a Metal1 or Metal2 piece of the pin is carried past the
        group's side and the stack stands there.
        """
        layers, raw = self.group_obstacles(name)
        obstacles = {layer: region + self.drawn[layer] for layer, region in layers.items()}
        pieces = route.joined(raw, metal, box)
        candidates = [(piece_metal, piece) for piece_metal in reversed(route.METALS[:3])
                      for piece in pieces.get(piece_metal, [])]
        for piece_metal, piece in candidates:
            if self.land(net, obstacles, piece_metal, piece, toward):
                return
        for piece_metal, piece in candidates:
            if piece_metal == "Metal3":
                continue
            carried = self.escape(name, piece_metal, piece, pieces, toward)
            if carried is not None and self.land(net, obstacles, piece_metal, carried, toward, carried=True):
                return
        raise LayoutError(f"no via stack fits on pin {pin} of {name} (net {net})")

    def land(self, net, obstacles, metal, piece, toward, carried=False):
        """The stack on `piece` at the best place whose landing fits; False where none does."""
        columns = self.columns_of(piece.enlarged(PITCH // 2, 0))
        for x, y, column_x, row_y in route.access(obstacles, piece, metal, "Metal4", columns, PITCH,
                                                  self.grid.origin[1], toward):
            if not self.lands(net, x, y, column_x, row_y):
                continue
            if carried:
                route.box(self.top, metal, piece.left, piece.bottom, piece.right, piece.top)
                self.drawn[metal].insert(piece)
            route.via_stack(self.top, x, y, metal, "Metal4")
            half = route.PAD // 2
            for level in range(route.metal_level(metal) + 1, 3):
                self.drawn[route.METALS[level]].insert(kdb.Box(x - half, y - half, x + half, y + half))
            self.pad(net, x, y, column_x, row_y)
            return True
        return False

    def neighbours(self, name, metal, area):
        """Whether a shape of `metal` in another group meets `area`."""
        layer = shapes.layer_index(self.top.layout(), metal)
        for other, (cell, _, shift) in self.placer.placed.items():
            if other == name or not cell.bbox().transformed(shift).overlaps(area):
                continue
            inside = area.transformed(shift.inverted())
            if not cell.begin_shapes_rec_touching(layer, inside).at_end():
                return True
        return False

    def columns_of(self, box):
        grid = self.grid
        first = max(0, -(-(box.left - grid.origin[0]) // PITCH))
        last = min(grid.columns - 1, (box.right - grid.origin[0]) // PITCH)
        return [grid.origin[0] + column * PITCH for column in range(first, last + 1)]

    def escape(self, name, metal, piece, pieces, toward):
        """The piece carried on its own metal past the side of its group nearer `toward`, or None if it meets a shape."""
        layers, _ = self.group_obstacles(name)
        cell, _, shift = self.placer.placed[name]
        outline = cell.bbox().transformed(shift)
        own = route.region_of(pieces.get(metal, []))
        others = (layers[metal] + self.drawn[metal]) - own
        space = route.least_space(metal)
        sides = [("left", outline.left - ESCAPE), ("right", outline.right + ESCAPE)]
        sides.sort(key=lambda side: abs(side[1] - toward[0]))
        for side, end in sides:
            if side == "left":
                reach = kdb.Box(end, piece.bottom, piece.left, piece.top)
            else:
                reach = kdb.Box(piece.right, piece.bottom, end, piece.top)
            halo = reach.enlarged(space - 1, space - 1)
            clear = others & route.region_of([halo])
            if clear.is_empty() and not self.neighbours(name, metal, halo):
                return reach
        return None

    def top_plate(self, net, name, box):
        """A TopVia1 in the capacitor's bus with a Metal5 pad carried to a grid row above the plates."""
        grid = self.grid
        size, below, above = route.cut_rules("TopVia1")
        half = size // 2
        centre_x = box.center().x
        column = round((centre_x - grid.origin[0]) / PITCH)
        x = grid.origin[0] + column * PITCH
        low = box.bottom + above + half
        high = box.top - above - half
        pad_half = half + below
        layers, _ = self.group_obstacles(name)
        plate_top = layers["Metal5"].bbox().top
        least_row = plate_top + route.least_space("Metal5") + max(pad_half, WIDTH // 2)
        row = -(-(least_row - grid.origin[1]) // PITCH)
        row_y = grid.origin[1] + row * PITCH
        y = min(max(row_y, low), high)
        y -= y % tech.grid_nm()
        if y - pad_half < least_row - pad_half or y > high or y < low:
            raise LayoutError(f"no TopVia1 of {name} fits between its bus and its bottom plates")
        route.via(self.top, "Metal5", "TopMetal1", x, y)
        landing = route.box(self.top, "Metal5", x - pad_half, min(y, row_y) - pad_half, x + pad_half,
                            max(y, row_y) + pad_half)
        self.grid.claim("Metal5", landing, net)
        self.add(net, "Metal5", column, row)

    def bottom_plate(self, net, name, box):
        """The capacitor's Metal4 header carried left past the group, with the net's terminal on the carried part.

        The bottom plates cover the header in Metal5, so the net leaves it on Metal4.
        """
        cell, _, shift = self.placer.placed[name]
        outline = cell.bbox().transformed(shift)
        grid = self.grid
        column = (outline.left - HEADER_REACH - grid.origin[0]) // PITCH
        x = grid.origin[0] + column * PITCH
        reach = route.box(self.top, "Metal4", x - PITCH, box.bottom, box.left, box.top)
        self.grid.claim("Metal4", reach, net)
        row = -(-(box.bottom + WIDTH // 2 - grid.origin[1]) // PITCH)
        self.add(net, "Metal4", column, row)

    def edge_pin(self, net, edge):
        """A Metal4 pad on the grid's edge with the block pin `net` on it."""
        grid = self.grid
        area = self.area
        middle_column = (area.center().x - grid.origin[0]) // PITCH
        middle_row = (area.center().y - grid.origin[1]) // PITCH
        offsets = {"inp": -4, "inn": 4}
        if edge == "left":
            column, row = 1, middle_row + offsets.get(net, 0)
        elif edge == "right":
            column, row = grid.columns - 2, middle_row
        elif edge == "top":
            column, row = middle_column, grid.rows - 2
        else:
            column, row = middle_column, 1
        x, y = grid.point(column, row)
        half = route.PAD // 2
        landing = route.box(self.top, "Metal4", x - half, y - half, x + half, y + half)
        shapes.pin(self.top, "Metal4", net, landing)
        self.grid.claim("Metal4", landing, net)
        self.add(net, "Metal4", column, row)

    def connect(self, terminals):
        centres = {}
        for net, _, _, _, box in terminals:
            centres.setdefault(net, []).append(box.center())
        for net, name, pin, metal, box in terminals:
            if metal == "TopMetal1":
                self.top_plate(net, name, box)
            elif metal == "Metal4":
                self.bottom_plate(net, name, box)
            else:
                others = [point for point in centres[net] if point != box.center()] or [box.center()]
                toward = (sum(point.x for point in others) // len(others), sum(point.y for point in others) // len(others))
                self.stack(net, name, pin, metal, box, toward)
        for net, edge in EDGES.items():
            self.edge_pin(net, edge)
        order = [net for net in FIRST if net in self.nodes]
        order += sorted(net for net in self.nodes if net not in FIRST and net not in SUPPLIES)
        order += [net for net in SUPPLIES if net in self.nodes]
        wires, routed = {}, {}
        for net in order:
            routed[net] = self.grid.route(net, self.nodes[net])
            wires[net] = self.grid.draw(self.top, routed[net])

        # The supplies and out carry up to about 0.5 mA, more than one Via4 is rated for, so each of their
        # vias gets a second one wherever a neighbouring node is left free.
        for net in SUPPLIES + ("out",):
            self.grid.draw_second_vias(self.top, self.grid.second_vias(net, routed[net]))
        return wires


@dataclass
class Record:
    name: str
    groups: list  # names of the placed groups
    wires: dict  # net to its routed Metal4 and Metal5 boxes
    box_um: tuple  # width and height of the block

    @property
    def area_um2(self):
        return self.box_um[0] * self.box_um[1]


def draw(layout):
    """The whole amplifier in a new top cell of `layout`; returns (cell, record)."""
    placer = Placer(layout)
    placer.place()
    router = Router(placer)
    router.block_capacitors()
    terminals = placer.terminals()
    wires = router.connect(terminals)
    box = placer.top.dbbox()
    return placer.top, Record(CELL, sorted(placer.placed), wires, (box.width(), box.height()))


def config(layout_path="build/layout/laven_opamp.gds"):
    return ("# Typed by cells/laven_opamp/laven_opamp.py for signoff extract and signoff run --only drc,lvs\n"
            'kind = "analog"\nkit = "ihp-sg13g2"\n\n[library]\n'
            f'cells = ["{CELL}"]\n'
            f'layout = "{layout_path}"\n'
            'schematic = "build/netlist/laven_opamp.spice"\n'
            'parasitics = "rc"\n')


def main():
    out = ROOT / "build" / "layout"
    out.mkdir(parents=True, exist_ok=True)
    started = time.perf_counter()
    layout = new_layout()
    cell, record = draw(layout)
    drawn = time.perf_counter() - started
    layout.write(str(out / f"{CELL}.gds"))
    (out / "laven_opamp.toml").write_text(config())
    print(f"{CELL}: {record.box_um[0]:.2f} x {record.box_um[1]:.2f} um, {record.area_um2:.0f} um2, "
          f"drawn in {drawn:.2f} s, written to {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
