"""Common-centroid differential pairs of sg13_hv devices inside their own guard ring."""

from dataclasses import dataclass

from laven import mos, row, taps
from laven.shapes import pin

PATTERNS = ("ABBA",)
SUPPLY = {"nmos": "VSS", "pmos": "VDD"}
GROUPS = (1, 8)


class PairError(ValueError):
    pass


@dataclass
class PairRecord:
    name: str
    device: str
    model: str
    finger_width: float
    l: float
    nf: int  # fingers of each device
    pattern: str
    supply: str
    dummy_net: str = "DA"

    @property
    def w(self):
        return round(self.finger_width * self.nf, 6)

    @property
    def ring(self):
        return "p" if self.device == "nmos" else "n"

    @property
    def matched(self):
        """Matched devices as (gate net, drain net) keys of the centroid check."""
        return [["INP:DA", "INN:DB"]]


def validate(device, finger_width, length, groups, pattern):
    if pattern not in PATTERNS:
        raise PairError(f"pattern {pattern!r} is unknown; the legal patterns are {', '.join(PATTERNS)}")
    low, high = GROUPS
    if isinstance(groups, bool) or not isinstance(groups, int) or not low <= groups <= high:
        raise PairError(f"groups = {groups!r} is illegal; a pair has {low} to {high} groups of ABBA")
    try:
        mos.validate(device, finger_width, length, 1)
    except mos.MosError as error:
        raise PairError(str(error)) from None


def draw(layout, name, device, finger_width, length, groups=2, pattern="ABBA"):
    """Draw the pair into a new cell; pins INP INN DA DB TAIL and the ring's VSS (NMOS) or VDD (PMOS).

    Device A (gate INP, drain DA) and device B (gate INN, drain DB) share the source TAIL. Each group
    is A B B A with the tail between A and B, and a dummy at each row end sits on DA, the diffusion
    it shares.
    """
    validate(device, finger_width, length, groups, pattern)
    cell = layout.create_cell(name)
    fingers = [row.Finger("DA", "dummy")] + [row.Finger(gate) for gate in ("INP", "INN", "INN", "INP")] * groups
    fingers.append(row.Finger("DA", "dummy"))
    nets = ["DA", "DA"] + ["TAIL", "DB", "TAIL", "DA"] * groups + ["DA"]
    devices = row.Row(device, round(finger_width * 1000), round(length * 1000), [row.Island(fingers, nets)],
                      ["INP", "INN"])
    devices.draw(cell)

    # TRACKS
    top = row.tracks(cell, ["DA", "DB"], devices.x, devices.right, devices.top + row.STUB_CLEARANCE, True)
    bottom = row.tracks(cell, ["TAIL"], devices.x, devices.right, devices.bottom - row.STUB_CLEARANCE, False)
    devices.connect(cell, {**top, **bottom})

    # PINS AND RING
    for net, box in {**top, **bottom}.items():
        pin(cell, "Metal3", net, box)
    for net, box in devices.gate_tracks.items():
        pin(cell, "Metal1", net, box)
    supply = SUPPLY[device]
    taps.enclose(cell, device, supply)
    record = PairRecord(name, device, mos.DEVICES[device], finger_width, length, 2 * groups, pattern, supply)
    return cell, record
