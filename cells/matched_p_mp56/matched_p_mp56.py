"""Draws matched_p_mp56: the PMOS cascodes MP5/MP6 of laven_opamp, 9 groups of 9 by 2 um fingers, ABBA over BAAB."""

from laven import pair

TYPED_VIEWS = True


def draw(layout):
    return pair.draw_matched(layout, "matched_p_mp56", "pmos", finger_width=9.0, length=2.0, groups=9, rows=2)
