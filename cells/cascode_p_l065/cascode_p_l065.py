"""Draws cascode_p_l065: the PMOS cascode mirror 1:2 of 4 um by 0.65 um fingers, at a length where the dummy pads once broke V1.c."""

from laven import mirror


def draw(layout):
    return mirror.draw(layout, "cascode_p_l065", "pmos", finger_width=4.0, length=0.65, ratio=2, cascode=True)
