"""Plain and cascode current mirrors of sg13_hv devices, reference and output interleaved, inside their ring."""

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


def validate(device, finger_width, length, ratio):
    low, high = RATIOS
    if isinstance(ratio, bool) or not isinstance(ratio, int) or not low <= ratio <= high:
        raise MirrorError(f"ratio 1:{ratio!r} is illegal; a mirror has a ratio of 1:{low} to 1:{high}")
    try:
        mos.validate(device, finger_width, length, 1)
    except mos.MosError as error:
        raise MirrorError(str(error)) from None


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


def draw(layout, name, device, finger_width, length, ratio, cascode=False):
    """Draw a 1:ratio mirror into a new cell; pins REF OUT (CASC) and the ring's VSS (NMOS) or VDD (PMOS).

    The gates of the mirror devices join REF. In the cascode mirror REF is the drain of the reference
    cascode (the low-voltage cascode), so the cascode gates want an outside bias CASC near
    Vgs + Vdsat + 0.1 V from the supply, which keeps the mirror devices just in saturation.
    """
    validate(device, finger_width, length, ratio)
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
    inner, metals = taps.enclose(cell, device, supply)
    track = source[supply]
    for side in metals[2:]:
        centre = (side.left + side.right) // 2 // grid * grid
        x1, x2 = centre - RING_PAD // 2, centre + RING_PAD // 2
        rect(cell, "Metal3", min(x1, track.left), track.bottom, max(x2, track.right), track.top)
        rect(cell, "Metal2", x1, track.bottom, x2, track.top)
        row.via2(cell, x1, track.bottom, x2, track.top)
        vias1(cell, x1, track.bottom, x2, track.top)
    del inner
    record = MirrorRecord(name, device, mos.DEVICES[device], finger_width, length, ratio,
                          2 * order.count("R"), cascode, supply)
    return cell, record
