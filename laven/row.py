"""A row of sg13_hv gate fingers on shared diffusion, with its gate tracks, dummy pads and stubs to horizontal tracks."""

from dataclasses import dataclass, field

import klayout.db as kdb

from laven import tech
from laven.shapes import contacts, rect, vias1

STRIP_WIDTH = 290  # nm, Metal1 and Metal2 over each diffusion, wide enough for Via1 and Via2 endcaps
TRACK_WIDTH = 380  # nm, Metal3 tracks, kept under the 0.39 um of the wide-line rule Mn.e
TRACK_SPACE = 300  # nm
ISLAND_SPACE = 300  # nm, Activ between islands of one row
GATE_TRACK_OFFSET = 160  # nm, active edge to the nearest gate track, M1.b past the strip ends
PAD_OFFSET = 160  # nm, active edge to the dummy pads on the top side
STUB_CLEARANCE = 300  # nm, from the pads to the first top track


class RowError(ValueError):
    pass


@dataclass
class Finger:
    gate: str
    kind: str = "active"  # or "dummy"


@dataclass
class Island:
    """Fingers on one Activ; nets[i] is the diffusion left of finger i, nets[-1] the last one."""

    fingers: list
    nets: list

    def __post_init__(self):
        if len(self.nets) != len(self.fingers) + 1:
            raise RowError(f"an island of {len(self.fingers)} fingers needs {len(self.fingers) + 1} diffusion nets")
        for index, finger in enumerate(self.fingers):
            if finger.kind == "dummy" and not finger.gate == self.nets[index] == self.nets[index + 1]:
                raise RowError(f"dummy {index} must sit on one net with both diffusions, not {finger.gate}, "
                               f"{self.nets[index]} and {self.nets[index + 1]}")


@dataclass
class Strip:
    net: str
    box: kdb.Box  # the Metal2 over the diffusion


