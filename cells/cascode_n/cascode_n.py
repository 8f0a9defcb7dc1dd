"""Draws cascode_n: the NMOS cascode mirror 1:2 of 2 um by 1 um fingers."""

from laven import mirror


def draw(layout):
    return mirror.draw(layout, "cascode_n", "nmos", finger_width=2.0, length=1.0, ratio=2, cascode=True)
