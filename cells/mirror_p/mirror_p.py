"""Draws mirror_p: the PMOS plain mirror 1:1 of 2 um by 1 um fingers."""

from laven import mirror


def draw(layout):
    return mirror.draw(layout, "mirror_p", "pmos", finger_width=2.0, length=1.0, ratio=1, cascode=False)
