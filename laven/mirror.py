"""Plain and cascode current mirrors of sg13_hv devices, reference and output interleaved, inside their ring."""

import re
from dataclasses import dataclass

from laven import mos, row, tech, taps
from laven.shapes import pin, rect, vias1

SUPPLY = {"nmos": "VSS", "pmos": "VDD"}
RATIOS = (1, 8)
LINK_SPACE = 600  # nm, from the row to the Metal2 that joins the mirror gates to REF
RING_PAD = 400  # nm, Metal2 of the via stack from the source track down to the ring, wide enough for M2.d


class MirrorError(ValueError):
    pass


@dataclass
class MirrorRecord:
    name: str
    device: str
    model: str
    finger_width: float
    l: float
    ratio: int
    reference_fingers: int
    cascode: bool
    supply: str

    @property
    def output_fingers(self):
        return self.ratio * self.reference_fingers

    @property
    def ring(self):
        return "p" if self.device == "nmos" else "n"

    @property
    def matched(self):
        """Matched devices as keys of the centroid check; REF:CASC:OUT is the device under the cascode CASC:OUT."""
        if self.cascode:
            return [["REF:CASC:REF", "REF:CASC:OUT"], ["CASC:REF", "CASC:OUT"]]
        return [["REF:REF", "REF:OUT"]]