@dataclass
class Row:
    device: str
    width: int  # finger width, nm
    length: int  # L, nm
    islands: list
    gate_order: list  # gate nets from the active edge down
    y: int = 0  # bottom of the Activ
    x: int = 0
    strips: list = field(default_factory=list)
    gates: list = field(default_factory=list)  # (x_left, x_right, net, kind)
    gate_tracks: dict = field(default_factory=dict)  # net to Metal1 box
    activs: list = field(default_factory=list)

    def __post_init__(self):
        self.cnt = tech.rule_nm("Cnt.a")
        self.cnt_act = tech.rule_nm("Cnt.c")
        self.cnt_poly = tech.rule_nm("Cnt.d")
        self.cnt_to_gate = tech.rule_nm("Cnt.f")
        self.m1_end = tech.rule_nm("M1.c1")
        self.m1_space = tech.rule_nm("M1.b")
        self.end_diff = self.cnt_act + self.cnt + self.cnt_to_gate
        self.pitch = self.length + 2 * self.cnt_to_gate + self.cnt
        self.pad = max(tech.rule_nm("V1.a") // 2 + tech.rule_nm("V1.c1"), self.cnt // 2 + self.cnt_poly)
        self.track_height = self.cnt + 2 * self.m1_end
        gates = {finger.gate for island in self.islands for finger in island.fingers if finger.kind == "active"}
        if gates != set(self.gate_order):
            raise RowError(f"gate order {self.gate_order} does not list the gate nets {sorted(gates)}")

    # PLAN
    @property
    def pad_centre(self):
        return self.y + self.width + PAD_OFFSET + self.pad

    @property
    def top(self):
        """Highest shape of the row: the dummy pads and their Metal2."""
        return self.pad_centre + self.pad

    def gate_track(self, index):
        high = self.y - GATE_TRACK_OFFSET - index * (self.track_height + self.m1_space)
        return high - self.track_height, high

    @property
    def bottom(self):
        low, _ = self.gate_track(len(self.gate_order) - 1)
        return low - self.cnt_poly

    def island_width(self, island):
        return 2 * self.end_diff + len(island.fingers) * self.length + (len(island.fingers) - 1) * (
            2 * self.cnt_to_gate + self.cnt)

    @property
    def right(self):
        return self.x + sum(self.island_width(island) for island in self.islands) + ISLAND_SPACE * (len(self.islands) - 1)

    # DRAWING
    def draw(self, cell):
        x = self.x
        for island in self.islands:
            self.draw_island(cell, island, x)
            x += self.island_width(island) + ISLAND_SPACE
        for index, net in enumerate(self.gate_order):
            track_low, track_high = self.gate_track(index)
            xs = [g for g in self.gates if g[2] == net and g[3] == "active"]
            box = rect(cell, "Metal1", min(g[0] for g in xs), track_low, max(g[1] for g in xs), track_high)
            self.gate_tracks[net] = box
            for left, right, _, _ in xs:
                contacts(cell, left + self.cnt_poly, track_low + self.m1_end, right - self.cnt_poly,
                         track_high - self.m1_end)
        return self

    def draw_island(self, cell, island, x0):
        width, length, y = self.width, self.length, self.y
        activ = rect(cell, "Activ", x0, y, x0 + self.island_width(island), y + width)
        self.activs.append(activ)
        if self.device == "pmos":
            implant_x, implant_y = tech.rule_nm("pSD.c"), tech.rule_nm("pSD.i1")
            rect(cell, "pSD", activ.left - implant_x, activ.bottom - implant_y, activ.right + implant_x,
                 activ.top + implant_y)
        columns = [x0 + self.cnt_act]
        fingers = [x0 + self.end_diff + index * self.pitch for index in range(len(island.fingers))]
        columns += [finger + length + self.cnt_to_gate for finger in fingers]
        m1_low, m1_high = y + self.cnt_act - self.m1_end, y + width - self.cnt_act + self.m1_end
        half = self.strip_width(m1_high - m1_low) // 2
        strips = []
        for column, net in zip(columns, island.nets):
            centre = column + self.cnt // 2
            contacts(cell, column, y + self.cnt_act, column + self.cnt, y + width - self.cnt_act)
            rect(cell, "Metal1", centre - half, m1_low, centre + half, m1_high)
            vias1(cell, centre - half, m1_low, centre + half, m1_high)
            box = rect(cell, "Metal2", centre - half, m1_low, centre + half, m1_high)
            strips.append(Strip(net, box))
        self.strips += strips

        # GATES, active fingers reaching down to their track, dummies up to a pad
        for index, (left, finger) in enumerate(zip(fingers, island.fingers)):
            right = left + length
            self.gates.append((left, right, finger.gate, finger.kind))
            if finger.kind == "active":
                track_low, _ = self.gate_track(self.gate_order.index(finger.gate))
                rect(cell, "GatPoly", left, track_low - self.cnt_poly + self.m1_end, right,
                     y + width + tech.rule_nm("Gat.c"))
                continue
            centre = self.pad_centre
            rect(cell, "GatPoly", left, y - tech.rule_nm("Gat.c"), right, centre + self.pad)
            contacts(cell, left + self.cnt_poly, centre - self.pad + self.cnt_poly, right - self.cnt_poly,
                     centre + self.pad - self.cnt_poly)
            pad_left, pad_right = left + self.cnt_poly - self.m1_end, right - self.cnt_poly + self.m1_end
            rect(cell, "Metal1", pad_left, centre - self.pad, pad_right, centre + self.pad)
            vias1(cell, pad_left, centre - self.pad, pad_right, centre + self.pad)
            before, after = strips[index].box, strips[index + 1].box
            rect(cell, "Metal2", before.left, before.top, before.right, centre + self.pad)
            rect(cell, "Metal2", after.left, after.top, after.right, centre + self.pad)
            rect(cell, "Metal2", before.left, centre - self.pad, after.right, centre + self.pad)

    def strip_width(self, height):
        """Metal1 strip width; short strips of narrow fingers are widened to the minimum Metal1 area."""
        grid = 2 * tech.grid_nm()
        area_nm2 = round(tech.rule("M1.d") * 1e6)
        needed = -(-area_nm2 // height)
        return max(STRIP_WIDTH, -(-needed // grid) * grid)

    # ROUTING
    def connect(self, cell, tracks):
        """Metal2 stubs from every strip whose net has a track, with Via2 on the track."""
        for strip in self.strips:
            if strip.net not in tracks:
                continue
            track = tracks[strip.net]
            box = strip.box
            if track.bottom >= box.top:
                rect(cell, "Metal2", box.left, box.top, box.right, track.top)
            else:
                rect(cell, "Metal2", box.left, track.bottom, box.right, box.bottom)
            via2(cell, box.left, track.bottom, box.right, track.top)


def via2(cell, x1, y1, x2, y2):
    """One Via2 centred in the crossing of a Metal2 stub and a Metal3 track."""
    size = tech.rule_nm("Vn.a")
    grid = tech.grid_nm()
    x = (x1 + x2 - size) // 2 // grid * grid
    y = (y1 + y2 - size) // 2 // grid * grid
    rect(cell, "Via2", x, y, x + size, y + size)


def tracks(cell, nets, x1, x2, start, upward):
    """Metal3 tracks, one a net, stacked from `start` away from the row; returns net to box."""
    boxes = {}
    position = start
    for net in nets:
        if upward:
            boxes[net] = rect(cell, "Metal3", x1, position, x2, position + TRACK_WIDTH)
            position += TRACK_WIDTH + TRACK_SPACE
        else:
            boxes[net] = rect(cell, "Metal3", x1, position - TRACK_WIDTH, x2, position)
            position -= TRACK_WIDTH + TRACK_SPACE
    return boxes


def stack_height(count):
    return count * TRACK_WIDTH + (count - 1) * TRACK_SPACE if count else 0


def strap(cell, boxes, x, width=STRIP_WIDTH):
    """A vertical Metal2 bar at x joining (layer, box) pieces of one net: Metal3 tracks by a Via2, Metal1 by Via1 cuts.

    Each piece is stretched along its own layer over the bar, past it by the via endcap, so the
    bar can stand beside the rows on either side.
    """
    if not boxes:
        raise RowError("a strap needs at least one piece to join")
    end = max(tech.rule_nm("V1.c1"), tech.rule_nm("Vn.c1"))
    low = min(box.bottom for _, box in boxes)
    high = max(box.top for _, box in boxes)
    rect(cell, "Metal2", x, low, x + width, high)
    for layer, box in boxes:
        if layer not in ("Metal1", "Metal3"):
            raise RowError(f"a strap joins Metal1 and Metal3 pieces, not {layer}")
        left = min(box.left, x - end)
        right = max(box.right, x + width + end)
        rect(cell, layer, left, box.bottom, right, box.top)
        if layer == "Metal3":
            via2(cell, x, box.bottom, x + width, box.top)
        else:
            vias1(cell, x, box.bottom, x + width, box.top)
    return kdb.Box(x, low, x + width, high)
