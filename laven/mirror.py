"""Current mirrors of sg13_hv unit fingers, reference and outputs interleaved, inside their ring."""

import re
from dataclasses import dataclass
from itertools import combinations, product

from laven import mos, row, tech, taps
from laven.shapes import pin, rect, vias1

SUPPLY = {"nmos": "VSS", "pmos": "VDD"}
RATIOS = (1, 8)
LINK_SPACE = 600  # nm, from the rows to the first Metal2 strap beside them
RING_PAD = 400  # nm, Metal2 of the via stack from the source track down to the ring, wide enough for M2.d
PIN_NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*")
CASCODE_KEYS = ("finger_width", "length", "units", "gate", "middles", "pins")
ROWS = (1, 2, 4)
CORE = 6  # fingers next to the middle of a balanced row that holds a pair of odd units


class MirrorError(ValueError):
    pass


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


# RATIO MIRRORS
def draw(layout, name, device, finger_width, length, ratio, cascode=False):
    """Draw a 1:ratio mirror by draw_units; pins REF OUT (CASC XR XO) and the ring's VSS (NMOS) or VDD (PMOS).

    The reference has one unit for an even ratio and two for an odd one, so that both halves of
    the row hold whole units of each device. In the cascode mirror REF is the drain of the
    reference cascode (the low-voltage cascode), so the cascode gates want an outside bias CASC
    near Vgs + Vdsat + 0.1 V from the supply, which keeps the mirror devices just in saturation.
    XR and XO, the nodes between the mirror devices and their cascodes, are no pins.

    A bad parameter raises MirrorError before the cell is made. The ratio is 1:1 to 1:8, which
    keeps the output within 16 units; the other limits are those of draw_units.
    """
    low, high = RATIOS
    if isinstance(ratio, bool) or not isinstance(ratio, int) or not low <= ratio <= high:
        raise MirrorError(f"ratio 1:{ratio!r} is illegal; a mirror has a ratio of 1:{low} to 1:{high}")
    if not isinstance(cascode, bool):
        raise MirrorError(f"cascode = {cascode!r} is illegal; it is True or False")
    reference = 1 if ratio % 2 == 0 else 2
    middles = {"middles": {"REF": "XR", "OUT": "XO"}, "pins": False} if cascode else None
    return draw_units(layout, name, device, finger_width, length, reference, {"OUT": ratio * reference},
                      cascode=middles)


# MIRRORS OF UNIT FINGERS
# A unit is two fingers, one in each half of the row, each the mirror image of the other about
# the middle, so that every device has its centroid in the middle and half its fingers face
# each way. In one half a device has pairs, two fingers about a drain, and one single finger
# when its count there is odd. Singles need a drain at an island end: one at the outer end of
# the half, one at the middle (the reference's, when it has one), and any others two by two
# at a break inside the half.
#
# BALANCED PAIRS
# Two devices named as a balanced pair trade places in the mirror image, so each sees the
# diffusions and the row end that the other sees in the first half. The first half must then
# put both on one centroid by itself. It holds quads P QQ P, each symmetric about its own
# middle, and for an odd count a core of six fingers next to the middle, found by search.
#
# FOUR ROWS
# Rows 1 and 2 are balanced rows as above, without the centroid condition, and rows 4 and 3 are
# their half-turn images about the centre of the stack, which puts every centroid on the
# centre. The end pairs trade places in the mirror image of rows 1 and 2, so the eight row
# ends fall one image pair to each of the four devices named as ends.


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


def mirrored(pieces, swap):
    """The mirror image of a half, middle first, each device of a pair in `swap` traded for the other."""
    return [Piece(swap.get(piece.device, piece.device), piece.fingers, piece.right, piece.left)
            for piece in reversed(pieces)]


def turned(islands_):
    """A row of islands turned end for end, as the half-turn image of the stack draws it."""
    return [(gates[::-1], nets[::-1]) for gates, nets in reversed(islands_)]


def partners(pairs):
    swap = {}
    for first, second in pairs:
        swap[first], swap[second] = second, first
    return swap


def spread(chunks):
    """Chunks (key, fingers) in order, each key's spread evenly over the run."""
    counts = {}
    for key, _ in chunks:
        counts[key] = counts.get(key, 0) + 1
    seen = {}
    order = []
    for position, (key, size) in enumerate(chunks):
        index = seen.get(key, 0)
        seen[key] = index + 1
        order.append(((index + 0.5) / counts[key], list(counts).index(key), position, key, size))
    return [(key, size) for *_, key, size in sorted(order)]