def units(ratio):
    """Order of the two-finger units, R for the reference and O for the output, symmetric about the middle."""
    if ratio % 2 == 0:
        return ["O"] * (ratio // 2) + ["R"] + ["O"] * (ratio // 2)
    return ["O"] * ratio + ["R", "R"] + ["O"] * ratio


def validate(device, finger_width, length, ratio, cascode=False):
    if device not in SUPPLY:
        raise MirrorError(f"device {device!r} is unknown; the legal devices are {', '.join(SUPPLY)}")
    low, high = RATIOS
    if isinstance(ratio, bool) or not isinstance(ratio, int) or not low <= ratio <= high:
        raise MirrorError(f"ratio 1:{ratio!r} is illegal; a mirror has a ratio of 1:{low} to 1:{high}")
    if not isinstance(cascode, bool):
        raise MirrorError(f"cascode = {cascode!r} is illegal; it is True or False")
    check_size(device, finger_width, length)


def bottom_row(device, finger_width, length, order, drains, supply, y=0):
    """The mirror devices: units S g D g S sharing the supply source, with a dummy on the supply at each end."""
    fingers = [row.Finger(supply, "dummy")]
    nets = [supply, supply]
    for unit in order:
        fingers += [row.Finger("REF"), row.Finger("REF")]
        nets += [drains[unit], supply]
    fingers.append(row.Finger(supply, "dummy"))
    nets.append(supply)
    return row.Row(device, round(finger_width * 1000), round(length * 1000), [row.Island(fingers, nets)], ["REF"],
                   y=y)


def cascode_row(device, finger_width, length, order, y):
    """The cascodes: one island a unit, X g D g X, as their sources differ; a dummy at each row end."""
    islands = []
    for index, unit in enumerate(order):
        middle, drain = ("XR", "REF") if unit == "R" else ("XO", "OUT")
        fingers = [row.Finger("CASC"), row.Finger("CASC")]
        nets = [middle, drain, middle]
        if index == 0:
            fingers.insert(0, row.Finger(middle, "dummy"))
            nets.insert(0, middle)
        if index == len(order) - 1:
            fingers.append(row.Finger(middle, "dummy"))
            nets.append(middle)
        islands.append(row.Island(fingers, nets))
    return row.Row(device, round(finger_width * 1000), round(length * 1000), islands, ["CASC"], y=y)


def tie_to_ring(cell, metals, track):
    """A source track carried in Metal3 to the left and right sides of the ring, and down to its Metal1 there."""
    grid = 2 * tech.grid_nm()
    for side in metals[2:]:
        centre = (side.left + side.right) // 2 // grid * grid
        x1, x2 = centre - RING_PAD // 2, centre + RING_PAD // 2
        rect(cell, "Metal3", min(x1, track.left), track.bottom, max(x2, track.right), track.top)
        rect(cell, "Metal2", x1, track.bottom, x2, track.top)
        row.via2(cell, x1, track.bottom, x2, track.top)
        vias1(cell, x1, track.bottom, x2, track.top)


def draw(layout, name, device, finger_width, length, ratio, cascode=False):
    """Draw a 1:ratio mirror into a new cell; pins REF OUT (CASC) and the ring's VSS (NMOS) or VDD (PMOS).

    The gates of the mirror devices join REF. In the cascode mirror REF is the drain of the reference
    cascode (the low-voltage cascode), so the cascode gates want an outside bias CASC near
    Vgs + Vdsat + 0.1 V from the supply, which keeps the mirror devices just in saturation.

    A bad parameter raises MirrorError before the cell is made. The limits are those of laven.mos
    for finger_width (0.3 to 10 um, the model range) and length (Gat.a3 or Gat.a4 up to 100 um),
    both on the 5 nm grid, and a ratio of 1:1 to 1:8, which keeps the output within 16 fingers.
    """
    validate(device, finger_width, length, ratio, cascode)
    supply = SUPPLY[device]
    order = units(ratio)
    cell = layout.create_cell(name)
    grid = 2 * tech.grid_nm()

    if not cascode:
        devices = bottom_row(device, finger_width, length, order, {"R": "REF", "O": "OUT"}, supply).draw(cell)
        rows = [devices]
        top = row.tracks(cell, ["REF", "OUT"], devices.x, devices.right, devices.top + row.STUB_CLEARANCE, True)
        devices.connect(cell, top)
        signals = top
    else:
        devices = bottom_row(device, finger_width, length, order, {"R": "XR", "O": "XO"}, supply)
        below_start = devices.top + row.STUB_CLEARANCE
        above_start = below_start + row.stack_height(4) + row.TRACK_SPACE
        cascodes = cascode_row(device, finger_width, length, order, 0)
        cascodes.y = above_start + row.STUB_CLEARANCE + (cascodes.y - cascodes.bottom)
        cascodes.x = (devices.right - cascodes.right) // 2 // grid * grid
        devices.draw(cell)
        cascodes.draw(cell)
        rows = [devices, cascodes]
        left, right = min(devices.x, cascodes.x), max(devices.right, cascodes.right)

        # MIDDLE NODES, a pair of tracks for each row so that the stubs of the two rows never run side by side
        below = row.tracks(cell, ["XR", "XO"], left, right, below_start, True)
        above = row.tracks(cell, ["XO", "XR"], left, right, above_start, False)
        devices.connect(cell, below)
        cascodes.connect(cell, above)
        for index, net in enumerate(("XR", "XO")):
            x = right + LINK_SPACE + index * (row.STRIP_WIDTH + LINK_SPACE)
            x -= x % grid
            low, high = below[net], above[net]
            for track in (low, high):
                rect(cell, "Metal3", track.right, track.bottom, x + row.STRIP_WIDTH, track.top)
                row.via2(cell, x, track.bottom, x + row.STRIP_WIDTH, track.top)
            rect(cell, "Metal2", x, low.bottom, x + row.STRIP_WIDTH, high.top)
        top = row.tracks(cell, ["REF", "OUT"], left, right, cascodes.top + row.STUB_CLEARANCE, True)
        cascodes.connect(cell, top)
        signals = top
        pin(cell, "Metal1", "CASC", cascodes.gate_tracks["CASC"])

    # SOURCE TRACK
    left = min(r.x for r in rows)
    right = max(r.right for r in rows)
    source = row.tracks(cell, [supply], left, right, devices.bottom - row.STUB_CLEARANCE, False)
    devices.connect(cell, source)

    # GATE LINK to REF, left of every row
    link_x = left - LINK_SPACE - row.STRIP_WIDTH
    link_x -= link_x % grid
    gate = devices.gate_tracks["REF"]
    v1_end = tech.rule_nm("V1.c1")
    rect(cell, "Metal1", link_x - v1_end, gate.bottom, gate.left, gate.top)
    vias1(cell, link_x, gate.bottom, link_x + row.STRIP_WIDTH, gate.top)
    reference = signals["REF"]
    rect(cell, "Metal2", link_x, gate.bottom, link_x + row.STRIP_WIDTH, reference.top)
    rect(cell, "Metal3", link_x, reference.bottom, reference.left, reference.top)
    row.via2(cell, link_x, reference.bottom, link_x + row.STRIP_WIDTH, reference.top)

    # PINS AND RING
    for net, box in signals.items():
        pin(cell, "Metal3", net, box)
    _, metals = taps.enclose(cell, device, supply)
    tie_to_ring(cell, metals, source[supply])
    record = MirrorRecord(name, device, mos.DEVICES[device], finger_width, length, ratio,
                          2 * order.count("R"), cascode, supply)
    return cell, record


# MIRRORS OF UNIT FINGERS
# A unit is two fingers, one in each half of the row, each the mirror image of the other about
# the middle, so that every device has its centroid in the middle and half its fingers face
# each way. In one half a device has pairs, two fingers about a drain, and one single finger
# when its count there is odd. Singles need a drain at an island end: one at the outer end of
# the half, one at the middle (the reference's, when it has one), and any others two by two
# at a break inside the half.

PIN_NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*")
CASCODE_KEYS = ("finger_width", "length", "units", "gate", "middles")
ROWS = (1, 2)


@dataclass(frozen=True)
class Piece:
    device: str
    fingers: int  # 1 or 2
    left: str  # "source" or "drain"
    right: str


def half(units, reference="REF"):
    """Pieces of one half from its outer end to the middle; `units` maps each device to its fingers in the half."""
    pairs = {device: count // 2 for device, count in units.items()}
    singles = sorted((device for device, count in units.items() if count % 2), key=lambda device: device != reference)
    inner, rest = singles[:1], singles[1:]
    outer = rest[:1] if len(rest) % 2 else []
    rest = rest[len(outer):]
    breaks = [rest[index:index + 2] for index in range(0, len(rest), 2)]

    # pairs of every device spread over the half
    order = sorted(((index + 0.5) / count, position, device)
                   for position, (device, count) in enumerate(pairs.items()) for index in range(count))
    pieces = [Piece(device, 2, "source", "source") for _, _, device in order]
    for index in reversed(range(len(breaks))):
        first, second = breaks[index]
        at = round((index + 1) * len(order) / (len(breaks) + 1))
        pieces[at:at] = [Piece(first, 1, "source", "drain"), Piece(second, 1, "drain", "source")]
    pieces = [Piece(device, 1, "drain", "source") for device in outer] + pieces
    return pieces + [Piece(device, 1, "source", "drain") for device in inner]


def islands(pieces, net):
    """(gates, diffusion nets) of each island; neighbouring pieces share a diffusion where `net` gives both one net.

    `net(device, kind)` names the net of a device's "source" or "drain" diffusion.
    """
    found = []
    for piece in pieces:
        sides = [piece.left, "drain", piece.right] if piece.fingers == 2 else [piece.left, piece.right]
        nets = [net(piece.device, kind) for kind in sides]
        gates = [piece.device] * piece.fingers
        if found and found[-1][1][-1] == nets[0]:
            found[-1][0].extend(gates)
            found[-1][1].extend(nets[1:])
        else:
            found.append((gates, nets))
    return found


def plan(units, net, rows=1, reference="REF"):
    """Rows of islands: one row of the half and its mirror image, or the half over its mirror image in two rows."""
    first = islands(half(units, reference), net)
    second = [(gates[::-1], nets[::-1]) for gates, nets in reversed(first)]
    if rows == 2:
        return [first, second]
    (gates, nets), (mirror_gates, mirror_nets) = first[-1], second[0]
    return [first[:-1] + [(gates + mirror_gates, nets + mirror_nets[1:])] + second[1:]]


def unit_row(device, finger_width, length, planned, gate, x=0, y=0):
    """A row of the planned islands, every finger on `gate`, with a dummy at each end on the diffusion it shares."""
    built = [[[row.Finger(gate) for _ in gates], list(nets)] for gates, nets in planned]
    first, last = built[0], built[-1]
    first[0].insert(0, row.Finger(first[1][0], "dummy"))
    first[1].insert(0, first[1][0])
    last[0].append(row.Finger(last[1][-1], "dummy"))
    last[1].append(last[1][-1])
    return row.Row(device, round(finger_width * 1000), round(length * 1000),
                   [row.Island(fingers, nets) for fingers, nets in built], [gate], x=x, y=y)


@dataclass
class UnitMirrorRecord:
    name: str
    device: str
    model: str
    finger_width: float
    l: float
    units: dict  # device, named by its drain pin, to units; REF first
    source: str
    supply: str
    rows: int
    cascode: dict | None = None  # finger_width, length, units, gate, middles

    @property
    def ring(self):
        return "p" if self.device == "nmos" else "n"

    @property
    def fingers(self):
        return {net: 2 * count for net, count in self.units.items()}

    def drain(self, net):
        """The net a bottom device drives: its pin, or the middle node under its cascode."""
        return self.cascode["middles"][net] if self.cascode else net

    @property
    def matched(self):
        """Matched devices as GATE:DRAIN keys of the centroid check, the bottom row, then the cascodes."""
        groups = [[f"REF:{self.drain(net)}" for net in self.units]]
        if self.cascode:
            groups.append([f"{self.cascode['gate']}:{net}" for net in self.cascode["units"]])
        return groups

    def schematic(self):
        ports = [("REF", "in")]
        if self.cascode:
            ports.append((self.cascode["gate"], "in"))
        ports += [(net, "out") for net in self.units if net != "REF"]
        if self.cascode:
            ports += [(self.cascode["middles"][net], "inout") for net in self.units]
        if self.source != self.supply:
            ports.append((self.source, "inout"))
        ports.append((self.supply, "inout"))

        devices = [{"name": f"M{net}", "model": self.device, "w": round(self.finger_width * fingers, 6),
                    "l": self.l, "nf": fingers,
                    "nets": {"d": self.drain(net), "g": "REF", "s": self.source, "b": self.supply}}
                   for net, fingers in self.fingers.items()]
        if self.cascode:
            for net, count in self.cascode["units"].items():
                devices.append({"name": f"MC{net}", "model": self.device,
                                "w": round(self.cascode["finger_width"] * 2 * count, 6),
                                "l": self.cascode["length"], "nf": 2 * count,
                                "nets": {"d": net, "g": self.cascode["gate"], "s": self.cascode["middles"][net],
                                         "b": self.supply}})
        kind = "cascode mirror" if self.cascode else "mirror"
        title = f"{self.name}: {self.device.upper()} {kind} of unit fingers, typed by laven.views"
        return {"title": title, "ports": ports, "devices": devices}


def most_units(device):
    """Units of one device at most: two fingers a unit within the PCell's maxNG."""
    return mos.max_fingers(device) // 2


def whole(value, most):
    return isinstance(value, int) and not isinstance(value, bool) and 1 <= value <= most


def check_size(device, finger_width, length, prefix=""):
    """Finger width and length inside the range of laven.mos, each refused under its own name."""
    try:
        mos.finger_width_nm(finger_width, f"{prefix}finger_width")
        mos.length_nm(device, length, f"{prefix}length")
    except mos.MosError as error:
        raise MirrorError(str(error)) from None


def validate_units(device, finger_width, length, reference, outputs, source, rows, cascode):
    """Refuse a bad parameter by name; return (units, source, cascode with its defaults filled in)."""
    if device not in SUPPLY:
        raise MirrorError(f"device {device!r} is unknown; the legal devices are {', '.join(SUPPLY)}")
    check_size(device, finger_width, length)
    most = most_units(device)
    legal = f"it must be a whole number of 1 to {most}, two fingers a unit within the PCell's maxNG"
    if not whole(reference, most):
        raise MirrorError(f"reference = {reference!r} units is illegal; {legal}")
    if not isinstance(outputs, dict) or not outputs:
        raise MirrorError(f"outputs = {outputs!r} is illegal; a mirror has at least one output, pin name to units")
    for net, count in outputs.items():
        if not whole(count, most):
            raise MirrorError(f"outputs[{net!r}] = {count!r} units is illegal; {legal}")
    if isinstance(rows, bool) or not isinstance(rows, int) or rows not in ROWS:
        raise MirrorError(f"rows = {rows!r} is illegal; a mirror has {' or '.join(map(str, ROWS))} rows")

    supply = SUPPLY[device]
    source = supply if source is None else source
    units = {"REF": reference, **outputs}
    taken = {}

    def claim(net, role):
        if not isinstance(net, str) or not PIN_NAME.fullmatch(net):
            raise MirrorError(f"{role} {net!r} is not a legal pin name (a letter, then letters, digits or _)")
        other = taken.get(net.upper())
        if other is not None:
            raise MirrorError(f"{role} {net!r} clashes with the pin of {other}")
        taken[net.upper()] = role

    claim("REF", "the reference")
    claim(supply, "the ring supply")
    if source != supply:
        claim(source, "source")
    for net in outputs:
        claim(net, "output")
    if cascode is None:
        return units, source, None

    # CASCODE
    if not isinstance(cascode, dict):
        raise MirrorError(f"cascode = {cascode!r} is illegal; it is a dict of {', '.join(CASCODE_KEYS)}")
    unknown = sorted(set(cascode) - set(CASCODE_KEYS))
    if unknown:
        raise MirrorError(f"cascode key {unknown[0]!r} is unknown; the legal keys are {', '.join(CASCODE_KEYS)}")
    filled = {"finger_width": finger_width, "length": length, "units": dict(units), "gate": "CASC",
              "middles": {net: f"X{net}" for net in units}}
    filled.update({key: value for key, value in cascode.items() if key != "middles"})
    middles = cascode.get("middles", {})
    if not isinstance(middles, dict):
        raise MirrorError(f"cascode middles = {middles!r} is illegal; it maps a device's pin to its middle node")
    for net in middles:
        if net not in units:
            raise MirrorError(f"cascode middles name {net!r}, which is no device of the mirror ({', '.join(units)})")
    filled["middles"].update(middles)
    check_size(device, filled["finger_width"], filled["length"], "cascode ")
    counts = filled["units"]
    if not isinstance(counts, dict):
        raise MirrorError(f"cascode units = {counts!r} is illegal; it maps each device's pin to units")
    for net in counts:
        if net not in units:
            raise MirrorError(f"cascode units name {net!r}, which is no device of the mirror ({', '.join(units)})")
    for net in units:
        if net not in counts:
            raise MirrorError(f"cascode units lack {net!r}; every device of the mirror has a cascode")
        if not whole(counts[net], most):
            raise MirrorError(f"cascode units[{net!r}] = {counts[net]!r} is illegal; {legal}")
    filled["units"] = {net: counts[net] for net in units}
    for net in units:
        if net[:1].upper() == "C" and net[1:].upper() in {other.upper() for other in units}:
            raise MirrorError(f"output {net!r} is illegal beside a cascode: its device and the cascode of "
                              f"{net[1:]} would both be named MC{net[1:]}")
    claim(filled["gate"], "the cascode gate")
    for net in units:
        claim(filled["middles"][net], f"the middle node of {net}")
    return units, source, filled


def snap_up(value, grid):
    return -(-value // grid) * grid


def draw_units(layout, name, device, finger_width, length, reference, outputs, source=None, rows=1, cascode=None):
    """Draw a mirror of unit fingers into a new cell; return (cell, UnitMirrorRecord).

    The reference has `reference` units and is the diode: its drain, REF, joins every gate.
    `outputs` maps each output pin, in order, to its units, so its ratio is units / reference.
    The sources go to `source`, by default the ring supply (VSS for NMOS, VDD for PMOS); any
    other net is a pin of its own. With rows=2 the half and its mirror image are stacked.

    `cascode`, a dict, adds a row of cascodes above, each device its own cascode with the keys:
    finger_width and length (um, default those of the mirror), units (pin to units, default the
    mirror's), gate (default CASC) and middles (pin to the name of the middle node pin, default
    X and the pin, as XREF). REF is then the drain of the reference's cascode and joins the
    bottom gates, the low-voltage cascode of draw().

    A bad parameter raises MirrorError before the cell is made. The limits are those of laven.mos
    for each finger_width (0.3 to 10 um, the model range) and length (Gat.a3 or Gat.a4 up to
    100 um), all on the 5 nm grid, and 1 to 50 units for every device and cascode, which keeps
    each device within the PCells' maxNG of 100 fingers. The rows are 1 or 2.
    """
    units, source, cascode = validate_units(device, finger_width, length, reference, outputs, source, rows, cascode)
    supply = SUPPLY[device]
    cell = layout.create_cell(name)
    grid = 2 * tech.grid_nm()
    record = UnitMirrorRecord(name, device, mos.DEVICES[device], finger_width, length, units, source, supply,
                              rows, cascode)

    # ROWS
    def bottom_net(net, kind):
        return source if kind == "source" else record.drain(net)

    drains = [record.drain(net) for net in units]
    bottoms = [unit_row(device, finger_width, length, planned, "REF")
               for planned in plan(units, bottom_net, rows)]
    level = None
    source_tracks, drain_tracks = [], []
    for devices in bottoms:
        if level is not None:
            devices.y = snap_up(level + row.TRACK_SPACE + row.TRACK_WIDTH + row.STUB_CLEARANCE
                                + devices.y - devices.bottom, grid)
        devices.draw(cell)
        level = devices.top + row.STUB_CLEARANCE + row.stack_height(len(drains))
    cascodes = None
    if cascode:
        def cascode_net(net, kind):
            return cascode["middles"][net] if kind == "source" else net

        planned = plan(cascode["units"], cascode_net)[0]
        cascodes = unit_row(device, cascode["finger_width"], cascode["length"], planned, cascode["gate"])
        middles_start = level + row.TRACK_SPACE
        cascodes.y = snap_up(middles_start + row.stack_height(len(drains)) + row.STUB_CLEARANCE
                             + cascodes.y - cascodes.bottom, grid)
        cascodes.x = (bottoms[0].right - cascodes.right) // 2 // grid * grid
        cascodes.draw(cell)
    rows_drawn = bottoms + ([cascodes] if cascodes else [])
    left = min(devices.x for devices in rows_drawn)
    right = max(devices.right for devices in rows_drawn)

    # TRACKS, drains above each row and the source below each bottom row
    for devices in bottoms:
        below = row.tracks(cell, [source], left, right, devices.bottom - row.STUB_CLEARANCE, False)
        above = row.tracks(cell, drains, left, right, devices.top + row.STUB_CLEARANCE, True)
        devices.connect(cell, {**below, **above})
        source_tracks.append(below[source])
        drain_tracks.append(above)
    pieces = {"REF": [("Metal1", devices.gate_tracks["REF"]) for devices in bottoms]}
    for tracks in drain_tracks:
        for net, box in tracks.items():
            pieces.setdefault(net, []).append(("Metal3", box))
    if cascodes:
        middles = row.tracks(cell, drains, left, right, middles_start, True)
        top = row.tracks(cell, list(units), left, right, cascodes.top + row.STUB_CLEARANCE, True)
        cascodes.connect(cell, {**middles, **top})
        for tracks in (middles, top):
            for net, box in tracks.items():
                pieces.setdefault(net, []).append(("Metal3", box))
        signals = {**drain_tracks[0], **top}
        pin(cell, "Metal1", cascode["gate"], cascodes.gate_tracks[cascode["gate"]])
    else:
        signals = drain_tracks[0]
    if source != supply:
        pieces[source] = [("Metal3", box) for box in source_tracks]
        signals[source] = source_tracks[0]

    # STRAPS, beside the rows, the gate link to REF on the left and the rest alternating right and left
    joined = [net for net, boxes in pieces.items() if len(boxes) > 1]
    for index, net in enumerate(joined):
        slot = index // 2
        if index % 2 == 0:
            x = left - LINK_SPACE - row.STRIP_WIDTH - slot * (row.STRIP_WIDTH + LINK_SPACE)
        else:
            x = right + LINK_SPACE + slot * (row.STRIP_WIDTH + LINK_SPACE)
        row.strap(cell, pieces[net], x - x % grid)

    # PINS AND RING
    for net, box in signals.items():
        pin(cell, "Metal3", net, box)
    _, metals = taps.enclose(cell, device, supply)
    if source == supply:
        for track in source_tracks:
            tie_to_ring(cell, metals, track)
    return cell, record
