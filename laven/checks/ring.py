"""Guard rings: one closed loop of contacted tie diffusion under Metal1 around every device of a cell."""

import argparse
import sys
from dataclasses import dataclass, field

import klayout.db as kdb

from laven import tech
from laven.checks import CheckError, load, region

KINDS = {"p": "P+ tie diffusion outside NWell", "n": "N+ tie diffusion inside NWell"}
GAP_RULE = "LU.d"

# ALL ROUND
# The ring is the polygon of tie diffusion (Activ off GatPoly; under pSD and outside
# NWell for "p", inside NWell and off pSD for "n") that has exactly one hole, and
# every device of the cell lies in that hole: each gate finger (GatPoly over Activ),
# rppd body (GatPoly under SalBlock) and MIM plate. The Metal1 over the ring must form
# a loop of its own around the hole. The contacts under that Metal1 must follow the
# loop with no gap between neighbours longer than the 6 um of LU.d, the kit's reach
# of tie Activ beyond a contact (LU.d1, its substrate twin, has no entry in the rule
# table); a gap is taken edge to edge, and round a corner as the larger of its x
# and y parts.


@dataclass
class RingResult:
    cell: str
    kind: str
    limit: float  # um, longest gap between neighbouring contacts
    fingers: int = 0  # gate fingers inside the ring
    bodies: int = 0  # rppd bodies inside the ring
    plates: int = 0  # MIM plates inside the ring
    gap: float | None = None  # um, longest gap found
    reasons: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.reasons

    @property
    def reason(self):
        return "; ".join(self.reasons)

    def line(self):
        name = f"ring {self.kind}"
        if not self.passed:
            return f"{self.cell:16} {name:8} FAIL {self.reason}"
        counts = [(self.fingers, "gate fingers"), (self.bodies, "rppd bodies"), (self.plates, "MIM plates")]
        held = ", ".join(f"{count} {what}" for count, what in counts if count) or "no device"
        return (f"{self.cell:16} {name:8} pass closed around {held}, "
                f"longest contact gap {self.gap:.3f} um against max {self.limit:g} um")


# LOOPS
def tie_diffusion(top, kind):
    activ = region(top, "Activ") - region(top, "GatPoly")
    implant, well = region(top, "pSD"), region(top, "NWell")
    if kind == "p":
        return (activ & implant) - well
    return (activ & well) - implant


def hole_of(polygon, index=0):
    return kdb.Region(kdb.Polygon(list(polygon.each_point_hole(index))))


def encircles(shapes, hole):
    """True when a polygon of `shapes` has a hole that holds all of `hole`."""
    for polygon in shapes.each():
        for index in range(polygon.holes()):
            if (hole - hole_of(polygon, index)).is_empty():
                return True
    return False


def closes(cuts, ring, hole, reach, step):
    """True when the contacts, grown by `reach` along the ring, close into a loop round the hole.

    Each contact grows by half the reach on each side, so two neighbours meet when
    the reach is their gap. The growth goes in steps, each kept to the ring and
    shorter than the hole is wide, so that it cannot jump across the hole.
    """
    grown = cuts
    while reach > 0:
        part = min(step, reach)
        before = part // 2
        grown = grown.minkowski_sum(kdb.Box(-before, -before, part - before, part - before)) & ring
        reach -= part
    return encircles(grown, hole)


def longest_gap(cuts, ring, hole):
    """The longest gap between neighbouring contacts along the ring, in database units."""
    size = hole.bbox()
    step = max(1, min(size.width(), size.height()) // 2)
    limit = 4 * (ring.bbox().width() + ring.bbox().height())
    if closes(cuts, ring, hole, 0, step):
        return 0

    # gallop up, then halve
    low, high = 0, 1000
    while not closes(cuts, ring, hole, high, step):
        if high > limit:
            raise CheckError("the contacts on the ring do not close into a loop at any reach")
        low, high = high, 2 * high
    while high - low > 1:
        middle = (low + high) // 2
        if closes(cuts, ring, hole, middle, step):
            high = middle
        else:
            low = middle
    return high


# CHECK
def check(path, cell=None, kind="p"):
    """The ring of tie diffusion of `kind` ("p" or "n") around the gate fingers of the cell in the GDS at `path`."""
    if kind not in KINDS:
        raise CheckError(f"ring kind {kind!r} is unknown; the legal kinds are {', '.join(KINDS)}")
    layout, top = load(path, cell)
    dbu = layout.dbu
    result = RingResult(top.name, kind, tech.rule(GAP_RULE))
    ties = tie_diffusion(top, kind)
    gates = (region(top, "GatPoly") & region(top, "Activ")).merged()
    bodies = (region(top, "GatPoly") & region(top, "SalBlock")).merged()
    plates = region(top, "MIM").merged()
    devices = gates + bodies + plates

    # the loop
    loops = [polygon for polygon in ties.each() if polygon.holes() == 1]
    if not loops:
        holes = max((polygon.holes() for polygon in ties.each()), default=0)
        if ties.is_empty():
            result.reasons.append(f"no {KINDS[kind]}")
        elif holes:
            result.reasons.append(f"the {KINDS[kind]} has {holes} holes; a ring has one")
        else:
            result.reasons.append(f"the {KINDS[kind]} is open: no closed loop")
        return result
    chosen = max(loops, key=lambda polygon: devices.inside(hole_of(polygon)).count())
    ring, hole = kdb.Region(chosen), hole_of(chosen)

    # devices inside
    result.fingers = gates.inside(hole).count()
    result.bodies = bodies.inside(hole).count()
    result.plates = plates.inside(hole).count()
    outside = devices.not_inside(hole)
    if devices.is_empty():
        result.reasons.append("no device in the cell: no gate finger, rppd body or MIM plate")
    elif not outside.is_empty():
        centre = outside.bbox().center()
        result.reasons.append(f"{outside.count()} of {devices.count()} devices outside the ring, "
                              f"around ({centre.x * dbu:.3f}, {centre.y * dbu:.3f})")

    # metal and contacts
    metal = ring & region(top, "Metal1")
    if not encircles(metal, hole):
        result.reasons.append("the Metal1 over the ring is open")
    cuts = region(top, "Cont").inside(metal)
    if cuts.is_empty():
        result.reasons.append("no contact under Metal1 on the ring")
        return result
    result.gap = longest_gap(cuts, ring, hole) * dbu
    if result.gap > result.limit + 1e-9:
        result.reasons.append(f"a gap of {result.gap:.3f} um between contacts, over the {result.limit:g} um "
                              f"of {GAP_RULE}")
    return result


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m laven.checks.ring")
    parser.add_argument("gds", nargs="+", help="GDS files, one top cell each")
    parser.add_argument("--kind", choices=sorted(KINDS), required=True,
                        help="p: substrate ring of P+ outside NWell; n: n-well ring of N+ inside NWell")
    parser.add_argument("--cell", help="cell name, when a GDS holds more than one top cell")
    arguments = parser.parse_args(argv)

    failed = False
    for path in arguments.gds:
        try:
            result = check(path, arguments.cell, arguments.kind)
        except (CheckError, tech.KitError) as error:
            print(f"ring: {error}", file=sys.stderr)
            failed = True
            continue
        print(result.line())
        failed = failed or not result.passed
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