def off_centre(planned, net):
    """Devices of a row whose centroid or source-left share misses the middle, exact in finger pitches and breaks."""
    fingers = []
    for island, (gates, nets) in enumerate(planned):
        for index, device in enumerate(gates):
            fingers.append((device, island, nets[index] == net(device, "source")))
    count, breaks = len(fingers), len(planned) - 1
    missed = []
    for device in dict.fromkeys(device for device, _, _ in fingers):
        own = [(position, island, left) for position, (name, island, left) in enumerate(fingers) if name == device]
        pitches = sum(2 * position for position, _, _ in own) - len(own) * (count - 1)
        gaps = sum(2 * island for _, island, _ in own) - len(own) * breaks
        if pitches or gaps or 2 * sum(left for *_, left in own) != len(own):
            missed.append(device)
    return missed


def quad(first, second):
    return [Piece(first, 1, "drain", "source"), Piece(second, 2, "source", "source"), Piece(first, 1, "source", "drain")]


def cores(first, second):
    """Every core of six single fingers with two or four of `first`, the first finger of `first` tried first."""
    for count in (2, 4):
        for spots in combinations(range(CORE), count):
            for sides in product((True, False), repeat=CORE):
                yield [Piece(first if index in spots else second, 1, *(("source", "drain") if left else
                                                                        ("drain", "source")))
                       for index, left in enumerate(sides)]


