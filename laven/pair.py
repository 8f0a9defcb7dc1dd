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

    @property
    def balanced(self):
        """Devices whose diffusion and row ends must match, keyed as in matched."""
        return self.matched

    @property
    def plan(self):
        return plan(self.nf // 2, self.rows)

    @property
    def dummies(self):
        """End dummies by net: on the drains of a pair, on the sources of a matched pair."""
        return dummy_count(self.plan, self.dummy_kind)

    @property
    def order(self):
        return order_text(self.plan)


@dataclass
class PairRecord(TwoDevices):
    dummy_kind = "D"
    pattern: str = "ABBA"
    supply: str = "VSS"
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
    dummy_kind = "S"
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
def legal_rows(groups):
    """Row counts that give A and B the same row ends and diffusion: one row only for an even count of groups."""
    if groups == 1:
        return [2]
    return ([1] if groups % 2 == 0 else []) + list(range(2, groups + 1, 2))


def counts(device, groups, rows):
    """Groups of 1 to half the PCell's maxNG, as each device has two fingers a group, in rows that balance them."""
    most = mos.max_fingers(device) // 2
    if isinstance(groups, bool) or not isinstance(groups, int) or not 1 <= groups <= most:
        raise PairError(f"groups = {groups!r} is illegal; a pair has a whole number of 1 to {most} groups of ABBA, "
                        f"each device {2 * most} fingers at most (the PCell's maxNG)")
    legal = legal_rows(groups)
    if isinstance(rows, bool) or not isinstance(rows, int) or rows not in legal:
        if groups == 1:
            raise PairError(f"rows = {rows!r} is illegal for 1 group; no single row gives A and B equal row ends, "
                            f"so one group is drawn as A B over B A and the legal rows are 2")
        raise PairError(f"rows = {rows!r} is illegal for {groups} groups; of the 1 to {groups} rows they could lie "
                        f"in, only an even number of rows, or one row of an even number of groups, gives A and B "
                        f"equal row ends, so the legal rows are {listed(legal)}")


def listed(values):
    values = [str(value) for value in values]
    return values[0] if len(values) == 1 else ", ".join(values[:-1]) + " and " + values[-1]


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


# ARRANGEMENT
# Every row holds A and B alike, so the two centroids meet. Either the rows take turns
# ABBA and BAAB, which gives each device the ends of half the rows, or one row holds
# ABBA and BAAB halves on islands of their own. A single group goes AB over BA.
def plan(groups, rows):
    """Each row as (pattern, groups) islands, for a count that legal_rows allows."""
    if groups == 1:
        return [[("AB", 1)], [("BA", 1)]]
    if rows == 1:
        return [[("ABBA", groups // 2), ("BAAB", groups // 2)]]
    return [[("BAAB" if index % 2 else "ABBA", count)] for index, count in enumerate(spread(groups, rows))]


def dummy_count(rows, kind):
    """End dummies by net; each island carries one on the kind (D or S) of its first and last device."""
    found = {}
    for islands in rows:
        for pattern, _ in islands:
            for side in (pattern[0], pattern[-1]):
                net = f"{kind}{side}"
                found[net] = found.get(net, 0) + 1
    return dict(sorted(found.items()))


def order_text(rows):
    """The rows as text, with a dummy D at each island end and a slash at each diffusion break."""
    return [" / ".join("D " + " ".join([pattern] * count) + " D" for pattern, count in islands) for islands in rows]


# ROWS
def pair_island(pattern, count):
    """Fingers of pattern repeated; the tail between A and B, the drain between two of one side, a dummy at each end."""
    sides = pattern * count
    gate = {"A": "INP", "B": "INN"}
    nets = [f"D{sides[0]}"]
    for before, after in zip(sides, sides[1:]):
        nets.append(f"D{before}" if before == after else "TAIL")
    nets.append(f"D{sides[-1]}")
    first, last = nets[0], nets[-1]
    fingers = [row.Finger(first, "dummy")] + [row.Finger(gate[side]) for side in sides] + [row.Finger(last, "dummy")]
    return row.Island(fingers, [first] + nets + [last])


def pair_row(device, finger_width, length, islands):
    return row.Row(device, round(finger_width * 1000), round(length * 1000),
                   [pair_island(pattern, count) for pattern, count in islands], ["INP", "INN"])


def matched_islands(pattern, count, gates):
    """Islands A | BB | AA | ... | A of pattern repeated; the drain in the middle of each pair of fingers.

    The lone fingers at the ends face outward with their source, which carries the end dummy.
    """
    gate = dict(zip("AB", gates))
    runs = [(side, len(list(run))) for side, run in groupby(pattern * count)]
    islands = []
    for index, (side, size) in enumerate(runs):
        source, drain = f"S{side}", f"D{side}"
        if size == 2:
            islands.append(row.Island([row.Finger(gate[side])] * 2, [source, drain, source]))
        elif index == 0:
            islands.append(row.Island([row.Finger(source, "dummy"), row.Finger(gate[side])], [source, source, drain]))
        else:
            islands.append(row.Island([row.Finger(gate[side]), row.Finger(source, "dummy")], [drain, source, source]))
    return islands


def matched_row(device, finger_width, length, islands, gates):
    found = [item for pattern, count in islands for item in matched_islands(pattern, count, gates)]
    return row.Row(device, round(finger_width * 1000), round(length * 1000), found, list(dict.fromkeys(gates)))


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
    is A B B A with the tail between A and B. In an even number of rows the rows take turns A B B A
    and B A A B, and the groups need not share out evenly. One row holds A B B A groups on one island
    and as many B A A B groups on a second, so it takes an even number of groups. A single group is
    drawn as A B over B A. The dummy at each island end sits on the drain it shares, so A and B have
    the same dummies, diffusion and row ends. Straps beside the rows join the nets of all rows, and a
    body tie runs between each two rows.

    The least counts that balance are 2 fingers a device (one group in two rows), and 4 fingers a
    device (two groups) in one row.

    A bad parameter raises PairError before the cell is made. The limits are those of laven.mos for
    finger_width (0.3 to 10 um, the model range) and length (Gat.a3 or Gat.a4 up to 100 um), both on
    the 5 nm grid, and groups of 1 to 50, so that each device stays within the PCells' maxNG of 100
    fingers. The rows are 1 for an even number of groups, or an even number up to groups, or 2 for
    a single group.
    """
    validate(device, finger_width, length, groups, pattern, rows)
    cell = layout.create_cell(name)
    shapes = [pair_row(device, finger_width, length, islands) for islands in plan(groups, rows)]
    placed = stack(cell, shapes, ["DA", "DB"], ["TAIL"])
    join(cell, placed, ["INP", "DA", "TAIL"], ["INN", "DB", "TAIL"])
    ties = tie_rows(cell, device, placed)
    supply = finish(cell, device, placed, ["INP", "INN"], ["DA", "DB", "TAIL"], ties)
    record = PairRecord(name, device, mos.DEVICES[device], finger_width, length, 2 * groups, pattern, supply, rows)
    return cell, record


def draw_matched(layout, name, device, finger_width, length, groups, rows=1, shared_gate=True):
    """Draw matched devices A and B that share no diffusion; pins G (or GA and GB), DA SA DB SB and the supply.

    The fingers run A B B A in each group, as in the pair, but each device keeps its own source
    and drain, so every two fingers of one device sit on an island of their own around their drain.
    The rows, the halves of one row and the single group in two rows follow draw(), and so do the
    least counts that balance (2 fingers a device in two rows, 4 in one row) and the limits.
    """
    validate_matched(device, finger_width, length, groups, rows, shared_gate)
    cell = layout.create_cell(name)
    gates = ("G", "G") if shared_gate else ("GA", "GB")
    shapes = [matched_row(device, finger_width, length, islands, gates) for islands in plan(groups, rows)]
    placed = stack(cell, shapes, ["DA", "DB"], ["SA", "SB"])
    join(cell, placed, [gates[0], "DA", "SA"], [gates[1], "DB", "SB"])
    ties = tie_rows(cell, device, placed)
    supply = finish(cell, device, placed, list(dict.fromkeys(gates)), ["DA", "DB", "SA", "SB"], ties)
    record = MatchedRecord(name, device, mos.DEVICES[device], finger_width, length, 2 * groups, shared_gate,
                           supply, rows)
    return cell, record
