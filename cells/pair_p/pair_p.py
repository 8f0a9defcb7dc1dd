"""Draws pair_p: the PMOS differential pair of 2 um by 1 um fingers, ABBA and BAAB halves in one row."""

from laven import pair


def draw(layout):
    return pair.draw(layout, "pair_p", "pmos", finger_width=2.0, length=1.0, groups=2)
