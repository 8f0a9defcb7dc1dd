"""Body ties: a contacted strip or a closed ring of substrate (ptap) or n-well (ntap) diffusion."""

import klayout.db as kdb

from laven import tech
from laven.shapes import contacts, pin, rect

RING_METAL_MARGIN = 70  # nm, Metal1 past the ring's Activ on each side
RING_CLEARANCE = 1000  # nm, from everything inside to the ring


def tie_strip(cell, well, x1, x2, top):
    """A horizontal tie, one contact high, from x1 to x2 with its top edge at `top`; returns (Activ box, Metal1 box).

    A substrate tie ("p") carries its own pSD. An n-well tie ("n") gets no implant, and the
    caller draws the NWell around it.
    """
    if well not in ("p", "n"):
        raise ValueError(f"tie well {well!r} is unknown; the legal ones are p and n")
    enclosure = tech.rule_nm("Cnt.c")
    metal_end = tech.rule_nm("M1.c1")
    bottom = top - tech.rule_nm("Cnt.a") - 2 * enclosure
    activ = rect(cell, "Activ", x1, bottom, x2, top)
    contacts(cell, x1 + enclosure, bottom + enclosure, x2 - enclosure, top - enclosure)
    metal = rect(cell, "Metal1", x1, bottom + enclosure - metal_end, x2, top - enclosure + metal_end)
    if well == "p":
        implant = tech.rule_nm("pSD.c1")
        rect(cell, "pSD", x1 - implant, bottom - implant, x2 + implant, top + implant)
    return kdb.Box(activ), kdb.Box(metal)


def ring(cell, well, inner):
    """A closed tie ring of Activ, contacts and Metal1 around the box `inner`; returns (Activ outer box, Metal1 boxes).

    A substrate ring ("p") carries its pSD. An n-well ring ("n") gets no implant, and the caller
    draws the NWell over it. The Metal1 is wider than the Activ so that via stacks can land on it.
    """
    if well not in ("p", "n"):
        raise ValueError(f"ring well {well!r} is unknown; the legal ones are p and n")
    enclosure = tech.rule_nm("Cnt.c")
    size = tech.rule_nm("Cnt.a")
    width = size + 2 * enclosure
    metal_margin = RING_METAL_MARGIN
    outer = inner.enlarged(width, width)
    sides = [
        kdb.Box(outer.left, outer.bottom, outer.right, inner.bottom),
        kdb.Box(outer.left, inner.top, outer.right, outer.top),
        kdb.Box(outer.left, inner.bottom, inner.left, inner.top),
        kdb.Box(inner.right, inner.bottom, outer.right, inner.top),
    ]
    metals = []
    for side in sides:
        rect(cell, "Activ", side.left, side.bottom, side.right, side.top)
        metals.append(rect(cell, "Metal1", side.left - metal_margin, side.bottom - metal_margin,
                           side.right + metal_margin, side.top + metal_margin))
    for side in sides[:2]:
        contacts(cell, side.left + enclosure, side.bottom + enclosure, side.right - enclosure, side.top - enclosure)
    space = tech.rule_nm("Cnt.b")
    for side in sides[2:]:
        contacts(cell, side.left + enclosure, side.bottom + space, side.right - enclosure, side.top - space)
    if well == "p":
        implant = tech.rule_nm("pSD.c1")
        grown = outer.enlarged(implant, implant)
        hole = inner.enlarged(-implant, -implant)
        for x1, y1, x2, y2 in ((grown.left, grown.bottom, grown.right, hole.bottom),
                               (grown.left, hole.top, grown.right, grown.top),
                               (grown.left, hole.bottom, hole.left, hole.top),
                               (hole.right, hole.bottom, grown.right, hole.top)):
            rect(cell, "pSD", x1, y1, x2, y2)
    return outer, metals


def enclose(cell, device, supply, clearance=RING_CLEARANCE):
    """Ring the whole content of `cell` with the tie of its devices' well, labelled `supply`, and draw the well and thick oxide.

    NMOS groups get a p+ substrate ring, PMOS groups an n-well guard ring inside an NWell over
    everything. Returns the ring's (inner box, Metal1 side boxes: bottom, top, left, right).
    """
    if device not in ("nmos", "pmos"):
        raise ValueError(f"device {device!r} is unknown; the legal devices are nmos and pmos")
    inner = cell.bbox().enlarged(clearance, clearance)
    well = "p" if device == "nmos" else "n"
    outer, metals = ring(cell, well, inner)
    oxide = outer.enlarged(tech.rule_nm("TGO.a"), tech.rule_nm("TGO.a"))
    if device == "pmos":
        nwell = outer.enlarged(tech.rule_nm("NW.e1"), tech.rule_nm("NW.e1"))
        rect(cell, "NWell", nwell.left, nwell.bottom, nwell.right, nwell.top)
        oxide += nwell
    rect(cell, "ThickGateOx", oxide.left, oxide.bottom, oxide.right, oxide.top)
    pin(cell, "Metal1", supply, metals[0])
    return inner, metals