def balanced_row(units, net, pairs, reference="REF"):
    """One row of the devices, every `units` count in fingers a half, each pair traded in the mirror image."""
    swap = partners(pairs)
    chunks = []
    odd = None
    for first, second in pairs:
        count = units[first]
        if count % 2:
            odd, count = (first, second), count - 3
        chunks += [((first, second), 4)] * (count // 2)
    outer = [piece for key, _ in spread(chunks) for piece in quad(*key)]
    others = {device: count for device, count in units.items() if device not in swap}
    if others:
        outer += half(others, reference)
    if odd is None:
        return islands(outer + mirrored(outer, swap), net)

    best = None
    for core in cores(*odd):
        pieces = outer + core
        planned = islands(pieces + mirrored(pieces, swap), net)
        if off_centre(planned, net):
            continue
        score = (core[0].device != odd[0], len(planned))
        if best is None or score < best[0]:
            best = (score, planned)
    if best is None:
        raise MirrorError(f"balanced pair {odd[0]} and {odd[1]} of {units[odd[0]]} fingers a half has no core of "
                          f"{CORE} fingers that keeps both centroids in the middle")
    return best[1]


def four_rows(units, net, ends, pairs):
    """Rows 1 to 4 from the bottom: balanced rows 1 and 2 under their half-turn images, rows 3 and 4.

    `units` counts fingers in rows 1 and 2 together for a device of the end pairs or `pairs`,
    and in each of rows 1 and 2 taken with their images for any other device.
    """
    end_pairs = [(ends[0], ends[1]), (ends[2], ends[3])]
    swap = partners(end_pairs + list(pairs))
    keys = list(end_pairs)
    keys += [tuple(pair) for pair in pairs if not any(set(pair) == set(key) for key in end_pairs)]
    keys += [(device,) for device in units if device not in swap]
    chunks = {}
    for key in keys:
        fingers = units[key[0]] if len(key) == 2 else units[key[0]] // 2
        chunks[key] = [2] * (fingers // 2) + [1] * (fingers % 2)

    # the end pairs first, then the rest to the shorter half, larger chunks first
    halves, lengths = [[], []], [0, 0]
    for index, key in enumerate(end_pairs):
        size = chunks[key].pop(0)
        halves[index].append((key, size))
        lengths[index] += size
    rest = sorted(((size, position, key) for position, key in enumerate(chunks) for size in chunks[key]),
                  key=lambda item: (-item[0], item[1]))
    for size, _, key in rest:
        index = 0 if lengths[0] <= lengths[1] else 1
        halves[index].append((key, size))
        lengths[index] += size

    rows = []
    for chosen in halves:
        taken = {}
        pieces = []
        for position, (key, size) in enumerate(chosen[:1] + spread(chosen[1:])):
            index = taken.get(key, 0)
            taken[key] = index + 1
            device = key[index % len(key)]
            if size == 2:
                pieces.append(Piece(device, 2, "source", "source"))
            elif position == 0:
                pieces.append(Piece(device, 1, "drain", "source"))
            else:
                pieces.append(Piece(device, 1, "source", "drain"))
        rows.append(islands(pieces + mirrored(pieces, swap), net))
    return rows + [turned(rows[1]), turned(rows[0])]


def plan(units, net, rows=1, reference="REF", pairs=(), ends=None):
    """Rows of islands: one row of the half and its mirror image, the half over its mirror image in two rows,
    a balanced row where `pairs` are named, or four rows about the centre with `ends`.
    """
    if rows == 4:
        return four_rows(units, net, ends, pairs)
    if pairs:
        return [balanced_row(units, net, pairs, reference)]
    first = islands(half(units, reference), net)
    second = turned(first)
    if rows == 2:
        return [first, second]
    (gates, nets), (mirror_gates, mirror_nets) = first[-1], second[0]
    return [first[:-1] + [(gates + mirror_gates, nets + mirror_nets[1:])] + second[1:]]


def unit_row(device, finger_width, length, planned, gate, x=0, y=0, apart=False):
    """A row of the planned islands, every finger on `gate`, with a dummy at each end on the diffusion it shares.

    With `apart` each end dummy stands on an island of its own, on the net of the end diffusion.
    """
    built = [[[row.Finger(gate) for _ in gates], list(nets)] for gates, nets in planned]
    first, last = built[0], built[-1]
    if apart:
        # Magic writes only the left diffusion of a dummy whose sides are one net, so a dummy that shares
        # the end strip reads larger at the left end than at the right. A lone dummy reads one end strip
        # at either end, and the end finger keeps its whole end strip.
        built.insert(0, [[row.Finger(first[1][0], "dummy")], [first[1][0]] * 2])
        built.append([[row.Finger(last[1][-1], "dummy")], [last[1][-1]] * 2])
    else:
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
    cascode: dict | None = None  # finger_width, length, units, gate, middles, pins
    ends: tuple | None = None  # four rows: the devices at the left and right ends of rows 1 and 2
    pairs: tuple = ()  # balanced pairs of devices, by pin

    @property
    def ring(self):
        return "p" if self.device == "nmos" else "n"

    @property
    def fingers(self):
        return {net: 2 * count for net, count in self.units.items()}

    def drain(self, net):
        """The net a bottom device drives: its pin, or the middle node under its cascode."""
        return self.cascode["middles"][net] if self.cascode else net

    def bottom_key(self, net):
        """A bottom device as a key of the centroid check; an unlabelled middle node is named by its cascode."""
        if self.cascode and not self.cascode["pins"]:
            return f"REF:{self.cascode['gate']}:{net}"
        return f"REF:{self.drain(net)}"

    @property
    def matched(self):
        """Matched devices as GATE:DRAIN keys of the centroid check, the bottom row, then the cascodes."""
        groups = [[self.bottom_key(net) for net in self.units]]
        if self.cascode:
            groups.append([f"{self.cascode['gate']}:{net}" for net in self.cascode["units"]])
        return groups

    @property
    def balanced(self):
        """Balanced pairs as keys of `matched`, the bottom devices, then their cascodes."""
        found = [[self.bottom_key(net) for net in pair] for pair in self.pairs]
        if self.cascode:
            found += [[f"{self.cascode['gate']}:{net}" for net in pair] for pair in self.pairs]
        return found

    def bottom_net(self, net, kind):
        return self.source if kind == "source" else self.drain(net)

    def cascode_net(self, net, kind):
        return self.cascode["middles"][net] if kind == "source" else net

    def bottom_plan(self):
        """The bottom rows, from the lowest, each as islands of (gates, diffusion nets)."""
        return plan(self.units, self.bottom_net, self.rows, pairs=self.pairs, ends=self.ends)

    def cascode_plan(self):
        """The cascode row as islands, or None."""
        if not self.cascode:
            return None
        return plan(self.cascode["units"], self.cascode_net, pairs=self.pairs)[0]

    def schematic(self):
        ports = [("REF", "in")]
        if self.cascode:
            ports.append((self.cascode["gate"], "in"))
        ports += [(net, "out") for net in self.units if net != "REF"]
        if self.cascode and self.cascode["pins"]:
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


def parameter(net):
    return "reference" if net == "REF" else f"outputs[{net!r}]"


def check_pairs(balanced, units, cascode, rows):
    """The balanced pairs as a tuple of pin pairs, refused where a row cannot hold them."""
    if balanced is None:
        return ()
    shape = "a list of pairs of device pins, as [['A1', 'A2']]"
    if not isinstance(balanced, (list, tuple)):
        raise MirrorError(f"balanced = {balanced!r} is illegal; it is {shape}")
    pairs = []
    taken = set()
    for pair in balanced:
        if not isinstance(pair, (list, tuple)) or len(pair) != 2 or pair[0] == pair[1]:
            raise MirrorError(f"balanced pair {pair!r} is illegal; balanced is {shape}")
        for net in pair:
            if net not in units:
                raise MirrorError(f"balanced pair {pair!r} names {net!r}, which is no device of the mirror "
                                  f"({', '.join(units)})")
            if net in taken:
                raise MirrorError(f"balanced pair {pair!r} names {net!r} a second time; a device has one partner")
            taken.add(net)
        first, second = pair
        counts = [("units", units)] + ([("cascode units", cascode["units"])] if cascode else [])
        for what, found in counts:
            if found[first] != found[second]:
                raise MirrorError(f"balanced pair {pair!r} has {what} {found[first]} and {found[second]}; "
                                  f"the two devices of a balanced pair are equal")
            if rows == 1 and found[first] < 2:
                raise MirrorError(f"balanced pair {pair!r} has {what} {found[first]}; one row balances a pair "
                                  f"of 2 units a device or more")
        pairs.append((first, second))
    if rows == 2 and pairs:
        raise MirrorError(f"balanced = {balanced!r} is illegal with rows = 2; balanced pairs are drawn in "
                          f"one row or in four")
    if rows == 1:
        for what, found in [("units", units)] + ([("cascode units", cascode["units"])] if cascode else []):
            odd = [pair for pair in pairs if found[pair[0]] % 2]
            if len(odd) > 1:
                raise MirrorError(f"balanced = {balanced!r} is illegal; {len(odd)} pairs have an odd number of "
                                  f"{what}, and one row balances one such pair at most")
    return tuple(pairs)


def check_ends(ends, units, rows, cascode, pairs):
    """The four devices at the row ends, for four rows only; every device off the end pairs has even units."""
    if rows != 4:
        if ends is not None:
            raise MirrorError(f"ends = {ends!r} is illegal with rows = {rows}; only four rows take ends")
        return None
    if cascode is not None:
        raise MirrorError("rows = 4 is illegal with a cascode; four rows hold the mirror devices alone")
    shape = "four devices of the mirror, the left and right ends of row 1, then of row 2"
    if not isinstance(ends, (list, tuple)) or len(ends) != 4 or len(set(ends)) != 4:
        raise MirrorError(f"ends = {ends!r} is illegal; four rows take ends, {shape}")
    for net in ends:
        if net not in units:
            raise MirrorError(f"ends name {net!r}, which is no device of the mirror ({', '.join(units)})")
    end_pairs = [(ends[0], ends[1]), (ends[2], ends[3])]
    for first, second in end_pairs:
        if units[first] != units[second]:
            raise MirrorError(f"ends {first!r} and {second!r} have {units[first]} and {units[second]} units; "
                              f"the two ends of a row trade places in its mirror image, so they are equal")
    for pair in pairs:
        if set(pair) & set(ends) and not any(set(pair) == set(key) for key in end_pairs):
            raise MirrorError(f"balanced pair {list(pair)!r} splits the end pairs of {list(ends)!r}; in four rows "
                              f"a balanced pair is an end pair or holds no end")
    paired = {net for pair in end_pairs + list(pairs) for net in pair}
    for net, count in units.items():
        if net not in paired and count % 2:
            raise MirrorError(f"{parameter(net)} = {count} units is illegal in four rows; a device outside the "
                              f"end pairs and balanced pairs has an even number of units")
    return tuple(ends)


def validate_units(device, finger_width, length, reference, outputs, source, rows, cascode, ends=None,
                   balanced=None):
    """Refuse a bad parameter by name; return (units, source, cascode with its defaults filled in, ends, pairs)."""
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
        raise MirrorError(f"rows = {rows!r} is illegal; a mirror has 1 or 2 rows, or 4 rows about its centre "
                          f"with ends named")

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
    filled = None if cascode is None else check_cascode(cascode, device, finger_width, length, units, most, legal,
                                                        claim)
    pairs = check_pairs(balanced, units, filled, rows)
    ends = check_ends(ends, units, rows, filled, pairs)
    return units, source, filled, ends, pairs


def check_cascode(cascode, device, finger_width, length, units, most, legal, claim):
    if not isinstance(cascode, dict):
        raise MirrorError(f"cascode = {cascode!r} is illegal; it is a dict of {', '.join(CASCODE_KEYS)}")
    unknown = sorted(set(cascode) - set(CASCODE_KEYS))
    if unknown:
        raise MirrorError(f"cascode key {unknown[0]!r} is unknown; the legal keys are {', '.join(CASCODE_KEYS)}")
    filled = {"finger_width": finger_width, "length": length, "units": dict(units), "gate": "CASC",
              "middles": {net: f"X{net}" for net in units}, "pins": True}
    filled.update({key: value for key, value in cascode.items() if key != "middles"})
    middles = cascode.get("middles", {})
    if not isinstance(middles, dict):
        raise MirrorError(f"cascode middles = {middles!r} is illegal; it maps a device's pin to its middle node")
    for net in middles:
        if net not in units:
            raise MirrorError(f"cascode middles name {net!r}, which is no device of the mirror ({', '.join(units)})")
    filled["middles"].update(middles)
    check_size(device, filled["finger_width"], filled["length"], "cascode ")
    if not isinstance(filled["pins"], bool):
        raise MirrorError(f"cascode pins = {filled['pins']!r} is illegal; it is True or False")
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
    return filled


def snap_up(value, grid):
    return -(-value // grid) * grid


def tie_height():
    return tech.rule_nm("Cnt.a") + 2 * tech.rule_nm("Cnt.c")


def strap_slots(joined, record):
    """(net, side, slot) of each strap; the nets of a balanced pair take one slot, the first on the left.

    Magic's "rc" extraction shares a diffusion's area out by the subnodes of its net, so the
    straps of a pair are drawn as mirror images too, or equal diffusions extract unequal.
    """
    partner = {}
    for first, second in record.pairs:
        for one, other in ((record.drain(first), record.drain(second)),
                           ((first, second) if record.cascode else (None, None))):
            if one is not None and one in joined and other in joined:
                partner[one], partner[other] = ("left", other), ("right", one)
    placed = []
    taken = {"left": 0, "right": 0}
    done = set()
    for net in joined:
        if net in done:
            continue
        if net in partner:
            side, other = partner[net]
            slot = max(taken.values())
            firsts = (net, other) if side == "left" else (other, net)
            placed += [(firsts[0], "left", slot), (firsts[1], "right", slot)]
            taken = {"left": slot + 1, "right": slot + 1}
            done |= {net, other}
            continue
        side = "left" if taken["left"] <= taken["right"] else "right"
        placed.append((net, side, taken[side]))
        taken[side] += 1
        done.add(net)
    return placed


def draw_units(layout, name, device, finger_width, length, reference, outputs, source=None, rows=1, cascode=None,
               ends=None, balanced=None):
    """Draw a mirror of unit fingers into a new cell; return (cell, UnitMirrorRecord).

    The reference has `reference` units and is the diode: its drain, REF, joins every gate.
    `outputs` maps each output pin, in order, to its units, so its ratio is units / reference.
    The sources go to `source`, by default the ring supply (VSS for NMOS, VDD for PMOS); any
    other net is a pin of its own. With rows=2 the half and its mirror image are stacked.

    rows=4 draws rows 1 and 2 under their half-turn images about the centre of the stack, so every
    centroid sits on the centre. `ends` names four devices: the left and right ends of row 1, then
    of row 2. Each two of a row trade places in the mirror image of its halves, so they have
    equal units, and every device outside these pairs and the balanced pairs has an even number
    of units. A body tie runs between each two rows.

    `balanced`, a list of pairs of device pins, draws each pair traded in the mirror image of each
    row, cascodes included, so the two see the same diffusions and row ends. One row balances a
    pair of 2 units a device or more, and at most one pair of odd units a row. Where such a row ends
    on a net of its own devices, the end dummies stand on islands of their own.

    `cascode`, a dict, adds a row of cascodes above, each device its own cascode with the keys:
    finger_width and length (um, default those of the mirror), units (pin to units, default the
    mirror's), gate (default CASC) and middles (pin to the name of the middle node pin, default
    X and the pin, as XREF), and pins (default True; False leaves the middle nodes unlabelled).
    REF is then the drain of the reference's cascode and joins the bottom gates, a low-voltage
    cascode. Four rows take no cascode.

    A bad parameter raises MirrorError before the cell is made. The limits are those of laven.mos
    for each finger_width (0.3 to 10 um, the model range) and length (Gat.a3 or Gat.a4 up to
    100 um), all on the 5 nm grid, and 1 to 50 units for every device and cascode, which keeps
    each device within the PCells' maxNG of 100 fingers. The rows are 1, 2 or 4.
    """
    units, source, cascode, ends, pairs = validate_units(device, finger_width, length, reference, outputs, source,
                                                         rows, cascode, ends, balanced)
    supply = SUPPLY[device]
    record = UnitMirrorRecord(name, device, mos.DEVICES[device], finger_width, length, units, source, supply,
                              rows, cascode, ends, pairs)
    # a balanced row whose ends lie on the pair's own nets keeps its end dummies apart
    apart = bool(record.pairs) and record.rows == 1
    bottoms = [unit_row(device, finger_width, length, planned, "REF", apart=apart and planned[0][1][0] != source)
               for planned in record.bottom_plan()]
    cascodes = None
    if cascode:
        cascodes = unit_row(device, cascode["finger_width"], cascode["length"], record.cascode_plan(),
                            cascode["gate"], apart=apart)
    cell = layout.create_cell(name)
    grid = 2 * tech.grid_nm()

    # ROWS, centred on one axis, a tie slot between each two bottom rows
    drains = [record.drain(net) for net in units]
    widest = max(devices.right for devices in bottoms + ([cascodes] if cascodes else []))
    level = None
    tie_tops = []
    for devices in bottoms:
        devices.x = (widest - devices.right) // 2 // tech.grid_nm() * tech.grid_nm()
        if level is not None:
            tie_tops.append(level + row.TRACK_SPACE + tie_height())
            devices.y = snap_up(tie_tops[-1] + row.TRACK_SPACE + row.TRACK_WIDTH + row.STUB_CLEARANCE
                                + devices.y - devices.bottom, grid)
        devices.draw(cell)
        level = devices.top + row.STUB_CLEARANCE + row.stack_height(len(drains))
    if cascodes:
        middles_start = level + row.TRACK_SPACE
        cascodes.y = snap_up(middles_start + row.stack_height(len(drains)) + row.STUB_CLEARANCE
                             + cascodes.y - cascodes.bottom, grid)
        cascodes.x = (widest - cascodes.right) // 2 // grid * grid
        cascodes.draw(cell)
    rows_drawn = bottoms + ([cascodes] if cascodes else [])
    left = min(devices.x for devices in rows_drawn)
    right = max(devices.right for devices in rows_drawn)

    # TRACKS, drains above each row and the source below each bottom row
    source_tracks, drain_tracks = [], []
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
        signals = {**(drain_tracks[0] if cascode["pins"] else {}), **top}
        pin(cell, "Metal1", cascode["gate"], cascodes.gate_tracks[cascode["gate"]])
    else:
        signals = drain_tracks[0]
    if source != supply:
        pieces[source] = [("Metal3", box) for box in source_tracks]
        signals[source] = source_tracks[0]

    # STRAPS, beside the rows, the gate link to REF on the left and the rest alternating right and left
    joined = [net for net, boxes in pieces.items() if len(boxes) > 1]
    for net, side, slot in strap_slots(joined, record):
        if side == "left":
            x = left - LINK_SPACE - row.STRIP_WIDTH - slot * (row.STRIP_WIDTH + LINK_SPACE)
        else:
            x = right + LINK_SPACE + slot * (row.STRIP_WIDTH + LINK_SPACE)
        row.strap(cell, pieces[net], x - x % grid)

    # TIES BETWEEN ROWS, across the cell and joined to the ring in Metal1
    span = cell.bbox()
    well = "p" if device == "nmos" else "n"
    ties = [taps.tie_strip(cell, well, span.left, span.right, top)[1] for top in tie_tops]

    # PINS AND RING
    for net, box in signals.items():
        pin(cell, "Metal3", net, box)
    inner, metals = taps.enclose(cell, device, supply)
    for metal in ties:
        rect(cell, "Metal1", inner.left, metal.bottom, metal.left, metal.top)
        rect(cell, "Metal1", metal.right, metal.bottom, inner.right, metal.top)
    if source == supply:
        for track in source_tracks:
            tie_to_ring(cell, metals, track)
    return cell, record
