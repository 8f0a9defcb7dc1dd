"""Draws mirror_n: the NMOS plain mirror 1:4 of 2 um by 1 um fingers."""

from laven import mirror


def draw(layout):
    return mirror.draw(layout, "mirror_n", "nmos", finger_width=2.0, length=1.0, ratio=4, cascode=False)
