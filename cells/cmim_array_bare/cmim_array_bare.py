"""Draws cmim_array_bare: CA and CB of 8 units of 9.325 um by 9.325 um each, about 1.04 pF apiece, with no dummy ring."""

from laven import passives


def draw(layout):
    return passives.draw_cmim(layout, "cmim_array_bare", unit=9.325, rows=4, columns=4, dummy_ring=0)
