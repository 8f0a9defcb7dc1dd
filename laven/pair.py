"""Common-centroid differential pairs and matched device pairs of sg13_hv devices inside their own guard ring."""

from dataclasses import dataclass
from itertools import groupby

from laven import mos, row, taps, tech
from laven.shapes import pin, rect

PATTERNS = ("ABBA",)
SUPPLY = {"nmos": "VSS", "pmos": "VDD"}
STRAP_SPACE = 600  # nm, from the widest row to the first strap
STRAP_GAP = 400  # nm, between neighbouring straps


class PairError(ValueError):
    pass


@dataclass
class TwoDevices:
    """Two devices of one size: the part of a pair's record that the matched pair shares."""

    name: str
    device: str
    model: str
    finger_width: float
    l: float
    nf: int  # fingers of each device

    @property
    def w(self):
        return round(self.finger_width * self.nf, 6)

    @property
    def ring(self):
        return "p" if self.device == "nmos" else "n"


@dataclass
class PairRecord(TwoDevices):
    pattern: str = "ABBA"
    supply: str = "VSS"
    dummy_net: str = "DA"
    rows: int = 1

    @property
    def matched(self):
        """Matched devices as (gate net, drain net) keys of the centroid check."""
        return [["INP:DA", "INN:DB"]]

    def schematic(self):
        devices = [{"name": name, "model": self.device, "w": self.w, "l": self.l, "nf": self.nf,
                    "nets": {"d": drain, "g": gate, "s": "TAIL", "b": self.supply}}
                   for name, gate, drain in (("MA", "INP", "DA"), ("MB", "INN", "DB"))]
        return {"title": f"laven_cells {self.name}: {self.device.upper()} differential pair, {self.nf} fingers a "
                         f"device in {self.rows} rows, dummies left out, typed by laven.views from its record",
                "ports": [("INP", "in"), ("INN", "in"), ("DA", "out"), ("DB", "out"), ("TAIL", "inout"),
                          (self.supply, "inout")],
                "devices": devices}


@dataclass
class MatchedRecord(TwoDevices):
    shared_gate: bool = True
    supply: str = "VSS"
    rows: int = 1

    @property
    def gates(self):
        return ("G", "G") if self.shared_gate else ("GA", "GB")

    @property
    def matched(self):
        """Matched devices as (gate net, drain net) keys of the centroid check."""
        first, second = self.gates
        return [[f"{first}:DA", f"{second}:DB"]]

    def schematic(self):
        devices = [{"name": f"M{side}", "model": self.device, "w": self.w, "l": self.l, "nf": self.nf,
                    "nets": {"d": f"D{side}", "g": gate, "s": f"S{side}", "b": self.supply}}
                   for side, gate in zip("AB", self.gates)]
        gates = [(gate, "in") for gate in dict.fromkeys(self.gates)]
        return {"title": f"laven_cells {self.name}: matched {self.device.upper()} devices A and B, {self.nf} "
                         f"fingers each in {self.rows} rows, dummies left out, typed by laven.views from its record",
                "ports": gates + [("DA", "out"), ("DB", "out"), ("SA", "inout"), ("SB", "inout"),
                                  (self.supply, "inout")],
                "devices": devices}


@dataclass
class Placed:
    devices: row.Row
    tracks: dict  # net to Metal3 box


# VALIDATION
def counts(device, groups, rows):
    """Groups of 1 to half the PCell's maxNG, as each device has two fingers a group; rows of 1 to groups."""
    most = mos.max_fingers(device) // 2
    if isinstance(groups, bool) or not isinstance(groups, int) or not 1 <= groups <= most:
        raise PairError(f"groups = {groups!r} is illegal; a pair has a whole number of 1 to {most} groups of ABBA, "
                        f"each device {2 * most} fingers at most (the PCell's maxNG)")
    if isinstance(rows, bool) or not isinstance(rows, int) or not 1 <= rows <= groups:
        raise PairError(f"rows = {rows!r} is illegal; {groups} groups lie in 1 to {groups} rows")


def finger(device, finger_width, length):
    """The finger width and the length, each refused under its own name."""
    try:
        mos.finger_width_nm(finger_width, "finger_width")
        mos.length_nm(device, length, "length")
    except mos.MosError as error:
        raise PairError(str(error)) from None


def known(device):
    if device not in mos.DEVICES:
        raise PairError(f"device {device!r} is unknown; the legal devices are {', '.join(mos.DEVICES)}")


