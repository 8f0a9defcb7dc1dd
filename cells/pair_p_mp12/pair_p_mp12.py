"""Draws pair_p_mp12: the PMOS input pair MP1/MP2 of laven_opamp, 31 ABBA groups of 9.905 by 1 um fingers in 4 rows."""

from laven import pair

TYPED_VIEWS = True


def draw(layout):
    return pair.draw(layout, "pair_p_mp12", "pmos", finger_width=9.905, length=1.0, groups=31, rows=4)
