"""Body ties: a contacted strip of substrate (ptap) or n-well (ntap) diffusion."""

import klayout.db as kdb

from laven import tech
from laven.shapes import contacts, rect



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