def validate(device, finger_width, length, groups, pattern, rows=1):
    if pattern not in PATTERNS:
        raise PairError(f"pattern {pattern!r} is unknown; the legal patterns are {', '.join(PATTERNS)}")
    known(device)
    counts(device, groups, rows)
    finger(device, finger_width, length)


def validate_matched(device, finger_width, length, groups, rows, shared_gate):
    known(device)
    counts(device, groups, rows)
    if not isinstance(shared_gate, bool):
        raise PairError(f"shared_gate = {shared_gate!r} is illegal; it is True or False")
    finger(device, finger_width, length)


def spread(groups, rows):
    """Groups of each row, as even as they go; the first rows take the spare ones."""
    return [groups // rows + (index < groups % rows) for index in range(rows)]


# ROWS
def pair_row(device, finger_width, length, groups, flipped):
    """A B B A groups with the tail between A and B, or B A A B; a dummy at each end on the end drain."""
    if flipped:
        drain, gates, nets = "DB", ("INN", "INP", "INP", "INN"), ["TAIL", "DA", "TAIL", "DB"]
    else:
        drain, gates, nets = "DA", ("INP", "INN", "INN", "INP"), ["TAIL", "DB", "TAIL", "DA"]
    fingers = [row.Finger(drain, "dummy")] + [row.Finger(gate) for gate in gates] * groups
    fingers.append(row.Finger(drain, "dummy"))
    return row.Row(device, round(finger_width * 1000), round(length * 1000),
                   [row.Island(fingers, [drain, drain] + nets * groups + [drain])], ["INP", "INN"])


def matched_row(device, finger_width, length, groups, flipped, gates):
    """Islands A | BB | AA | ... | A, or B | AA | ... | B; the drain in the middle of each pair of fingers.

    The lone fingers at the row ends face outward with their source, which carries the end dummy.
    """
    order = "BAAB" if flipped else "ABBA"
    gate = dict(zip("AB", gates))
    runs = [(side, len(list(run))) for side, run in groupby(order * groups)]
    islands = []
    for index, (side, size) in enumerate(runs):
        source, drain = f"S{side}", f"D{side}"
        if size == 2:
            islands.append(row.Island([row.Finger(gate[side])] * 2, [source, drain, source]))
        elif index == 0:
            islands.append(row.Island([row.Finger(source, "dummy"), row.Finger(gate[side])], [source, source, drain]))
        else:
            islands.append(row.Island([row.Finger(gate[side]), row.Finger(source, "dummy")], [drain, source, source]))
    return row.Row(device, round(finger_width * 1000), round(length * 1000), islands, list(dict.fromkeys(gates)))


def stack(cell, rows, above, below):
    """Draw the rows one over the other, centred on one vertical axis, each with its own tracks.

    The first row stays at the origin. Each further row sits one track space above the
    tracks of the row below.
    """
    widest = max(devices.right for devices in rows)
    placed = []
    for devices in rows:
        devices.x = (widest - devices.right) // 2
        if placed:
            low = placed[-1].devices
            high = low.top + row.STUB_CLEARANCE + row.stack_height(len(above)) + row.TRACK_SPACE
            reach = devices.y - devices.bottom + row.STUB_CLEARANCE + row.stack_height(len(below))
            devices.y = high + reach
        devices.draw(cell)
        tracks = row.tracks(cell, above, devices.x, devices.right, devices.top + row.STUB_CLEARANCE, True)
        tracks.update(row.tracks(cell, below, devices.x, devices.right, devices.bottom - row.STUB_CLEARANCE, False))
        devices.connect(cell, tracks)
        placed.append(Placed(devices, tracks))
    return placed


def join(cell, placed, left, right):
    """Straps beside the rows, nearest first, that tie each net of every row together."""
    if len(placed) < 2:
        return
    low = min(item.devices.x for item in placed)
    high = max(item.devices.right for item in placed)
    step = row.STRIP_WIDTH + STRAP_GAP
    for index, net in enumerate(left):
        row.strap(cell, pieces(placed, net), low - STRAP_SPACE - row.STRIP_WIDTH - index * step)
    for index, net in enumerate(right):
        row.strap(cell, pieces(placed, net), high + STRAP_SPACE + index * step)


def pieces(placed, net):
    if net in placed[0].tracks:
        return [("Metal3", item.tracks[net]) for item in placed]
    return [("Metal1", item.devices.gate_tracks[net]) for item in placed]


def tie_rows(cell, device, placed):
    """A body tie across the cell between each two rows; returns their Metal1 boxes.

    The ring alone leaves the middle of a stack of four rows of 10 um fingers some 26 um from a
    tie, past the 20 um of LU.a and LU.b.
    """
    height = tech.rule_nm("Cnt.a") + 2 * tech.rule_nm("Cnt.c")
    grid = tech.grid_nm()
    span = cell.bbox()
    metals = []
    for lower, upper in zip(placed, placed[1:]):
        middle = (lower.devices.top + upper.devices.bottom) // 2
        top = (middle + height // 2) // grid * grid
        _, metal = taps.tie_strip(cell, "p" if device == "nmos" else "n", span.left, span.right, top)
        metals.append(metal)
    return metals


def finish(cell, device, placed, gates, signals, ties):
    """Pins on the first row, the ring, and the ties between rows joined to the ring in Metal1."""
    first = placed[0]
    for net in signals:
        pin(cell, "Metal3", net, first.tracks[net])
    for net in gates:
        pin(cell, "Metal1", net, first.devices.gate_tracks[net])
    supply = SUPPLY[device]
    inner, _ = taps.enclose(cell, device, supply)
    for metal in ties:
        rect(cell, "Metal1", inner.left, metal.bottom, metal.left, metal.top)
        rect(cell, "Metal1", metal.right, metal.bottom, inner.right, metal.top)
    return supply


# GENERATORS
def draw(layout, name, device, finger_width, length, groups=2, pattern="ABBA", rows=1):
    """Draw the pair into a new cell; pins INP INN DA DB TAIL and the ring's VSS (NMOS) or VDD (PMOS).

    Device A (gate INP, drain DA) and device B (gate INN, drain DB) share the source TAIL. Each group
    is A B B A with the tail between A and B. Rows take turns A B B A and B A A B, and the dummy at
    each row end sits on the drain it shares. Straps beside the rows join the nets of all rows, and a
    body tie runs between each two rows.

    A bad parameter raises PairError before the cell is made. The limits are those of laven.mos for
    finger_width (0.3 to 10 um, the model range) and length (Gat.a3 or Gat.a4 up to 100 um), both on
    the 5 nm grid, and groups of 1 to 50, so that each device stays within the PCells' maxNG of 100
    fingers. The rows are 1 to groups.
    """
    validate(device, finger_width, length, groups, pattern, rows)
    cell = layout.create_cell(name)
    shapes = [pair_row(device, finger_width, length, count, index % 2 == 1)
              for index, count in enumerate(spread(groups, rows))]
    placed = stack(cell, shapes, ["DA", "DB"], ["TAIL"])
    join(cell, placed, ["INP", "DA", "TAIL"], ["INN", "DB", "TAIL"])
    ties = tie_rows(cell, device, placed)
    supply = finish(cell, device, placed, ["INP", "INN"], ["DA", "DB", "TAIL"], ties)
    record = PairRecord(name, device, mos.DEVICES[device], finger_width, length, 2 * groups, pattern, supply,
                        "DA" if rows == 1 else "DA and DB", rows)
    return cell, record


def draw_matched(layout, name, device, finger_width, length, groups, rows=1, shared_gate=True):
    """Draw matched devices A and B that share no diffusion; pins G (or GA and GB), DA SA DB SB and the supply.

    The fingers run A B B A in each group, as in the pair, but each device keeps its own source
    and drain, so every two fingers of one device sit on an island of their own around their drain.
    The limits are those of draw().
    """
    validate_matched(device, finger_width, length, groups, rows, shared_gate)
    cell = layout.create_cell(name)
    gates = ("G", "G") if shared_gate else ("GA", "GB")
    shapes = [matched_row(device, finger_width, length, count, index % 2 == 1, gates)
              for index, count in enumerate(spread(groups, rows))]
    placed = stack(cell, shapes, ["DA", "DB"], ["SA", "SB"])
    join(cell, placed, [gates[0], "DA", "SA"], [gates[1], "DB", "SB"])
    ties = tie_rows(cell, device, placed)
    supply = finish(cell, device, placed, list(dict.fromkeys(gates)), ["DA", "DB", "SA", "SB"], ties)
    record = MatchedRecord(name, device, mos.DEVICES[device], finger_width, length, 2 * groups, shared_gate,
                           supply, rows)
    return cell, record
