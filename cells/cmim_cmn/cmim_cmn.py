"""Draws cmim_cmn: CMN, one 50.475 um square cap_cmim, 3.830 pF drawn with its perimeter, for 3.83 pF."""

from laven import passives

TYPED_VIEWS = True


def draw(layout):
    return passives.draw_cmim_single(layout, "cmim_cmn", capacitance=3.83e-12)
